* hemlock-pixel receiving channel beside a switching neighbour
.include circuits/hemlock_pixel.spice
.include circuits/wake_sequencer.spice
.param cpd=0.5p
.param ten=300n toff=1.8u ten2=2.5u tcut=150n tstep=3.35u tend=3.6u
.csparam vhalf={0.5*vccd}
.csparam ten={ten}
.csparam toff={toff}
.csparam ten2={ten2}
.csparam tstep={tstep}
.csparam tend={tend}

* Gear integration: with the trapezoidal rule the bond wires ring from step
* to step on the few pF that the tile holds
.option method=gear

* pads, ideal
vpad vdda_pad 0 {vdd}
vccd vccd 0 {vccd}

* tile rails, one pad and bond wire each, shared by both channels
rdda vdda_pad vdda_w 0.5
ldda vdda_w vdda 1n
rssa vssa_w 0 0.5
lssa vssa vssa_w 1n

* ammeter at A's VDDA pin
vma vdda vdda_a 0

* references, kit pfet mirrors from the pad
xrefd iref iref vdda_pad vdda_pad sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefa ibias_a iref vdda_pad vdda_pad sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
iref iref 0 10u
xrefd2 irefb irefb vdda_pad vdda_pad sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefb ibias_b irefb vdda_pad vdda_pad sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
irefb irefb 0 10u

* channel A: reset, enable at ten, power-down at toff, through 50 ohm
* A second wake at ten2 is cut short tcut later, while FC is high.
vrst rst_src 0 pwl(0 0 5n 0 5.1n {vccd})
rrst rst_src rst_n 50
ven en_src 0 pwl(0 0 {ten} 0 {ten+100p} {vccd} {toff} {vccd} {toff+100p} 0
+ {ten2} 0 {ten2+100p} {vccd} {ten2+tcut} {vccd} {ten2+tcut+100p} 0)
ren en_src en 50

* A's clock from each enable, stopped once READY is high
vclk clk_src 0 pulse(0 {vccd} {ten+5n} 100p 100p 4.9n 10n 50)
vclk2 clk_src2 0 pulse(0 {vccd} {ten2+5n} 100p 100p 4.9n 10n 15)
aclkin [clk_src ready clk_src2] [dclk_a dready dclk_b] gate_in
aclkor [dclk_a dclk_b] dclk_raw clk_or
.model clk_or d_or rise_delay=10p fall_delay=10p
.model gate_in adc_bridge in_low={0.5*vccd} in_high={0.5*vccd} rise_delay=10p fall_delay=10p
astop dready ~dclk_raw NULL NULL dstop NULL stop_ff
.model stop_ff d_dff clk_delay=10p set_delay=10p reset_delay=10p ic=0
agate [dclk_raw ~dstop] dclk gate_and
.model gate_and d_and rise_delay=10p fall_delay=10p
aclkout [dclk] [clk_gated] gate_out
.model gate_out dac_bridge out_low=0 out_high={vccd} t_rise=100p t_fall=100p
rclk clk_gated clk 50

xseq clk rst_n en en_a_d fc_d ready vccd 0 wake_sequencer_cosim

* A's photodiode, dark
ipha pda vssa 1n
cpda pda vssa {cpd}
rpda pda ina 50

xa ina outa outra ibias_a en_a_d fc_d vdda_a vssa vccd 0 hemlock_pixel
cloada outa vssa 100f
cloadra outra vssa 100f

* channel B: enabled and dark, then 1 uA more for its transimpedance
* The d_cosim logic runs once a session, so B's transimpedance is taken in
* the same transient, after A's power-down has settled.
renb vccd en_b 50
rfcb fc_b 0 50
iphb pdb vssa pwl(0 1n {tstep} 1n {tstep+1n} 1.001u)
cpdb pdb vssa {cpd}
rpdb pdb inb 50

xb inb outb outrb ibias_b en_b fc_b vdda vssa vccd 0 hemlock_pixel
cloadb outb vssa 100f
cloadrb outrb vssa 100f

.control
* A's wake and power-down
save v(en) v(fc_d) v(ready) v(en_a_d) v(outb) v(outrb) v(vssa) v(vdda) i(vma)
tran 0.05n $&tend 0 0.1n

* every vector on a uniform grid, for the 1 ns differences
linearize v(en) v(fc_d) v(ready) v(outb) v(outrb) v(vssa) v(vdda) i(vma)
meas tran t_en when v(en)=$&vhalf rise=1
meas tran t_fc when v(fc_d)=$&vhalf fall=1
meas tran t_ready when v(ready)=$&vhalf rise=1
meas tran t_off when v(en)=$&vhalf fall=1
meas tran t_en2 when v(en)=$&vhalf rise=2
meas tran t_off2 when v(en)=$&vhalf fall=2
let ready_ns = 1e9*(t_ready - t_en)
print ready_ns

