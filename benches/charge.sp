* hemlock-pixel fast charge of the bias lines
.include circuits/hemlock_pixel.spice
.param cpd=0.5p n1=20 n2=7
.param twake=100n tfc={twake + n1*10n} tready={tfc + n2*10n} tend=3u

* supplies
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* reference, a kit pfet mirror from VDDA
xrefd iref iref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefo ibias iref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
iref iref 0 10u

* powered down, then EN_A and FC together, FC low after n1 cycles
ven en 0 pwl(0 0 {twake} 0 {twake + 100p} {vccd})
ren en en_a_d 50
vfc fc 0 pwl(0 0 {twake} 0 {twake + 100p} {vccd} {tfc} {vccd} {tfc + 100p} 0)
rfc fc fc_d 50

* photodiode, 1 nA dark current
iph pd 0 1n
cpd pd 0 {cpd}
rpd pd in 50

xdut in out outr ibias en_a_d fc_d vdda 0 vccd 0 hemlock_pixel
cload out 0 100f
cloadr outr 0 100f

.csparam tfc={tfc}
.csparam tready={tready}
.csparam tend={tend}

.control
save v(out) v(xdut.vcas) v(xdut.vsn) v(xdut.vrep) v(xdut.nr) v(xdut.xpd.nrc)
tran 0.1n $&tend 0 1n

* settled levels, mean of the last 100 ns
let tsettled = tend - 100n
meas tran vcas_final_v avg v(xdut.vcas) from=$&tsettled to=$&tend
meas tran vsn_final_v avg v(xdut.vsn) from=$&tsettled to=$&tend
meas tran vrep_final_v avg v(xdut.vrep) from=$&tsettled to=$&tend
meas tran out_final_v avg v(out) from=$&tsettled to=$&tend

* levels when FC falls and n2 cycles later
meas tran vcas_fc_v find v(xdut.vcas) at=$&tfc
meas tran vsn_fc_v find v(xdut.vsn) at=$&tfc
meas tran vrep_fc_v find v(xdut.vrep) at=$&tfc
meas tran out_fc_v find v(out) at=$&tfc
meas tran nr_fc_v find v(xdut.nr) at=$&tfc
meas tran nrc_fc_v find v(xdut.xpd.nrc) at=$&tfc
let footer_offset_mv = 1e3*(nrc_fc_v - nr_fc_v)
print footer_offset_mv
meas tran vcas_ready_v find v(xdut.vcas) at=$&tready
meas tran vsn_ready_v find v(xdut.vsn) at=$&tready
meas tran vrep_ready_v find v(xdut.vrep) at=$&tready
meas tran out_ready_v find v(out) at=$&tready

* errors against the settled levels
let vcas_fc_mv = 1e3*(vcas_fc_v - vcas_final_v)
let vsn_fc_mv = 1e3*(vsn_fc_v - vsn_final_v)
let vrep_fc_mv = 1e3*(vrep_fc_v - vrep_final_v)
let out_fc_mv = 1e3*(out_fc_v - out_final_v)
let vcas_ready_mv = 1e3*(vcas_ready_v - vcas_final_v)
let vsn_ready_mv = 1e3*(vsn_ready_v - vsn_final_v)
let vrep_ready_mv = 1e3*(vrep_ready_v - vrep_final_v)
let out_ready_mv = 1e3*(out_ready_v - out_final_v)
let out_ready_pct = 100*(out_ready_v - out_final_v)/out_final_v
print vcas_fc_mv vsn_fc_mv vrep_fc_mv out_fc_mv
print vcas_ready_mv vsn_ready_mv vrep_ready_mv out_ready_mv out_ready_pct
.endc
.end
