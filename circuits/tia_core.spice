* hemlock-pixel TIA core

.subckt tia_core IN OUT VO FB VCAS VSN VSND EN_A VDDA VSSA

* input inverter, shared-drain fingers keep the fold node small
* 8 fingers of 2 um, about 0.75 mA at tt; W ratio to MP1 sets VQ near 0.77 V
xmn1 fold IN nsrc VSSA sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
* 16 fingers of 5 um; PMOS is the weak side, so it is five times wider
xmp1 fold IN VDDA VDDA sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

* footer, about 10 ohm at tt so it degenerates gm_n by less than 10%
xmnf nsrc EN_A VSSA VSSA sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22

* cascode at minimum length, 9 fingers of 4.4 um
* Its source-gate voltage sets the fold node, so its width moves headroom from
* MP3 at fs_hot to MP1 at ff_hot; with the VCAS term at IBIAS/5 both keep 50 mV
* under mismatch there.
xmp3 VO VCAS fold VDDA sky130_fd_pr__pfet_01v8 w=39.6 l=0.15 nf=9 ad=5.742 as=6.38 pd=43.92 ps=50.4

* fold sinks and their diode, ratio 2.75 so alpha is about 0.34; long L for output resistance
xmn4d VSND VSND VSSA VSSA sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xmn4 VO VSN VSSA VSSA sky130_fd_pr__nfet_01v8 w=44 l=0.5 nf=22 ad=6.38 as=6.96 pd=50.38 ps=54.96

* sink gate filter with the VSN decoupling in tia_bias
* The diode's own 1/gm leaves its noise and the mirror's unfiltered at 50 MHz,
* and the sinks multiply it by 2.75.
xrsn VSND VSN VSSA sky130_fd_pr__res_high_po w=0.35 l=50

* feedback from FB, which the top joins to VO (the loop bench breaks it there)
* RF about 6.4 kohm at tt (body 325 ohm/sq, one 221 ohm head)
xrf FB IN VSSA sky130_fd_pr__res_high_po w=1.41 l=26.6
* CF about 70 fF, bottom plate on IN, where its few fF to the substrate only
* add to the input capacitor
* 5.7 um keeps 50 deg under mismatch at the slow crossing with 0.1 pF; each
* 0.1 um costs about 4 MHz of bandwidth with fast transistors and high passives.
xcf FB IN sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7

* input capacitance, about 135 fF
* It lowers the crossover with a 0.1 pF photodiode, where the fold pole
* costs most phase at ss_cold, and costs the 0.5 pF bandwidth less than CF.
xcin IN VSSA sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* source follower, gain about 0.82; sink ratio 2 to the diode
xmn5 VDDA VO OUT VSSA sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmn6 OUT VSN VSSA VSSA sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22

* power-down clamps, VO and OUT to VDDA
* High-threshold, because they see about 1 V off while enabled. With VO and IN
* at VDDA, MP1 and MN5 carry no current and MP3 has no drain-source voltage.
xmpvo VO EN_A VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpout OUT EN_A VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends tia_core
