* hemlock-pixel MOS capacitor density
* Gate capacitance per um2 of the bias lines' MOS capacitors, at the lines'
* least bias and with the gate fully on, from AC at 1 MHz.

* lvt nfet, gate on VSN or VSF
vgn gn 0 dc 0.7 ac 1
xcn 0 gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vgnf gnf 0 dc 1.6 ac 1
xcnf 0 gnf 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* lvt pfet, gate on VREP or VCAS, source and well on VDDA
vdda vdda 0 {vdd}
vgp gp vdda dc -0.83 ac 1
xcp vdda gp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vgpf gpf vdda dc -1.6 ac 1
xcpf vdda gpf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
ac lin 1 1e6 1e6
let nfet_ff_um2 = -imag(i(vgn))/(2*pi*1e6)*1e15/100
let pfet_ff_um2 = -imag(i(vgp))/(2*pi*1e6)*1e15/100
let nfet_ratio_pct = 100*imag(i(vgn))/imag(i(vgnf))
let pfet_ratio_pct = 100*imag(i(vgp))/imag(i(vgpf))
print nfet_ff_um2 pfet_ff_um2 nfet_ratio_pct pfet_ratio_pct
.endc
.end
