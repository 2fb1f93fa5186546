* hemlock-pixel active power
.include circuits/hemlock_pixel.spice
.param cpd=0.5p

* supplies, with ammeters at the channel's pins
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
vmdda vdda vdda_pin 0
vmccd vccd vccd_pin 0

* reference, a kit pfet mirror from VDDA, with an ammeter at IBIAS
xrefd iref iref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefo ibias_ref iref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
iref iref 0 10u
vmbias ibias_ref ibias 0

* enabled, fast charge off, through 50 ohm
ven en 0 {vccd}
ren en en_a_d 50
vfc fc 0 0
rfc fc fc_d 50

* photodiode, 1 nA dark current
iph pd 0 1n
cpd pd 0 {cpd}
rpd pd in 50

xdut in out outr ibias en_a_d fc_d vdda_pin 0 vccd_pin 0 hemlock_pixel
cload out 0 100f
cloadr outr 0 100f

.control
save v(vdda) v(vccd) i(vmdda) i(vmccd) i(vmbias)
tran 1n 200n

* IBIAS is counted at VDDA, where the reference draws it
let power = v(vdda)*(i(vmdda) + i(vmbias)) + v(vccd)*i(vmccd)
meas tran power_avg avg power from=100n to=200n
meas tran idda avg i(vmdda) from=100n to=200n
meas tran iccd avg i(vmccd) from=100n to=200n
meas tran ibias avg i(vmbias) from=100n to=200n
let active_mw = 1e3*power_avg
let idda_ma = 1e3*idda
let iccd_ua = 1e6*iccd
let ibias_ua = 1e6*ibias
print active_mw idda_ma iccd_ua ibias_ua
.endc
.end
