* hemlock-pixel wake-up with the sequencer
.include circuits/hemlock_pixel.spice
.include circuits/wake_sequencer.spice
.param cpd=0.5p
.param ten=20n
.csparam vhalf={0.5*vccd}

* supplies
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* reference, a kit pfet mirror from VDDA
xrefd iref iref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefo ibias iref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
iref iref 0 10u

* reset, then enable, through 50 ohm
vrst rst_src 0 pwl(0 0 5n 0 5.1n {vccd})
rrst rst_src rst_n 50
ven en_src 0 pwl(0 0 {ten} 0 {ten+100p} {vccd})
ren en_src en 50

* clock from EN, first rising edge 5 ns after EN
* The source stops after 50 cycles (500 ns), so that no edges are stepped
* through once the gate has closed, and a READY later than that is missed.
vclk clk_src 0 pulse(0 {vccd} {ten+5n} 100p 100p 4.9n 10n 50)
aclkin [clk_src ready] [dclk_raw dready] gate_in
.model gate_in adc_bridge in_low={0.5*vccd} in_high={0.5*vccd} rise_delay=10p fall_delay=10p

* stop the clock once READY is high
* READY is sampled on the falling edge, so that the last high phase is whole.
astop dready ~dclk_raw NULL NULL dstop NULL stop_ff
.model stop_ff d_dff clk_delay=10p set_delay=10p reset_delay=10p ic=0
agate [dclk_raw ~dstop] dclk gate_and
.model gate_and d_and rise_delay=10p fall_delay=10p
aclkout [dclk] [clk_gated] gate_out
.model gate_out dac_bridge out_low=0 out_high={vccd} t_rise=100p t_fall=100p
rclk clk_gated clk 50

xseq clk rst_n en en_a_d fc_d ready vccd 0 wake_sequencer_cosim

* photodiode, 1 nA dark current
iph pd 0 1n
cpd pd 0 {cpd}
rpd pd in 50

xdut in out outr ibias en_a_d fc_d vdda 0 vccd 0 hemlock_pixel
cload out 0 100f
cloadr outr 0 100f

* same channel held enabled, for its operating point
xrefd2 iref2 iref2 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefo2 ibias2 iref2 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
iref2 iref2 0 10u
ren2 vccd en_a_d2 50
rfc2 fc_d2 0 50
iph2 pd2 0 1n
cpd2 pd2 0 {cpd}
rpd2 pd2 in2 50
xon in2 out2 outr2 ibias2 en_a_d2 fc_d2 vdda 0 vccd 0 hemlock_pixel
cload2 out2 0 100f
cload2r outr2 0 100f

.control
save v(out) v(out2) v(en) v(fc_d) v(ready)
tran 1n 2.4u
write wake.raw v(en) v(fc_d) v(ready) v(out)

* enable to READY
meas tran t_en when v(en)=$&vhalf rise=1
meas tran t_ready when v(ready)=$&vhalf rise=1
meas tran t_fc when v(fc_d)=$&vhalf fall=1
let ready_ns = (t_ready - t_en)*1e9
print ready_ns

* settled level over the last 100 ns
* The window must start at least 2 us after READY. A READY later than
* 400 ns leaves the error unprinted, so that its row fails.
if t_ready > 400e-9
  echo "error: READY at $&t_ready s leaves less than 2 us of settling"
else
  meas tran out_settled avg v(out) from=2.3u to=2.4u
  meas tran out_ready find v(out) at=$&t_ready
  meas tran out_fc find v(out) at=$&t_fc
  meas tran out_op find v(out2) at=0
  let settle_error_pct = 100*abs(out_ready - out_settled)/out_settled
  let fc_error_pct = 100*abs(out_fc - out_settled)/out_settled
  let final_offset_mv = 1000*abs(out_settled - out_op)
  print settle_error_pct fc_error_pct final_offset_mv
end
.endc
.end
