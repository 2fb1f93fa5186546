* hemlock-pixel fast charge of the bias lines
.include circuits/hemlock_pixel.spice
.param cpd=0.5p n1=16 n2=12
.param twake=100n tfc={twake + n1*10n} tready={tfc + n2*10n} tend=3u

* supplies
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* reference, a kit pfet mirror from VDDA
xrefd iref iref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefo ibias iref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
iref iref 0 10u

* powered down, then EN_A and FC rise together; FC falls after n1 cycles
ven en 0 pwl(0 0 {twake} 0 {twake + 100p} {vccd})
ren en en_a_d 50
vfc fc 0 pwl(0 0 {twake} 0 {twake + 100p} {vccd} {tfc} {vccd} {tfc + 100p} 0)
rfc fc fc_d 50

* photodiode, 1 nA dark current
iph pd 0 1n
cpd pd 0 {cpd}
rpd pd in 50

xdut in out ibias en_a_d fc_d vdda 0 vccd 0 hemlock_pixel
cload out 0 100f

.csparam twake={twake}
.csparam tfc={tfc}
.csparam tready={tready}
.csparam tend={tend}

.control
save v(out) v(xdut.vcas) v(xdut.vsn) v(xdut.vrep)
tran 0.1n $&tend 0 1n

* settled levels, mean of the last 100 ns
let tstart_avg = tend - 100n
meas tran vcas_end avg v(xdut.vcas) from=$&tstart_avg to=$&tend
meas tran vsn_end avg v(xdut.vsn) from=$&tstart_avg to=$&tend
meas tran vrep_end avg v(xdut.vrep) from=$&tstart_avg to=$&tend
meas tran out_end avg v(out) from=$&tstart_avg to=$&tend

* levels when FC falls and n2 cycles later
meas tran vcas_at_fc find v(xdut.vcas) at=$&tfc
meas tran vsn_at_fc find v(xdut.vsn) at=$&tfc
meas tran vrep_at_fc find v(xdut.vrep) at=$&tfc
meas tran out_at_fc find v(out) at=$&tfc
meas tran vcas_at_ready find v(xdut.vcas) at=$&tready
meas tran vsn_at_ready find v(xdut.vsn) at=$&tready
meas tran vrep_at_ready find v(xdut.vrep) at=$&tready
meas tran out_at_ready find v(out) at=$&tready

* errors against the settled levels
let charge_vcas_fc_mv = 1e3*(vcas_at_fc - vcas_end)
let charge_vsn_fc_mv = 1e3*(vsn_at_fc - vsn_end)
let charge_vrep_fc_mv = 1e3*(vrep_at_fc - vrep_end)
let charge_out_fc_mv = 1e3*(out_at_fc - out_end)
let charge_vcas_ready_mv = 1e3*(vcas_at_ready - vcas_end)
let charge_vsn_ready_mv = 1e3*(vsn_at_ready - vsn_end)
let charge_vrep_ready_mv = 1e3*(vrep_at_ready - vrep_end)
let charge_out_ready_mv = 1e3*(out_at_ready - out_end)
let charge_out_ready_pct = 100*(out_at_ready - out_end)/out_end
print charge_vcas_fc_mv charge_vsn_fc_mv charge_vrep_fc_mv charge_out_fc_mv
print charge_vcas_ready_mv charge_vsn_ready_mv charge_vrep_ready_mv charge_out_ready_mv charge_out_ready_pct
wrdata charge_waves v(out) v(xdut.vcas) v(xdut.vsn) v(xdut.vrep)
.endc
.end
