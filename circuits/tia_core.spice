* hemlock-pixel TIA core

.subckt tia_core IN OUT VO FB VCAS VSN EN_A VDDA VSSA

* input inverter, shared-drain fingers keep the fold node small
* 8 fingers of 2 um, about 0.75 mA at tt; W ratio to MP1 sets VQ near 0.77 V
xmn1 fold IN nsrc VSSA sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
* 16 fingers of 5 um; PMOS is the weak side, so it is five times wider
xmp1 fold IN VDDA VDDA sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

* footer, about 10 ohm at tt so it degenerates gm_n by less than 10%
xmnf nsrc EN_A VSSA VSSA sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22

* cascode at minimum length; 40 um trades the fold pole at ss_cold against
* its Vdsat at ff_hot, where the fold window is narrowest
xmp3 VO VCAS fold VDDA sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=10 ad=5.8 as=6.38 pd=42.9 ps=47.19

* fold sinks and their diode, ratio 5 so alpha is about 0.31; long L for output resistance
xmn4d VSN VSN VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xmn4 VO VSN VSSA VSSA sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38

* feedback from FB, which the top joins to VO (the loop bench breaks it there)
* RF about 6.4 kohm at tt (body 325 ohm/sq, one 221 ohm head)
xrf FB IN VSSA sky130_fd_pr__res_high_po w=1.41 l=26.6
* CF about 57 fF, for 54 deg at ss_cold with 0.1 pF
xcf FB IN sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3

* source follower, gain about 0.82; sink ratio 4 to the diode
xmn5 VDDA VO OUT VSSA sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmn6 OUT VSN VSSA VSSA sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22

* estimated wire loads, removed once the core is drawn
cwin IN VSSA 5f
cwfold fold VSSA 3f
cwvo VO VSSA 5f
cwout OUT VSSA 5f
.ends tia_core
