* hemlock-pixel input-referred current noise against frequency
.include circuits/hemlock_pixel.spice
.param cpd=0.5p

* supplies
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* reference, a kit pfet mirror from VDDA
xrefd iref iref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefo ibias iref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
iref iref 0 10u

* enabled, fast charge off, through 50 ohm
ven en 0 {vccd}
ren en en_a_d 50
vfc fc 0 0
rfc fc fc_d 50

* photodiode, 1 nA dark current
iph pd 0 dc 1n ac 1
cpd pd 0 {cpd}
rpd pd in 50

xdut in out outr ibias en_a_d fc_d vdda 0 vccd 0 hemlock_pixel
cload out 0 100f
cloadr outr 0 100f

.control
* input-referred noise from 1 MHz to 1 GHz, 20 points a decade
noise v(out) iph dec 20 1e6 1e9
setplot noise1
write noise_density.raw inoise_spectrum onoise_spectrum

* spot values on the grid's decade points
let in_1mhz_pa = inoise_spectrum[0]*1e12
let in_10mhz_pa = inoise_spectrum[20]*1e12
let in_100mhz_pa = inoise_spectrum[40]*1e12
let in_1ghz_pa = inoise_spectrum[60]*1e12
let grid_error = abs(frequency[20]/1e7 - 1) + abs(frequency[40]/1e8 - 1) + abs(frequency[60]/1e9 - 1)
if grid_error > 1e-6
  echo "error: the noise grid misses its decade points"
else
  print in_1mhz_pa in_10mhz_pa in_100mhz_pa in_1ghz_pa
end
.endc
.end
