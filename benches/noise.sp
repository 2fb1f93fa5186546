* hemlock-pixel input-referred current noise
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
* input-referred noise at 50 MHz, output noise over the transimpedance
noise v(out) iph lin 1 50e6 50e6
setplot noise1
let in_pa = inoise_spectrum*1e12
print in_pa
let out_nv = onoise_spectrum*1e9
print out_nv

* the same on OUT - OUTR, as the next stage reads it
noise v(out,outr) iph lin 1 50e6 50e6
let in_diff_pa = inoise_spectrum*1e12
print in_diff_pa
.endc
.end
