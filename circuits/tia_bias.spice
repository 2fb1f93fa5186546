* hemlock-pixel bias

.subckt tia_bias IBN VREP VCAS VSN VSND NR VDDA VSSA

* replica inverter at its trip point, one quarter of MN1 and MP1 with the same fingers
* A quarter, not an eighth, because the fold current's spread under mismatch
* comes mostly from the replica and the fold mirror.
xmn1r VREP VREP NR VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmp1r VREP VREP VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* fold mirror, half the replica PMOS into the core diode (fold sinks are 2.75x that diode)
xmpm VSND VREP VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* second replica for the cascode level, so that VREP carries no load
xmn2r vr2 vr2 NR VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2r vr2 vr2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* VCAS = vr2/2 - (IBIAS/5) x 25 kohm, about 0.40 V at tt; a ratio of matched
* resistors, because the fold window at ff_hot is too narrow for IBIAS x R alone;
* the lower one returns to the footed NR so power-down cuts it; 50 kohm each keeps
* the divider's 8 uA small against the second replica's 125 uA at tt
xrct vr2 VCAS VSSA sky130_fd_pr__res_high_po w=0.69 l=105
xrcb VCAS NR VSSA sky130_fd_pr__res_high_po w=0.69 l=105

* IBIAS diode and its 1:5 sink from VCAS, long L for matching
xmnb IBN IBN NR VSSA sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmnc VCAS IBN NR VSSA sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* decoupling, 0.5 pF each: VCAS settles in about 13 ns at tt (25 kohm), and its
* resistor noise is cut about fourfold at 50 MHz
xcc VCAS VSSA sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcn VSN VSSA sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcr VREP VSSA sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends tia_bias
