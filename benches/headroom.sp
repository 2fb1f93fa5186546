* hemlock-pixel headroom of MP1, MP3 and MN6
.include circuits/hemlock_pixel.spice
.param cpd=0.5p iph=1n iref=10u

* supplies
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* reference, a kit pfet mirror from VDDA
xrefd iref iref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefo ibias iref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
iref iref 0 {iref}

* enabled, fast charge off, through 50 ohm
ven en 0 {vccd}
ren en en_a_d 50
vfc fc 0 0
rfc fc fc_d 50

* photodiode, dark current or the 20 uA top of the linear range
iph pd 0 {iph}
cpd pd 0 {cpd}
rpd pd in 50

xdut in out outr ibias en_a_d fc_d vdda 0 vccd 0 hemlock_pixel
cload out 0 100f
cloadr outr 0 100f

.control
* margins beyond Vdsat with dark current
op
let mp1_margin_v = v(vdda) - v(xdut.xcore.fold) - @m.xdut.xcore.xmp1.msky130_fd_pr__pfet_01v8[vdsat]
let mp3_margin_v = v(xdut.xcore.fold) - v(xdut.vo) - @m.xdut.xcore.xmp3.msky130_fd_pr__pfet_01v8[vdsat]
let gm_pair_ms = 1e3*(@m.xdut.xcore.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xcore.xmp1.msky130_fd_pr__pfet_01v8[gm])
let alpha = @m.xdut.xcore.xmp3.msky130_fd_pr__pfet_01v8[id]/@m.xdut.xcore.xmp1.msky130_fd_pr__pfet_01v8[id]
let mp1_ma = 1e3*@m.xdut.xcore.xmp1.msky130_fd_pr__pfet_01v8[id]
let vcas_v = v(xdut.vcas)
let vrep_v = v(xdut.vrep)
print mp1_margin_v mp3_margin_v gm_pair_ms alpha mp1_ma vcas_v vrep_v

* follower sink, least with dark current, where OUT is lowest
let mn6_margin_v = v(out) - @m.xdut.xcore.xmn6.msky130_fd_pr__nfet_01v8[vdsat]
let vsf_v = v(xdut.vsf)
print mn6_margin_v vsf_v

* and with 20 uA of photocurrent
alterparam iph = 20u
reset
op
let mp1_margin_20u_v = v(vdda) - v(xdut.xcore.fold) - @m.xdut.xcore.xmp1.msky130_fd_pr__pfet_01v8[vdsat]
let mp3_margin_20u_v = v(xdut.xcore.fold) - v(xdut.vo) - @m.xdut.xcore.xmp3.msky130_fd_pr__pfet_01v8[vdsat]
print mp1_margin_20u_v mp3_margin_20u_v
.endc
.end
