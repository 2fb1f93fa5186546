* hemlock-pixel TIA core

.subckt tia_core IN OUT VO FB VCAS VSN VSND VSF EN_A ENC VDDA VSSA

* input inverter, shared-drain fingers keep the fold node small
* 8 fingers of 2.63 um at 0.2 um, about 0.7 mA at tt. The longer NMOS halves
* its output conductance; the W ratio to MP1 holds VQ near 0.78 V.
xmn1 fold IN nsrc VSSA sky130_fd_pr__nfet_01v8_lvt w=21.04 l=0.2 nf=8 ad=3.051 as=3.814 pd=23.36 ps=29.2
* 16 fingers of 5.15 um; MP1 stays at 0.15 um, because a longer MP1 must be
* much wider to hold VQ and its drain then loads the fold node
xmp1 fold IN VDDA VDDA sky130_fd_pr__pfet_01v8 w=82.4 l=0.15 nf=16 ad=11.95 as=13.44 pd=87.04 ps=97.92

* footer, about 10 ohm at tt so it degenerates gm_n by less than 10%
* Its gate EN_A ramps over tens of ns at wake and power-down.
xmnf nsrc EN_A VSSA VSSA sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22

* cascode at minimum length, 9 fingers of 4.4 um
* Its source-gate voltage sets the fold node, so its width moves headroom
* between MP1 at ff_hot and MP3 at fs_hot.
xmp3 VO VCAS fold VDDA sky130_fd_pr__pfet_01v8 w=39.6 l=0.15 nf=9 ad=5.742 as=6.38 pd=43.92 ps=50.4

* fold sinks and their diode, ratio 2.5 so alpha is about 0.33; long L for output resistance
xmn4d VSND VSND VSSA VSSA sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xmn4 VO VSN VSSA VSSA sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38

* sink gate filter with the 1 pF VSN decoupling in tia_bias, pole near 13 MHz
* 10 kohm, not more: VO's swing kicks VSN through the sinks' gate-drain
* capacitance, and a slower line holds the kick after an overload.
xrsn VSND VSN VSSA sky130_fd_pr__res_high_po w=0.35 l=10

* feedback from FB, which the top joins to VO (the loop bench breaks it there)
* RF about 6.6 kohm at tt (body 325 ohm/sq, one 221 ohm head)
xrf FB IN VSSA sky130_fd_pr__res_high_po w=1.41 l=27.8
* CF about 50 fF, bottom plate on IN, where its few fF to the substrate only
* add to the input capacitor
* The output-node damping below holds the slow crossing's phase margin, so CF
* is sized for bandwidth with fast transistors and high passives.
xcf FB IN sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8

* input capacitance, about 135 fF
* It lowers the crossover with a 0.1 pF photodiode, where the fold pole
* costs most phase at ss_cold.
xcin IN VSSA sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* output-node damping, about 12 kohm to a 0.26 pF MIM
* Above its 50 MHz corner it loads VO with 12 kohm, which lowers the
* amplifier's gain where the pair is slow (about 50 kohm at VO at ss_cold) and
* so moves the output pole up towards the crossover; at the fast corners VO is
* already near 1.5 kohm and the load costs little. No DC current flows.
xrd VO vdamp VSSA sky130_fd_pr__res_high_po w=0.35 l=12
xcd vdamp VSSA sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2

* source follower, gain about 0.82
* 8 fingers of 9 um, wide so that OUT sits high enough for MN6's margin
xmn5 VDDA VO OUT VSSA sky130_fd_pr__nfet_01v8_lvt w=72 l=0.15 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9

* follower sink on its own gate line, at a third of the sink diode's density
* VSF carries 2 pF in tia_bias and no series resistor, so OUT's swing cannot
* hold MN6 after an overload; ratio 4 to its diode.
xmn6 OUT VSF VSSA VSSA sky130_fd_pr__nfet_01v8 w=48 l=0.25 nf=24 ad=6.96 as=7.54 pd=55.92 ps=60.58
xmn6d VSF VSF VSSA VSSA sky130_fd_pr__nfet_01v8 w=12 l=0.25 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32

* power-down clamps, VO and OUT to VDDA
* High-threshold, because they see about 1 V off while enabled. With VO and IN
* at VDDA, MP1 and MN5 carry no current and MP3 has no drain-source voltage.
* Their gate ENC is apart from the footer's ramped EN_A, so that they let go
* before the footer conducts and engage only once its current has gone.
xmpvo VO ENC VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpout OUT ENC VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends tia_core