* B's two outputs and A's current
let diff = v(outb) - v(outrb)
let single = v(outb) - v(vssa)
let ia = i(vma)
let npts = length(diff)
let dt = time[1] - time[0]

* B's transimpedance, OUT - OUTR and OUT alone, from the 1 uA step
let t_zt0 = tstep - 100n
let t_zt1 = tend - 100n
meas tran diff_dark avg diff from=$&t_zt0 to=$&tstep
meas tran diff_lit avg diff from=$&t_zt1 to=$&tend
meas tran single_dark avg single from=$&t_zt0 to=$&tstep
meas tran single_lit avg single from=$&t_zt1 to=$&tend
let zt_diff_ohm = abs(diff_lit - diff_dark)/1u
let zt_out_ohm = abs(single_lit - single_dark)/1u
print zt_diff_ohm zt_out_ohm

* levels before the wake and while A is on
let t_pre0 = t_en - 100n
let t_on0 = t_off - 200n
meas tran diff_pre avg diff from=$&t_pre0 to=$&t_en
meas tran diff_on avg diff from=$&t_on0 to=$&t_off
meas tran single_pre avg single from=$&t_pre0 to=$&t_en
meas tran single_on avg single from=$&t_on0 to=$&t_off
meas tran ia_pre avg ia from=$&t_pre0 to=$&t_en
meas tran ia_on avg ia from=$&t_on0 to=$&t_off

* shift while A is on, referred to B's input
let shift_ua = 1e6*abs(diff_on - diff_pre)/zt_diff_ohm
let shift_out_ua = 1e6*abs(single_on - single_pre)/zt_out_ohm
print shift_ua shift_out_ua

* largest excursions: wake to FC's fall, FC's fall, power-down, the wake cut short
let t_fc_end = t_fc + 200n
let t_off_end = t_off + 600n
let dev_pre = abs(diff - diff_pre)
let dev_on = abs(diff - diff_on)
let dev_pre_out = abs(single - single_pre)
let dev_on_out = abs(single - single_on)
meas tran wake_max max dev_pre from=$&t_en to=$&t_fc
meas tran fc_max max dev_pre from=$&t_fc to=$&t_fc_end
meas tran off_max max dev_on from=$&t_off to=$&t_off_end
meas tran wake_out_max max dev_pre_out from=$&t_en to=$&t_fc
meas tran fc_out_max max dev_pre_out from=$&t_fc to=$&t_fc_end
meas tran off_out_max max dev_on_out from=$&t_off to=$&t_off_end
let t_pre2 = t_en2 - 100n
let t_cut_end = t_off2 + 600n
meas tran diff_pre2 avg diff from=$&t_pre2 to=$&t_en2
meas tran single_pre2 avg single from=$&t_pre2 to=$&t_en2
let dev_pre2 = abs(diff - diff_pre2)
let dev_pre2_out = abs(single - single_pre2)
meas tran cut_max max dev_pre2 from=$&t_en2 to=$&t_cut_end
meas tran cut_out_max max dev_pre2_out from=$&t_en2 to=$&t_cut_end
let excursion_raw_wake_ua = 1e6*wake_max/zt_diff_ohm
let excursion_raw_fc_ua = 1e6*fc_max/zt_diff_ohm
let excursion_raw_off_ua = 1e6*off_max/zt_diff_ohm
let excursion_raw_cut_ua = 1e6*cut_max/zt_diff_ohm
let excursion_raw_ua = max(max(max(excursion_raw_wake_ua, excursion_raw_fc_ua), excursion_raw_off_ua), excursion_raw_cut_ua)
print excursion_raw_wake_ua excursion_raw_fc_ua excursion_raw_off_ua excursion_raw_cut_ua excursion_raw_ua
let excursion_raw_out_ua = 1e6*max(max(max(wake_out_max, fc_out_max), off_out_max), cut_out_max)/zt_out_ohm
print excursion_raw_out_ua

* A's supply current: settled step, peak, largest change within 1 ns
let step_ma = 1e3*(ia_on - ia_pre)
meas tran ia_peak max ia from=$&t_en to=$&tstep
let peak_ma = 1e3*ia_peak
let lag = floor(1n/dt + 0.5)
let late = ia[lag,npts - 1]
let early = ia[0,npts - 1 - lag]
let change = abs(late - early)
let change_1ns_ma = 1e3*vecmax(change)
print step_ma peak_ma change_1ns_ma

* hand the waveforms and the scalars to the receiver-band figures
let t_en_vec = time*0 + t_en
let t_fc_vec = time*0 + t_fc
let t_off_vec = time*0 + t_off
let t_en2_vec = time*0 + t_en2
let t_off2_vec = time*0 + t_off2
let zt_diff_vec = time*0 + zt_diff_ohm
let zt_out_vec = time*0 + zt_out_ohm
write neighbour.raw diff single ia t_en_vec t_fc_vec t_off_vec t_en2_vec t_off2_vec zt_diff_vec zt_out_vec
.endc
.end
