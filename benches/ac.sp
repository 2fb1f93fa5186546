* hemlock-pixel transimpedance and bandwidth
.include circuits/hemlock_pixel.spice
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
iph pd 0 dc 1n ac 1
cpd pd 0 {cpd}
rpd pd in 50

xdut in out outr ibias en_a_d fc_d vdda 0 vccd 0 hemlock_pixel
cload out 0 100f
cloadr outr 0 100f

.control
op
let vout_v = v(out)
let voutr_v = v(outr)
print vout_v voutr_v

* OUT against the reference output, dark current
let out_outr_mv = 1e3*(v(out) - v(outr))
print out_outr_mv
ac dec 40 1e5 2e10
let zmag = mag(v(out))
let zdb = db(zmag)
write ac.raw v(out)
meas ac zt_dbohm find zdb at=1e6
meas ac zt_lin find zmag at=1e6
meas ac bw_hz when zmag=zt_lin/sqrt(2) fall=1
let bw_mhz = bw_hz/1e6
print bw_mhz
let gfol = mag(v(out)/v(xdut.vo))
meas ac follower_gain find gfol at=1e6
meas ac peak_db max zdb
let peaking_db = peak_db - zt_dbohm
print peaking_db
.endc
.end
