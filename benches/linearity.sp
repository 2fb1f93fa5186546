* hemlock-pixel linear range, photocurrent 0 to 20 uA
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

* photodiode, swept by the DC run, ramped by the transient
iph pd 0 dc 0 pwl(0 0 1u 0 21u 20u)
cpd pd 0 {cpd}
rpd pd in 50

xdut in out outr ibias en_a_d fc_d vdda 0 vccd 0 hemlock_pixel
cload out 0 100f
cloadr outr 0 100f

.control
save v(out)

* sweep the photocurrent
dc iph 0 20u 0.1u
let current = "i-sweep"
let volts = v(out)
let points = length(current)

* fit the best straight line
let mean_i = mean(current)
let mean_v = mean(volts)
let slope = mean((current - mean_i)*(volts - mean_v))/mean((current - mean_i)^2)
let residual = volts - (mean_v + slope*(current - mean_i))
let swing = volts[points - 1] - volts[0]
let nonlinearity_pct = 100*vecmax(abs(residual))/abs(swing)
let swing_mv = 1000*swing
let fit_kohm = slope/1000
print swing_mv fit_kohm nonlinearity_pct

* incremental transimpedance against its small-signal value at zero
let rt = deriv(volts)
let rt_zero_kohm = rt[0]/1000
let rt_end_kohm = rt[points - 1]/1000
let rt_db = db(abs(rt/rt[0]))
let rt_worst_db = vecmax(abs(rt_db))
print rt_zero_kohm rt_end_kohm rt_worst_db

* first current where it leaves the 1 dB band
let index = 0
let range_1db_ua = 20
let beyond_1db = 0
while index < points
  if abs(rt_db[index]) > 1
    let range_1db_ua = 1e6*current[index]
    let beyond_1db = 1
    break
  end
  let index = index + 1
end
print range_1db_ua beyond_1db

* check the sweep against a slow ramp
* A false operating point of the self-biased loop would show as a gap
* between the two.
let dc_0ua = volts[0]
let dc_10ua = volts[100]
let dc_20ua = volts[200]
tran 10n 21u
meas tran ramp_0ua find v(out) at=1u
meas tran ramp_10ua find v(out) at=11u
meas tran ramp_20ua find v(out) at=21u
let gap_0ua_mv = 1000*(ramp_0ua - dc1.dc_0ua)
let gap_10ua_mv = 1000*(ramp_10ua - dc1.dc_10ua)
let gap_20ua_mv = 1000*(ramp_20ua - dc1.dc_20ua)
print gap_0ua_mv gap_10ua_mv gap_20ua_mv
.endc
.end
