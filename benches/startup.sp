* hemlock-pixel bias start-up on a supply ramp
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

* the channel as in hemlock_pixel, with an ammeter in the fold mirror's output
* The fold-sink diode's current is read at the VSND pin, because the
* extracted core renumbers its devices. The sinks copy it 2.5 times, and VSN
* shows whether their gate line has followed.
xbufen en_a_d 0 0 vccd vccd en_a sky130_fd_sc_hd__buf_2
xbuffc fc_d 0 0 vccd vccd fc_a sky130_fd_sc_hd__buf_2
xcore in out vo vo vcas vsn vsnd_core vsf enr enc vdda 0 tia_core
xbias ibn vrep vcas vsn vsnd vsf nr outr vdda 0 tia_bias
xpd ibias ibn vrep vcas vsn vsf nr outr en_a enr enc fc_a vdda 0 pd_switches
vmsnd vsnd vsnd_core 0
cload out 0 100f
cloadr outr 0 100f

.control
save i(vmsnd) v(vsn)
tran 10n 13u

* diode current 1 us and 3 us after the ramp
meas tran ifold_1us find i(vmsnd) at=11u
meas tran ifold_3us find i(vmsnd) at=13u
meas tran vsn_1us find v(vsn) at=11u

* enabled operating point at the same corner
op
let ifold_op = i(vmsnd)
let vsn_op = v(vsn)

let ifold_error_pct = 100*abs(tran1.ifold_1us - ifold_op)/ifold_op
let ifold_1us_ua = 1e6*tran1.ifold_1us
let ifold_3us_ua = 1e6*tran1.ifold_3us
let ifold_op_ua = 1e6*ifold_op
let vsn_error_mv = 1e3*(tran1.vsn_1us - vsn_op)
let vsn_op_mv = 1e3*vsn_op
print ifold_error_pct ifold_1us_ua ifold_3us_ua ifold_op_ua
print vsn_error_mv vsn_op_mv
.endc
.end
