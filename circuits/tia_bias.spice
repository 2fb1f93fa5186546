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
* Thirteen segments, seven above VCAS and six below, drawn interdigitated
* between two dummies. Each segment's two ends add about 0.53 kohm that does
* not scale with its length, so the legs' segments are 15.14 and 15.29 um,
* which keeps both legs at the resistance of 112.7 and 97.3 um in one piece.
* Equal segments at 6/13 put VCAS 1.5 mV low at ff_hot and cost MP3 a third
* of its headroom margin under mismatch at fs_hot_rchigh.
* The lower leg returns to the footed NR, so power-down cuts it. The ratio of
* the two legs does not move with the res corner.
xrct1 vr2 rt1 VSSA sky130_fd_pr__res_high_po w=0.69 l=15.14
xrct2 rt1 rt2 VSSA sky130_fd_pr__res_high_po w=0.69 l=15.14
xrct3 rt2 rt3 VSSA sky130_fd_pr__res_high_po w=0.69 l=15.14
xrct4 rt3 rt4 VSSA sky130_fd_pr__res_high_po w=0.69 l=15.14
xrct5 rt4 rt5 VSSA sky130_fd_pr__res_high_po w=0.69 l=15.14
xrct6 rt5 rt6 VSSA sky130_fd_pr__res_high_po w=0.69 l=15.14
xrct7 rt6 VCAS VSSA sky130_fd_pr__res_high_po w=0.69 l=15.14
xrcb1 VCAS rb1 VSSA sky130_fd_pr__res_high_po w=0.69 l=15.29
xrcb2 rb1 rb2 VSSA sky130_fd_pr__res_high_po w=0.69 l=15.29
xrcb3 rb2 rb3 VSSA sky130_fd_pr__res_high_po w=0.69 l=15.29
xrcb4 rb3 rb4 VSSA sky130_fd_pr__res_high_po w=0.69 l=15.29
xrcb5 rb4 rb5 VSSA sky130_fd_pr__res_high_po w=0.69 l=15.29
xrcb6 rb5 NR VSSA sky130_fd_pr__res_high_po w=0.69 l=15.29
* dummies at the ends of the row
xrcd1 VSSA VSSA VSSA sky130_fd_pr__res_high_po w=0.69 l=15.14
xrcd2 VSSA VSSA VSSA sky130_fd_pr__res_high_po w=0.69 l=15.14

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

* Bias-line capacitors are lvt MOS, about 7 fF/um2 against MIM's 2, each to
* the rail of its devices' sources. The lines keep them in inversion at every
* corner. VSN and VSF sit at 0.69 V or more, where an lvt nfet holds 92% of
* its capacitance at 1.6 V. VDDA - VREP is 0.83 V or more, where an lvt pfet
* holds 70% (ss_cold) to 94%, and VDDA - VCAS is 1.2 V or more. An ordinary
* pfet holds a third at 0.83 V.

* VCAS, 0.45 pF to VDDA: noise filter, the divider's 25 kohm cut about
* fourfold at 50 MHz; VCAS settles in about 11 ns at tt. To VDDA, because
* the fold node, MP3's source, follows VDDA.
xcc VDDA VCAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* VREP, 0.4 to 0.45 pF to VDDA: the kick from the copies' gate line at FC, and the
* mirrors' supply rejection, since their sources are on VDDA
xcr VDDA VREP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* VSN, 0.9 pF behind the core's 10 kohm: noise filter of the diode MN4D at
* 17 MHz, and the hold against VO's kick through the sinks' 40 um of gate
* More costs loop phase at the slow crossing, because VO's swing reaches the
* sinks' gates through their Cgd less: 1.35 pF cost 0.2 deg against 1 pF.
xcn VSSA VSN VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* VSF, 2 pF straight on its diode: noise filter, OUT's kick through MN6 and
* MN6R on overload, and the neighbour's rail steps. Nearly half of it is MIM,
* drawn over the MOS capacitors and the PMOS row.
* The diode's own resistance, 0.5 kohm at ff_hot to 5.7 kohm at ss_cold, is
* the filter. A series resistor would cut more noise but hold OUT's kick for
* longer than the 50 ns that an overload may take to recover. 1 pF in all
* costs 0.12 pA/rtHz on OUT at ss_cold_rclow and 85 C.
xcsf VSSA VSF VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* Drawn as two halves of 11.6 x 19 um, to fit the block's height
xcsfm1 VSF VSSA sky130_fd_pr__cap_mim_m3_1 w=11.6 l=19
xcsfm2 VSF VSSA sky130_fd_pr__cap_mim_m3_1 w=11.6 l=19

* reference follower, one finger of MN5 over a quarter of MN6
* Driven from the trip point, so OUT - OUTR rejects what the supply and
* temperature do to VO. Its sink shares VSF at MN6's density, so that line's
* noise and drift cancel in OUT - OUTR. MN5R runs at twice MN5's density, which
* puts OUTR about 35 mV lower and centres OUT - OUTR's spread over the corners.
* No filter on OUTR, because one slow enough for noise would stop it tracking
* near 10 MHz.
xmn5r VDDA VREP OUTR VSSA sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmn6r OUTR VSF VSSA VSSA sky130_fd_pr__nfet_01v8 w=12 l=0.25 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32

* supply decoupling, about 1 pF behind 50 ohm, MIM drawn over the block's
* devices
* The resistor damps the ring of the bond wires with the few pF that a tile
* holds, which a bare capacitor would only move down in frequency.
xrdec VDDA vdec sky130_fd_pr__res_generic_po w=1 l=1
* Two halves of 13.2 x 19 um
xcdec1 vdec VSSA sky130_fd_pr__cap_mim_m3_1 w=13.2 l=19
xcdec2 vdec VSSA sky130_fd_pr__cap_mim_m3_1 w=13.2 l=19
.ends tia_bias
