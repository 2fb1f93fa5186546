* hemlock-pixel power-down switches

.subckt pd_switches IBIAS IBN VREP VCAS VSN NR EN_A FC VDDA VSSA

* enable inverter for the NMOS clamps
xmpi enb EN_A VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmni enb EN_A VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* IBIAS series switch, opened so the reference stops instead of flowing to ground
xmsi IBIAS EN_A IBN VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias footer, same drop as the core footer (about 8 mV at tt)
xmfr NR EN_A VSSA VSSA sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32

* PMOS gate lines to VDDA, NMOS gate lines to VSSA
xmcr VREP EN_A VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcc VCAS EN_A VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcn VSN enb VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcb IBN enb VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pd_switches
