* hemlock-pixel power-down switches

.subckt pd_switches IBIAS IBN VREP VCAS VSN VSF NR OUTR EN_A ENR ENC FC VDDA VSSA

* slowed EN_A and FC
* The kit buffers' edges take 0.1 ns. Through these RCs the gates below are
* charged out of the rails over about 1 ns instead.
* Every resistor of this block is netlisted in the segments that are drawn.
* Each segment's ends add about 0.96 kohm that its length does not set, so
* the segments are cut to keep each resistor's first value.
xrea1 EN_A rea1 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.52
xrea2 rea1 ena VSSA sky130_fd_pr__res_high_po w=0.35 l=9.52
xrfc1 FC rfc1 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.52
xrfc2 rfc1 fci VSSA sky130_fd_pr__res_high_po w=0.35 l=9.52

* ramped enable for the footers
* Milliamps switched within a few ns ring the shared rails' inductance, so
* the footers take EN_A through a slow RC and their current rises and falls
* over tens of ns. A follower first lifts ENR within a few ns to the gate
* voltage of a diode at low density, so that the ramp starts near the
* footers' threshold at every corner.
* 0.32 Mohm into the footers' gates and xccr rise a few mV per ns above
* the threshold, so the current rises from 10 to 90% in about 30 ns at
* ff_hot, with the copies' current on top until FC falls. 800 um with a
* 4 um capacitor left the ramp short of the finisher when FC fell at fs,
* 85 C and high res. The capacitor is large for its resistor, because
* 0.35 um res_high_po takes 0.83 um of pitch and MOS gate is cheaper.
xrr1 ena rr1 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.73
xrr2 rr1 rr2 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.73
xrr3 rr2 rr3 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.73
xrr4 rr3 rr4 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.73
xrr5 rr4 rr5 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.73
xrr6 rr5 rr6 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.73
xrr7 rr6 rr7 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.73
xrr8 rr7 rr8 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.73
xrr9 rr8 rr9 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.73
xrr10 rr9 rr10 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.73
xrr11 rr10 rr11 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.73
xrr12 rr11 rr12 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.73
xrr13 rr12 rr13 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.73
xrr14 rr13 rr14 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.73
xrr15 rr14 rr15 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.73
xrr16 rr15 rr16 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.73
xrr17 rr16 rr17 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.73
xrr18 rr17 rr18 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.73
xrr19 rr18 rr19 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.73
xrr20 rr19 rr20 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.73
xrr21 rr20 rr21 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.73
xrr22 rr21 rr22 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.73
xrr23 rr22 rr23 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.73
xrr24 rr23 rr24 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.73
xrr25 rr24 rr25 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.73
xrr26 rr25 rr26 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.73
xrr27 rr26 rr27 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.73
xrr28 rr27 rr28 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.73
xrr29 rr28 rr29 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.73
xrr30 rr29 ENR VSSA sky130_fd_pr__res_high_po w=0.35 l=9.73
xccr VSSA ENR VSSA VSSA sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* pedestal, about 3 uA into 16 um, a fraction of a uA per um, so the footers
* start at about 1% of their current at ff_hot
xrp1 ena rp1 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.78
xrp2 rp1 rp2 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.78
xrp3 rp2 rp3 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.78
xrp4 rp3 rp4 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.78
xrp5 rp4 rp5 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.78
xrp6 rp5 rp6 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.78
xrp7 rp6 rp7 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.78
xrp8 rp7 rp8 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.78
xrp9 rp8 rp9 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.78
xrp10 rp9 rp10 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.78
xrp11 rp10 rp11 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.78
xrp12 rp11 rp12 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.78
xrp13 rp12 rp13 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.78
xrp14 rp13 rp14 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.78
xrp15 rp14 rp15 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.78
xrp16 rp15 rp16 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.78
xrp17 rp16 rp17 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.78
xrp18 rp17 rp18 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.78
xrp19 rp18 rp19 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.78
xrp20 rp19 rp20 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.78
xrp21 rp20 rp21 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.78
xrp22 rp21 rp22 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.78
xrp23 rp22 rp23 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.78
xrp24 rp23 rp24 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.78
xrp25 rp24 rp25 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.78
xrp26 rp25 rp26 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.78
xrp27 rp26 rp27 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.78
xrp28 rp27 vped VSSA sky130_fd_pr__res_high_po w=0.35 l=9.78
xmpl vped vped vpd VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpn vpd vpd VSSA VSSA sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=19.16 ps=28.74
xmpf ena vped ENR VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ramp finisher
* Once ENR passes about 1.1 V the footers carry their full current, and a
* weak pull-up takes ENR the rest of the way within tens of ns, so that the
* footers' resistance has settled by READY. It never pulls down, so the ramp
* at power-down stays slow.
xmfa fin ena VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmfb fin ENR VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfc fin ena fins VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmfd fins ENR VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmfp ENR fin VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* clamp enable, EN_A or the ramp still above threshold
* The ramp's leg is a strong nfet under a weak pfet, so enb rises only once
* ENR is near the nfet threshold and the footers' current has gone. At wake
* EN_A releases the clamps as the ramp starts.
xmpo1 enor ena VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpo2 enb ENR enor VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmno1 enb ena VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmno2 enb ENR VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpk ENC enb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnk ENC enb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* fast-charge enable, FC and EN_A
* Long devices give edges of a few ns, for the reason above.
* fce is low in power-down, so its pull-up is high-threshold. A 0.15 um pfet_01v8
* with the full supply across it leaks 30 to 50 nA per um at ff_hot.
xmpa fcb fci VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpb fcb ena VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmna fcb fci fcs VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnb fcs ena VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpe fce fcb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmne fce fcb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* VCAS copy's footer gate, ENR while FC is high
* At wake the copy footer follows the bias footer, so nrc tracks NR. When FC
* falls an IBIAS/5 sink takes it down over tens of ns, so the copy's current
* ramps off after its switch has opened.
xmtfn ENR fce fcr VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtfp ENR fcb fcr VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfrs fcr fcb fcq VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmfrq fcq IBN NR VSSA sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfrc fcr enb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* IBIAS series switch
* At ss_cold a 2 um switch saturates and holds the reference to 8.4 uA. It
* opens with the clamps, not with EN_A, so that the copies' IBIAS/5 ramps
* still run when EN falls during or just after FC.
xmsi IBIAS ENC IBN VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* bias footer, 36 um for the current density of the copy footer
* Both replicas and the divider return through it, three replica units
* against the two of the VCAS copy on its 24 um.
xmfr NR ENR VSSA VSSA sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32

