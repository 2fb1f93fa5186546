* hemlock-pixel core open-loop gain, loop broken at FB
.include circuits/tia_bias.spice
.include circuits/pd_switches.spice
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

* photodiode, 1 nA dark current, AC photocurrent
iph pd 0 dc 1n ac 1
cpd pd 0 {cpd}
rpd pd in 50

* the core with its own bias and switches, as in hemlock_pixel
xbufen en_a_d 0 0 vccd vccd en_a sky130_fd_sc_hd__buf_2
xbuffc fc_d 0 0 vccd vccd fcb sky130_fd_sc_hd__buf_2
xcore in out vo fb vcas vsn vsnd vsf enr enc vdda 0 tia_core
xbias ibn vrep vcas vsn vsnd vsf nr outr vdda 0 tia_bias
xpd ibias ibn vrep vcas vsn vsf nr outr en_a enr enc fcb vdda 0 pd_switches
cload out 0 100f
cloadr outr 0 100f

* loop broken at FB: closed at DC through the choke, FB at AC ground
lbreak vo fb 1g
cbreak fb 0 1

.control
ac dec 10 1e3 1e6
let gain = db(v(vo)/v(in))
meas ac gain_db find gain at=1e4
.endc
.end
