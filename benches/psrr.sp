* hemlock-pixel supply rejection on VDDA
.include circuits/hemlock_pixel.spice
.param cpd=0.5p

* supplies, ripple on VDDA only
vdda vdda 0 dc {vdd} ac 1
vccd vccd 0 {vccd}

* reference, a kit pfet mirror from VDDA
xrefd iref iref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefo ibias iref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
iref iref 0 10u

* enabled, fast charge off, through 50 ohm
ven en 0 {vccd}
ren en en_a_d 50
vfc fc 0 0
rfc fc fc_d 50

* photodiode, 1 nA dark current
iph pd 0 dc 1n ac 0
cpd pd 0 {cpd}
rpd pd in 50

xdut in out outr ibias en_a_d fc_d vdda 0 vccd 0 hemlock_pixel
cload out 0 100f
cloadr outr 0 100f

.control
* supply to OUT
* The sweeps stop one point past 500 MHz, so that the 500 MHz figure is
* interpolated rather than read at the last point.
ac dec 40 1e6 5.2e8
let supply_gain = mag(v(out)/v(vdda))
let supply_gain_diff = mag((v(out) - v(outr))/v(vdda))

* photocurrent to OUT
alter vdda acmag = 0
alter iph acmag = 1
ac dec 40 1e6 5.2e8
let zt_ohm = mag(v(out))
let zt_diff_ohm = mag(v(out) - v(outr))

* supply ripple as an equivalent input current, in uA per volt
let ieq_ua_v = 1e6*ac1.supply_gain/zt_ohm
let supply_gain_db = db(ac1.supply_gain)
write psrr.raw ieq_ua_v supply_gain_db
meas ac psrr_1mhz_ua_v find ieq_ua_v at=1e6
meas ac psrr_10mhz_ua_v find ieq_ua_v at=1e7
meas ac psrr_100mhz_ua_v find ieq_ua_v at=1e8
meas ac psrr_500mhz_ua_v find ieq_ua_v at=5e8
meas ac supply_gain_1mhz_db find supply_gain_db at=1e6

* the same on OUT - OUTR, referred to the input in nA/mV
let ieq_diff_ua_v = 1e6*ac1.supply_gain_diff/zt_diff_ohm
meas ac psrr_diff_1mhz_na_mv find ieq_diff_ua_v at=1e6
meas ac psrr_diff_10mhz_na_mv find ieq_diff_ua_v at=1e7
meas ac psrr_diff_100mhz_na_mv find ieq_diff_ua_v at=1e8
.endc
.end