* PMOS gate lines and OUTR to VDDA, NMOS gate lines to VSSA
* The pull-ups are high-threshold, because an ordinary one leaks about 20 nA
* into the 25 kohm VCAS line at ff_hot while enabled.
xmcr VREP ENC VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcc VCAS ENC VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcn VSN enb VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcf VSF enb VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcb IBN enb VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmco OUTR ENC VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* IBIAS/5 source into VCAS
* It sits here, beside its gate line's pull-up, because tia_bias has no enable.
* Long pfets for matching, small enough that ibp settles within 35 ns of EN_A.
xmnq ibp IBN NR VSSA sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd ibp ibp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmps VCAS ibp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcp ibp ENC VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VSN copy, four half units of the fold mirror and of the core diode
* At ss_cold the fold mirror gives 15 uA and the follower mirror 7 uA, so
* their lines would take 50 and 190 ns to charge alone. Four units take VSF
* there in about 40 ns, within the ramp. Eight units settled no better at
* READY and doubled the copies' current at FC.
* The copies are switched at the PMOS gates, so no switch carries their
* current. When FC falls the line switch opens at once, while a weak pull-up
* takes gsn to VDDA over tens of ns, so the copies' milliamps ramp off instead
* of stepping into the rails. The NMOS units stay diodes until the clamps
* engage; in power-down their gates go to VSSA and both copies are off in
* series. The pull-up is an IBIAS/5 copy behind a small switch, because a
* long switch would kick gsn down through its gate as it turns on.
xmtn VREP fce gsx VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtp VREP fcb gsx VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gsn behind about 90 kohm and 0.2 pF, so that the copies follow VREP's fall at
* wake over about 25 ns instead of lifting VSN within a few ns
xrgs1 gsx rgs1 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.13
xrgs2 rgs1 rgs2 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.13
xrgs3 rgs2 rgs3 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.13
xrgs4 rgs3 rgs4 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.13
xrgs5 rgs4 rgs5 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.13
xrgs6 rgs5 rgs6 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.13
xrgs7 rgs6 rgs7 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.13
xrgs8 rgs7 rgs8 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.13
xrgs9 rgs8 rgs9 VSSA sky130_fd_pr__res_high_po w=0.35 l=9.13
xrgs10 rgs9 gsn VSSA sky130_fd_pr__res_high_po w=0.35 l=9.13
xcgs VDDA gsn VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gsn at VDDA in power-down, also after a wake cut short
xmpgc gsn ENC VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpgs gsp ibp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpg gsn fce gsp VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpmc1 vsnc gsn VDDA VDDA sky130_fd_pr__pfet_01v8 w=5.15 l=0.15 nf=1 ad=1.494 as=1.494 pd=10.88 ps=10.88
xmpmc2 vsnc gsn VDDA VDDA sky130_fd_pr__pfet_01v8 w=5.15 l=0.15 nf=1 ad=1.494 as=1.494 pd=10.88 ps=10.88
xmpmc3 vsnc gsn VDDA VDDA sky130_fd_pr__pfet_01v8 w=5.15 l=0.15 nf=1 ad=1.494 as=1.494 pd=10.88 ps=10.88
xmpmc4 vsnc gsn VDDA VDDA sky130_fd_pr__pfet_01v8 w=5.15 l=0.15 nf=1 ad=1.494 as=1.494 pd=10.88 ps=10.88
xmdg vsnc ENC gdc VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdp gdc enb VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmndc1 vsnc gdc VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xmndc2 vsnc gdc VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xmndc3 vsnc gdc VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xmndc4 vsnc gdc VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xmsn vsnc fce VSN VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Half-size dummy on VSN, turned on as the switch turns off, so that the
* switch's channel charge does not step the filtered line when FC falls.
xmsnd VSN fcb VSN VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VSF copy, four units of the follower mirror and of the follower diode
* The PMOS units share the VSN copy's gate line, which is VREP while FC is high.
xmpfc1 vsfc gsn VDDA VDDA sky130_fd_pr__pfet_01v8 w=5.15 l=0.15 nf=1 ad=1.494 as=1.494 pd=10.88 ps=10.88
xmpfc2 vsfc gsn VDDA VDDA sky130_fd_pr__pfet_01v8 w=5.15 l=0.15 nf=1 ad=1.494 as=1.494 pd=10.88 ps=10.88
xmpfc3 vsfc gsn VDDA VDDA sky130_fd_pr__pfet_01v8 w=5.15 l=0.15 nf=1 ad=1.494 as=1.494 pd=10.88 ps=10.88
xmpfc4 vsfc gsn VDDA VDDA sky130_fd_pr__pfet_01v8 w=5.15 l=0.15 nf=1 ad=1.494 as=1.494 pd=10.88 ps=10.88
xmdgf vsfc ENC gdf VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdpf gdf enb VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn6dc1 vsfc gdf VSSA VSSA sky130_fd_pr__nfet_01v8 w=12 l=0.25 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
xmn6dc2 vsfc gdf VSSA VSSA sky130_fd_pr__nfet_01v8 w=12 l=0.25 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
xmn6dc3 vsfc gdf VSSA VSSA sky130_fd_pr__nfet_01v8 w=12 l=0.25 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
xmn6dc4 vsfc gdf VSSA VSSA sky130_fd_pr__nfet_01v8 w=12 l=0.25 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
xmsf vsfc fce VSF VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsfd VSF fcb VSF VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VCAS copy, two units of the second replica, a divider of half the
* resistance and both current terms
* Its job is VCAS near its settled level when FC falls: 0.65 mV off at tt
* and 1.6 mV at ss_hot (charge bench). The bias divider alone settles VCAS
* in 11 ns once vr2 is there, but the ramp leaves it only tens of ns at the
* slow corners; the copy's 12 kohm beside the divider's 25 kohm takes that to
* 4 ns, and what it leaves decays through the divider after FC. Its segments
* have half the resistance of the divider's, 7.01 and 7.085 um for the
* segments' fixed end resistance, in the same order and between dummies. The copy's IBIAS/5 mirror has its own gate line, so that
* ibpc carries twice the current of ibp and settles as fast. The
* fold-tracking sinks take their gate from the VSN copy's diode, which is off
* while FC is low, to avoid loading VSN. The footer and the pull-ups take the
* ramped fcr, so the copy's current ramps off after its switch opens.
xmnrc1 vr2c vr2c nrc VSSA sky130_fd_pr__nfet_01v8_lvt w=2.63 l=0.2 nf=1 ad=0.763 as=0.763 pd=5.84 ps=5.84
xmnrc2 vr2c vr2c nrc VSSA sky130_fd_pr__nfet_01v8_lvt w=2.63 l=0.2 nf=1 ad=0.763 as=0.763 pd=5.84 ps=5.84
xmprc1 vr2c vr2c VDDA VDDA sky130_fd_pr__pfet_01v8 w=10.3 l=0.15 nf=2 ad=1.494 as=2.987 pd=10.88 ps=21.76
xmprc2 vr2c vr2c VDDA VDDA sky130_fd_pr__pfet_01v8 w=10.3 l=0.15 nf=2 ad=1.494 as=2.987 pd=10.88 ps=21.76
xrctc1 vr2c ctc1 VSSA sky130_fd_pr__res_high_po w=0.69 l=7.01
xrctc2 ctc1 ctc2 VSSA sky130_fd_pr__res_high_po w=0.69 l=7.01
xrctc3 ctc2 ctc3 VSSA sky130_fd_pr__res_high_po w=0.69 l=7.01
xrctc4 ctc3 ctc4 VSSA sky130_fd_pr__res_high_po w=0.69 l=7.01
xrctc5 ctc4 ctc5 VSSA sky130_fd_pr__res_high_po w=0.69 l=7.01
xrctc6 ctc5 ctc6 VSSA sky130_fd_pr__res_high_po w=0.69 l=7.01
xrctc7 ctc6 vcasc VSSA sky130_fd_pr__res_high_po w=0.69 l=7.01
xrcbc1 vcasc cbc1 VSSA sky130_fd_pr__res_high_po w=0.69 l=7.085
xrcbc2 cbc1 cbc2 VSSA sky130_fd_pr__res_high_po w=0.69 l=7.085
xrcbc3 cbc2 cbc3 VSSA sky130_fd_pr__res_high_po w=0.69 l=7.085
xrcbc4 cbc3 cbc4 VSSA sky130_fd_pr__res_high_po w=0.69 l=7.085
xrcbc5 cbc4 cbc5 VSSA sky130_fd_pr__res_high_po w=0.69 l=7.085
xrcbc6 cbc5 nrc VSSA sky130_fd_pr__res_high_po w=0.69 l=7.085
xrcdc1 VSSA VSSA VSSA sky130_fd_pr__res_high_po w=0.69 l=7.01
xrcdc2 VSSA VSSA VSSA sky130_fd_pr__res_high_po w=0.69 l=7.01
xmngc1 vcasc gdc nrc VSSA sky130_fd_pr__nfet_01v8 w=1 l=8.6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmngc2 vcasc gdc nrc VSSA sky130_fd_pr__nfet_01v8 w=1 l=8.6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnqc1 ibpc IBN nrc VSSA sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnqc2 ibpc IBN nrc VSSA sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpdc1 ibpc ibpc VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdc2 ibpc ibpc VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpsc1 vcasc ibpc VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpsc2 vcasc ibpc VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmppc ibpc fcr VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc vr2c fcr VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsc vcasc fce VCAS VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* copy footer, 24 um
* It carries about the current density of the bias footer, so nrc is within
* about 3 mV of NR at every corner.
xmfcc nrc fcr VSSA VSSA sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
.ends pd_switches
