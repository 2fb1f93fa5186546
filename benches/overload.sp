* hemlock-pixel recovery from a 200 uA overload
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

* photodiode on 1 nA dark current: a 10 uA pulse for the signal swing,
* then 200 uA for 200 ns, both with 1 ns edges
iph pd 0 pwl(0 1n 100n 1n 101n 10u 300n 10u 301n 1n
+ 500n 1n 501n 200u 701n 200u 702n 1n)
cpd pd 0 {cpd}
rpd pd in 50

xdut in out outr ibias en_a_d fc_d vdda 0 vccd 0 hemlock_pixel
cload out 0 100f
cloadr outr 0 100f

.control
save v(out)
tran 0.5n 2u
write overload.raw v(out)

* dark level and the 10 uA swing
meas tran out_dark avg v(out) from=50n to=100n
meas tran out_signal avg v(out) from=250n to=300n
let swing_mv = 1000*(out_signal - out_dark)
let band = 0.01*abs(out_signal - out_dark)
meas tran out_peak max v(out) from=500n to=702n
let peak_mv = 1000*(out_peak - out_dark)
print swing_mv peak_mv

* recovery into 1 % of the swing from the end of the overload
let error = abs(v(out) - out_dark)
meas tran error_end max error from=1.9u to=2u
if error_end > band
  echo "error: OUT is still outside 1 % of the swing at the end of the run"
else
  meas tran t_back when error=$&band cross=last
  let recovery_ns = 1e9*(t_back - 702n)
  print recovery_ns
end
.endc
.end
