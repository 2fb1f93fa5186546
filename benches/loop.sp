* hemlock-pixel loop gain by Tian's method at the output node
.param cpd=0.5p

* supplies
vdda vdda 0 {vdd}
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

* the channel as in hemlock_pixel, with VO and FB apart for the probe
xbufen en_a_d 0 0 vccd vccd en_a sky130_fd_sc_hd__buf_2
xbuffc fc_d 0 0 vccd vccd fcb sky130_fd_sc_hd__buf_2
xcore in out vo fb vcas vsn vsnd vsf enr enc vdda 0 tia_core
xbias ibn vrep vcas vsn vsnd vsf nr outr vdda 0 tia_bias
xpd ibias ibn vrep vcas vsn vsf nr outr en_a enr enc fcb vdda 0 pd_switches
cload out 0 100f
cloadr outr 0 100f

* Tian probe: series voltage into FB, shunt current into VO
vprobe fb vo dc 0 ac 1
iprobe 0 vo dc 0 ac 0

* fold-pole run only: VO held at AC ground
cvohold vo 0 1e-18

.control
ac dec 40 1e5 2e10
let tvv = -v(vo)/v(fb)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1e5 2e10
let tii = -(1 + i(vprobe))/i(vprobe)
let tloop = (ac1.tvv*tii - 1)/(ac1.tvv + tii + 2)
let tmag = mag(tloop)
let tphase = 180/pi*cph(tloop)
let tdb = db(tloop)
write loop.raw tloop
meas ac loop_gain_db find tdb at=1e5
meas ac crossover_hz when tmag=1 fall=1
meas ac phase_at_crossover find tphase when tmag=1 fall=1
let pm_deg = 180 + phase_at_crossover
print pm_deg
let crossover_mhz = crossover_hz/1e6
print crossover_mhz

* fold pole, with VO held at AC ground and the photocurrent as input
alter iprobe acmag = 0
alter iph acmag = 1
alter cvohold = 1
ac dec 40 1e6 1e11
let gfold = mag(v(xcore.fold)/v(in))
meas ac gfold_low find gfold at=1e6
meas ac fold_pole_hz when gfold=gfold_low/sqrt(2) fall=1
let fold_pole_ghz = fold_pole_hz/1e9
let fold_ratio = fold_pole_hz/ac2.crossover_hz
print fold_pole_ghz fold_ratio
.endc
.end
