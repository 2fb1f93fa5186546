* hemlock-pixel power-down current after a wake
* The sequencer runs on the kit's cells here, not as the digital model of the
* other benches, so that its leakage from VCCD is counted. make build
* synthesises it (scripts/sequencer_cells.py).
.include circuits/hemlock_pixel.spice
.include build/wake_sequencer_cells.spice
.param cpd=0.5p
.csparam vhalf={0.5*vccd}

* Gear integration: the trapezoidal rule makes the supply currents ring from
* step to step (0.35 uA on VCCD at ff_hot with the sequencer's cells), and the
* averages of their magnitudes below would read that ringing as current
.option method=gear

* supplies, with ammeters at the channel's pins
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
vmdda vdda vdda_pin 0
vmccd vccd vccd_pin 0

* reference, a kit pfet mirror from VDDA, with an ammeter at IBIAS
xrefd iref iref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefo ibias_ref iref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
iref iref 0 10u
vmbias ibias_ref ibias 0

* reset, then enable from 10 ns to 330 ns, through 50 ohm
vrst rst_src 0 pwl(0 0 5n 0 5.1n {vccd})
rrst rst_src rst_n 50
ven en_src 0 pwl(0 0 10n 0 10.1n {vccd} 330n {vccd} 330.1n 0)
ren en_src en 50

* clock, 32 cycles from 15 ns, the last falling edge as EN falls
vclk clk_src 0 pulse(0 {vccd} 15n 100p 100p 4.9n 10n 32)
rclk clk_src clk 50

* sequencer cells on VCCD, cleared by the reset from unknown states
xseq clk rst_n en en_a_d fc_d ready vccd_pin 0 wake_sequencer_cells

* photodiode, 1 nA dark current
iph pd 0 1n
cpd pd 0 {cpd}
rpd pd in 50

xdut in out outr ibias en_a_d fc_d vdda_pin 0 vccd_pin 0 hemlock_pixel
cload out 0 100f
cloadr outr 0 100f

.control
save v(ready) v(en_a_d) v(vdda) v(xdut.vo) v(out) v(in) i(vmdda) i(vmccd) i(vmbias)
tran 1n 3u

* check the wake and the power-down
meas tran t_ready when v(ready)=$&vhalf rise=1
meas tran t_off when v(en_a_d)=$&vhalf fall=1
let awake_ns = 1e9*t_ready
let off_ns = 1e9*t_off
print awake_ns off_ns

* currents over the last 100 ns
let idda_abs = abs(i(vmdda))
let iccd_abs = abs(i(vmccd))
let ibias_abs = abs(i(vmbias))
let isum = idda_abs + iccd_abs + ibias_abs
meas tran idd avg isum from=2.9u to=3u
meas tran idda avg idda_abs from=2.9u to=3u
meas tran iccd avg iccd_abs from=2.9u to=3u
meas tran ibias avg ibias_abs from=2.9u to=3u
let idd_ua = 1e6*idd
let idda_ua = 1e6*idda
let iccd_ua = 1e6*iccd
let ibias_ua = 1e6*ibias
print idd_ua idda_ua iccd_ua ibias_ua

* off levels of VO and OUT against VDDA, where the clamps hold them
let vo_drop = v(vdda) - v(xdut.vo)
let out_drop = v(vdda) - v(out)
let in_drop = v(vdda) - v(in)
meas tran vo_drop_avg avg vo_drop from=2.9u to=3u
meas tran out_drop_avg avg out_drop from=2.9u to=3u
meas tran in_drop_avg avg in_drop from=2.9u to=3u
let vo_off_uv = 1e6*vo_drop_avg
let out_off_uv = 1e6*out_drop_avg
let in_off_uv = 1e6*in_drop_avg
let off_level_uv = max(abs(vo_off_uv), abs(out_off_uv))
print vo_off_uv out_off_uv in_off_uv off_level_uv
.endc
.end
