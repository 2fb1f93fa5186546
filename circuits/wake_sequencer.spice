* wake sequencer co-simulation

* Build the logic first:
*   iverilog -g2012 -o build/wake_sequencer.vvp rtl/wake_sequencer.sv
* The bridges are referred to VSSD. Their high level is the corner parameter
* vccd, because a dac_bridge can't follow a supply node.

.subckt wake_sequencer_cosim CLK RST_N EN EN_A_D FC_D READY VCCD VSSD

* inputs, threshold at half of VCCD
ain [%vd(CLK VSSD) %vd(RST_N VSSD) %vd(EN VSSD)] [dclk drst_n den] seq_in
.model seq_in adc_bridge in_low={0.5*vccd} in_high={0.5*vccd} rise_delay=10p fall_delay=10p

* Icarus maps ports in declaration order: clk rst_n en, then en_a fc ready
aseq [dclk drst_n den] [den_a dfc dready] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/wake_sequencer.vvp"] delay=10p

* outputs, 50 ps edges; an unknown shows as half of VCCD
aout [den_a dfc dready] [%vd(EN_A_D VSSD) %vd(FC_D VSSD) %vd(READY VSSD)] seq_out
.model seq_out dac_bridge out_low=0 out_high={vccd} out_undef={0.5*vccd} t_rise=50p t_fall=50p
.ends wake_sequencer_cosim
