* hemlock-pixel power-down switches

.subckt pd_switches IBIAS IBN VREP VCAS VSN NR EN_A FC VDDA VSSA

* enable inverter for the NMOS clamps
xmpi enb EN_A VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmni enb EN_A VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* fast-charge enable, FC and EN_A
xmpa fcb FC VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb fcb EN_A VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmna fcb FC fcs VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb fcs EN_A VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpe fce fcb VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmne fce fcb VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* IBIAS series switch, opened so the reference stops instead of flowing to ground
xmsi IBIAS EN_A IBN VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* bias footer
xmfr NR EN_A VSSA VSSA sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32

* PMOS gate lines to VDDA, NMOS gate lines to VSSA
xmcr VREP EN_A VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcc VCAS EN_A VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcn VSN enb VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcb IBN enb VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VSN copy, eight times the fold mirror and the core diode
xmtn VREP fce gsn VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtp VREP fcb gsn VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpg gsn fce VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpmc vsnc gsn VDDA VDDA sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmn4dc vsnc vsnc VSSA VSSA sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86
xmsn vsnc fce VSN VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* VCAS copy, four times the second replica, its divider and the IBIAS sink
xmn2rc vr2c vr2c nrc VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xmp2rc vr2c vr2c VDDA VDDA sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xrct1 vr2c vcasc VSSA sky130_fd_pr__res_high_po w=0.69 l=105
xrct2 vr2c vcasc VSSA sky130_fd_pr__res_high_po w=0.69 l=105
xrct3 vr2c vcasc VSSA sky130_fd_pr__res_high_po w=0.69 l=105
xrct4 vr2c vcasc VSSA sky130_fd_pr__res_high_po w=0.69 l=105
xrcb1 vcasc nrc VSSA sky130_fd_pr__res_high_po w=0.69 l=105
xrcb2 vcasc nrc VSSA sky130_fd_pr__res_high_po w=0.69 l=105
xrcb3 vcasc nrc VSSA sky130_fd_pr__res_high_po w=0.69 l=105
xrcb4 vcasc nrc VSSA sky130_fd_pr__res_high_po w=0.69 l=105
xmncc vcasc IBN nrc VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xmfc nrc fce VSSA VSSA sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xmpc vr2c fce VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsc vcasc fce VCAS VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pd_switches
