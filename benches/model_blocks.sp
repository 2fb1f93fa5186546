* hemlock-pixel model block runs, loop broken at FB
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
iph pd 0 dc 1n ac 0
cpd pd 0 {cpd}
rpd pd in 50

* the core with its own bias and switches, as in hemlock_pixel
xbufen en_a_d 0 0 vccd vccd en_a sky130_fd_sc_hd__buf_2
xbuffc fc_d 0 0 vccd vccd fcb sky130_fd_sc_hd__buf_2
xcore in out vo fb vcas vsn vsnd vsf enr enc vdda 0 tia_core
xbias ibn vrep vcas vsn vsnd vsf nr outr vdda 0 tia_bias
xpd ibias ibn vrep vcas vsn vsf nr outr en_a enr enc fcb vdda 0 pd_switches
cload out 0 100f
cloadr outr 0 100f

* loop broken at FB: closed at DC through the choke, FB driven at AC
lbreak vo fb 1g
cbreak fb fbdrive 1
vfb fbdrive 0 dc 0 ac 0

* IN held at AC ground, or driven, through a large capacitor; opened by alter
chold in inhold 1e-18
vhold inhold 0 dc 0 ac 0

* current probe into VO, and VO's own hold for the follower's noise
iprobe 0 vo dc 0 ac 0
choldvo vo 0 1e-18

.control
set wr_singlescale
set wr_vecnames

* amplifier gain and follower, photocurrent into a free input
alter iph acmag = 1
ac dec 40 1e5 2e10
write gain.raw v(vo) v(in) v(out)

* output impedance at VO, input quiet
alter iph acmag = 0
alter iprobe acmag = 1
ac dec 40 1e5 2e10
write output.raw v(vo) v(in)

* feedback network, FB driven with IN held
alter iprobe acmag = 0
alter chold = 1
alter vfb acmag = 1
ac dec 40 1e5 2e10
write feedback.raw v(fb) v(in) i(vhold)

* input admittance, IN driven with FB held, photodiode taken off
alter vfb acmag = 0
alter vhold acmag = 1
alter cpd = 1e-18
ac dec 40 1e5 2e10
write input.raw v(in) i(vhold)

* output noise with IN held at AC ground
alter vhold acmag = 0
noise v(vo) iph dec 20 1e3 2e10
setplot previous
write noise_vo.raw onoise_spectrum

* output noise with IN free, photodiode still off
alter chold = 1e-18
noise v(vo) iph dec 20 1e3 2e10
setplot previous
write noise_free.raw onoise_spectrum

* follower's own noise at OUT, VO held at AC ground
alter chold = 1
alter choldvo = 1
noise v(out) iph dec 20 1e3 2e10
setplot previous
write noise_out.raw onoise_spectrum
.endc
.end
