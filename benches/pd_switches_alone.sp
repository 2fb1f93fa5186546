* pd_switches power-down leakage, the block alone
.param vddp={vdd}

* Gear integration, because the trapezoidal rule makes supply currents of a
* few nA ring from step to step
.option method=gear

* supply, with an ammeter at the block's VDDA pin
vdda vdda 0 {vddp}
vmdda vdda vdda_pin 0

* reference, a kit pfet mirror from VDDA, with an ammeter at IBIAS
xrefd iref iref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefo ibias_ref iref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
iref iref 0 10u
vmbias ibias_ref ibias 0

* powered down: EN_A and FC low
ven en_a 0 0
vfc fc 0 0

* bias lines, loaded as in the channel
cvrep vrep 0 1p
cvcas vcas 0 1p
cvsn vsn 0 1p
cvsf vsf 0 1p
cnr nr 0 1p
coutr outr 0 100f

xdut ibias ibn vrep vcas vsn vsf nr outr en_a enr enc fc vdda_pin 0 pd_switches

.control
save i(vmdda) i(vmbias) v(vcas) v(vsn)
tran 1n 1u

* supply current over the last 200 ns, IBIAS counted
let idda_abs = abs(i(vmdda))
let ibias_abs = abs(i(vmbias))
let isum = idda_abs + ibias_abs
meas tran idd avg isum from=0.8u to=1u
meas tran idda avg idda_abs from=0.8u to=1u
meas tran ibias avg ibias_abs from=0.8u to=1u
let idd_na = 1e9*idd
let idda_na = 1e9*idda
let ibias_na = 1e9*ibias
print idd_na idda_na ibias_na
.endc
.end
