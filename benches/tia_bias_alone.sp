* hemlock-pixel bias block alone, VCAS level
.param iref=10u

* supply and reference current
vdda vdda 0 {vdd}
iibn vdda ibn {iref}

* the core's diodes on the mirrors' outputs, as drawn: single fingers
xmn4d1 vsnd vsnd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn4d2 vsnd vsnd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn4d3 vsnd vsnd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn4d4 vsnd vsnd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn4d5 vsnd vsnd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn4d6 vsnd vsnd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn4d7 vsnd vsnd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn4d8 vsnd vsnd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
rsn vsnd vsn 10k
xmn6d1 vsf vsf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn6d2 vsf vsf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn6d3 vsf vsf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn6d4 vsf vsf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn6d5 vsf vsf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn6d6 vsf vsf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cloadr outr 0 100f

* the block, its footer elsewhere: NR on VSSA
xbias ibn vrep vcas vsn vsnd vsf 0 outr vdda 0 tia_bias

.control
tran 0.1n 100n
meas tran vcas_v avg v(vcas) from=90n to=100n
let vcas_mv = vcas_v * 1000
print vcas_mv
.endc
.end
