* hemlock-pixel bias start-up on a supply ramp
.include circuits/hemlock_pixel.spice
.param cpd=0.5p
.param tramp=10u

* supplies ramp from 0, DC values for the operating point
vdda vdda 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vccd vccd 0 dc {vccd} pwl(0 0 {tramp} {vccd})

* reference, a kit pfet mirror from VDDA
* The sink ramps with VDDA, because an ideal 10 uA sink on an unpowered
* mirror has no solution.
xrefd iref iref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefo ibias iref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
iref iref 0 dc 10u pwl(0 0 {tramp} 10u)

* enabled with VCCD, fast charge off, through 50 ohm
ven en 0 dc {vccd} pwl(0 0 {tramp} {vccd})
ren en en_a_d 50
vfc fc 0 0
rfc fc fc_d 50

* photodiode, 1 nA dark current
iph pd 0 1n
cpd pd 0 {cpd}
rpd pd in 50

xdut in out ibias en_a_d fc_d vdda 0 vccd 0 hemlock_pixel
cload out 0 100f

.control
save @m.xdut.xcore.xmn4.msky130_fd_pr__nfet_01v8[id]
tran 10n 13u

* fold-sink current 1 us and 3 us after the ramp
let ifold = @m.xdut.xcore.xmn4.msky130_fd_pr__nfet_01v8[id]
meas tran ifold_1us find ifold at=11u
meas tran ifold_3us find ifold at=13u

* enabled operating point at the same corner
op
let ifold_op = @m.xdut.xcore.xmn4.msky130_fd_pr__nfet_01v8[id]

let ifold_error_pct = 100*abs(tran1.ifold_1us - ifold_op)/ifold_op
let ifold_1us_ua = 1e6*tran1.ifold_1us
let ifold_3us_ua = 1e6*tran1.ifold_3us
let ifold_op_ua = 1e6*ifold_op
print ifold_error_pct ifold_1us_ua ifold_3us_ua ifold_op_ua
.endc
.end
