* hemlock-pixel bias

.subckt tia_bias IBN VREP VCAS VSN VSND VSF NR VDDA VSSA

* replica inverter at its trip point, one quarter of MN1 and MP1 with the same fingers
* A quarter, not an eighth, because the fold current's spread under mismatch
* comes mostly from the replica and the fold mirror.
xmn1r VREP VREP NR VSSA sky130_fd_pr__nfet_01v8_lvt w=5.26 l=0.2 nf=2 ad=0.763 as=1.525 pd=5.84 ps=11.68
xmp1r VREP VREP VDDA VDDA sky130_fd_pr__pfet_01v8 w=20.6 l=0.15 nf=4 ad=2.987 as=4.481 pd=21.76 ps=32.64

* fold mirror, half the replica PMOS into the core diode (fold sinks are 2.5x that diode)
xmpm VSND VREP VDDA VDDA sky130_fd_pr__pfet_01v8 w=10.3 l=0.15 nf=2 ad=1.494 as=2.987 pd=10.88 ps=21.76

* follower mirror, a quarter of the replica PMOS into the follower sink's diode
xmpf VSF VREP VDDA VDDA sky130_fd_pr__pfet_01v8 w=5.15 l=0.15 nf=1 ad=1.494 as=1.494 pd=10.88 ps=10.88

* second replica for the cascode level, so that VREP carries no load
xmn2r vr2 vr2 NR VSSA sky130_fd_pr__nfet_01v8_lvt w=2.63 l=0.2 nf=1 ad=0.763 as=0.763 pd=5.84 ps=5.84
xmp2r vr2 vr2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=10.3 l=0.15 nf=2 ad=1.494 as=2.987 pd=10.88 ps=21.76

* VCAS = vr2/2 - (IBIAS/5) x 25 kohm, about 0.40 V at tt; a ratio of matched
* resistors, because the fold window at ff_hot is too narrow for IBIAS x R alone;
* the lower one returns to the footed NR so power-down cuts it; 50 kohm each keeps
* the divider's 8 uA small against the second replica's 125 uA at tt
xrct vr2 VCAS VSSA sky130_fd_pr__res_high_po w=0.69 l=105
xrcb VCAS NR VSSA sky130_fd_pr__res_high_po w=0.69 l=105

* IBIAS diode and its 1:5 sink from VCAS, long L for matching
xmnb IBN IBN NR VSSA sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmnc VCAS IBN NR VSSA sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* decoupling of VCAS and VREP, 0.5 pF each: VCAS settles in about 13 ns at tt
* (25 kohm), and its resistor noise is cut about fourfold at 50 MHz
xcc VCAS VSSA sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcr VREP VSSA sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* sink gate line, 1 pF behind the core's 10 kohm filter
xcn VSN VSSA sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6

* follower sink line, 2 pF straight on its diode
* The diode's own resistance, 5 to 20 kohm, is the filter. A series resistor
* would cut more noise but hold OUT's kick for longer than the 50 ns that an
* overload may take to recover.
xcsf VSF VSSA sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends tia_bias
