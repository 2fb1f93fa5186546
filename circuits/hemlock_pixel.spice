* hemlock-pixel channel

.subckt hemlock_pixel IN OUT OUTR IBIAS EN_A_D FC_D VDDA VSSA VCCD VSSD

* sequencer outputs into the analog domain
xbufen EN_A_D VSSD VSSD VCCD VCCD EN_A sky130_fd_sc_hd__buf_2
xbuffc FC_D VSSD VSSD VCCD VCCD FC sky130_fd_sc_hd__buf_2

xcore IN OUT VO VO VCAS VSN VSND VSF ENR ENC VDDA VSSA tia_core
xbias IBN VREP VCAS VSN VSND VSF NR OUTR VDDA VSSA tia_bias
xpd IBIAS IBN VREP VCAS VSN VSF NR OUTR EN_A ENR ENC FC VDDA VSSA pd_switches
.ends hemlock_pixel

.include tia_core.spice
.include tia_bias.spice
.include pd_switches.spice
