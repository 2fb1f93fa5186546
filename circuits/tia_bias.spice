* hemlock-pixel bias

.subckt tia_bias IBN VREP VCAS VSN VSND VSF NR OUTR VDDA VSSA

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

* VCAS divider, 0.46 of vr2 behind 25 kohm
* The lower leg returns to the footed NR, so power-down cuts it. The ratio of
* the two legs does not move with the res corner.
xrct vr2 VCAS VSSA sky130_fd_pr__res_high_po w=0.69 l=112.7
xrcb VCAS NR VSSA sky130_fd_pr__res_high_po w=0.69 l=97.3

* VCAS current terms
* IBIAS/5 is sourced into VCAS, so the offset rises with the res corner. Its pfet
* mirror is in pd_switches, beside the power-down pull-up of its gate line.
* The sink below follows the fold current, so VCAS falls where MP3's source-gate
* voltage rises (ff against fs). About 0.8 uA at tt and 1.6 uA at ff_hot.
xmng VCAS VSND NR VSSA sky130_fd_pr__nfet_01v8 w=1 l=8.6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* IBIAS diode, five units, so that one unit carries IBIAS/5 at every corner
* A single 5 um diode gave its 1 um copy 0.67 to 1.0 of IBIAS/5 over the corners.
xmnb1 IBN IBN NR VSSA sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnb2 IBN IBN NR VSSA sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnb3 IBN IBN NR VSSA sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnb4 IBN IBN NR VSSA sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnb5 IBN IBN NR VSSA sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* decoupling of VCAS and VREP, 0.5 pF each: VCAS settles in about 13 ns at tt
* (25 kohm), and its resistor noise is cut about fourfold at 50 MHz
xcc VCAS VSSA sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcr VREP VSSA sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* sink gate line, 1 pF behind the core's 10 kohm filter
xcn VSN VSSA sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6

* follower sink line, 2 pF straight on its diode
* The diode's own resistance, 0.5 kohm at ff_hot to 5.7 kohm at ss_cold, is
* the filter. A series resistor would cut more noise but hold OUT's kick for
* longer than the 50 ns that an overload may take to recover. Two halves,
* because the MIM generator draws no side longer than 30 um.
xcsf1 VSF VSSA sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6
xcsf2 VSF VSSA sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6

* reference follower, one finger of MN5 over a quarter of MN6
* Driven from the trip point, so OUT - OUTR rejects what the supply and
* temperature do to VO. Its sink shares VSF at MN6's density, so that line's
* noise and drift cancel in OUT - OUTR. MN5R runs at twice MN5's density, which
* puts OUTR about 35 mV lower and centres OUT - OUTR's spread over the corners.
* No filter on OUTR, because one slow enough for noise would stop it tracking
* near 10 MHz.
xmn5r VDDA VREP OUTR VSSA sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmn6r OUTR VSF VSSA VSSA sky130_fd_pr__nfet_01v8 w=12 l=0.25 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32

* supply decoupling, about 1 pF behind 50 ohm
* The resistor damps the ring of the bond wires with the few pF that a tile
* holds, which a bare capacitor would only move down in frequency.
xrdec VDDA vdec sky130_fd_pr__res_generic_po w=1 l=1
xcdec VSSA vdec VSSA VSSA sky130_fd_pr__nfet_01v8 w=15 l=8 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
.ends tia_bias
