Design notes
============

Each note records a design that failed in simulation, why, and what replaced it.
The figures are from ``signoff sim signoff/hemlock.toml BENCH --corner CORNER
--samples 0`` on the schematic unless a note says otherwise.

VCAS window
-----------

The first cascode bias set VCAS to IBIAS x R below the replica trip point
(10 uA into 50 kohm of res_high_po). MP1 and MP3 must both keep 50 mV beyond
Vdsat, and at ff_hot (3 mA through MP1, Vdsat 0.40 V) that leaves VCAS a window
of only about 0.40 to 0.55 V. The resistor moves with the res corner, high at
ss and low at ff, while the window moves the other way, so MP3 had 68 mV left
with 20 uA at ss_hot when MP1 had 46 mV at ff_hot.

A pfet replica of the MP1 and MP3 branch at a current set by IBIAS was also
worked through. Its MP1 copy either cannot carry the fixed current at ss_cold
or is pushed into triode at ff_hot, so its drain does not follow the fold
node.

The fix takes VCAS from a divider of two matched 50 kohm resistors on a second
replica inverter, less IBIAS/5 through 25 kohm. A ratio of resistors does not
move with the res corner, and the trip point follows VQ. The least margin is
now 79 mV (MP1 at ff_hot with 20 uA).

Phase margin at ss_cold
-----------------------

With MP3 at 56 um, alpha at 0.25 and CF at 30 fF, the loop had 38.5 deg at
ss_cold with 0.1 pF. The pair's current at ss_cold is one twelfth of tt, so
the fold current is only 22 uA, MP3 works in weak inversion, and the fold pole
falls to 1.4 GHz against a crossover of 550 MHz.

The fix narrows MP3 to 40 um, raises alpha to 0.31 (fold sinks five times the
diode) and CF to about 57 fF. The loop now has 54.6 deg at ss_cold with 0.1 pF,
and the bandwidth at ss_cold is 256 MHz. A wider CF gave 56 deg but cost 30 MHz,
so it was not kept.

Divider leak in power-down
--------------------------

The lower leg of the VCAS divider first returned to VSSA. In power-down VCAS is
pulled to VDDA, which would have put 40 uA through it. It was found while the
power-down paths were listed, before the powerdown bench ran. The leg now
returns to NR, the bias ground that the footer opens.

Output level
------------

The plan expects OUT at about 0.35 V. The input pair's trip point is 0.78 V at
tt because pfet_01v8 is much weaker than nfet_01v8_lvt, and widening MP1 moves
it little, so OUT sits at 0.18 V at tt and 0.11 V at ss_cold. The follower sink
keeps saturation there because its current follows the inverter's. The level
is given in the datasheet as it is.

RF noise
--------

The kit's res_high_po makes thermal noise in ngspice's .noise. At ff_hot and
85 C the input noise at 50 MHz is 2.71 pA/rtHz with RF as drawn and 1.85
pA/rtHz with RF replaced by a noiseless 6.1 kohm resistor, a one-off run outside
the project's benches.

IBIAS switch at ss_cold
-----------------------

A 2 um series switch saturated at ss_cold. The IBIAS pin rose to 1.39 V, the
bench reference's pfet mirror lost compliance and delivered 8.4 uA, and VCAS
moved by 6 mV. The switch is now 8 um. It drops 36 mV, the reference gives
9.85 uA, and it leaks 0.7 nA when off at ff_hot.

Clamp leakage into VCAS
-----------------------

An ordinary pfet_01v8 pull-up on VCAS leaks about 20 nA into the 25 kohm line at
ff_hot while the channel is enabled. That raised VCAS 0.5 mV above its
fast-charge copy, which then pulled it the wrong way during FC. The VREP and
VCAS pull-ups and the fast-charge enable's pull-up are now pfet_01v8_hvt.

Wide fast-charge copies
-----------------------

Copies built as single wide devices with many fingers gave up to 6% more or
less current than the single-finger units that they copy, 2.7 mV of error on
VCAS at ss_cold. Every copy is now built from repeated unit instances.

Power-down leakage of the fold mirror
-------------------------------------

In power-down the fold mirror (MPM in tia_bias) has its gate at VDDA and its
drain clamped to VSSA, so the full supply is across it. It leaks 161 nA of the
176 nA that the channel draws at ff_hot 20 us after power-down, in a one-off
run outside the benches with an ammeter on each block (the powerdown bench reads
0.208 uA after 3 us). The budget is 1 uA and the specification's limit 2 uA. A drain switch would cut the total to about 16 nA, but it
needs a new port on tia_bias and moves VSN by up to 0.9 mV, so it was not
taken in this first cut.

Sink gate filter
----------------

In the first cut the fold-sink diode MN4D sat on the sinks' gate line VSN. Its
own resistance of about 2 kohm left its noise, and the fold mirror's, unfiltered
at 50 MHz, and the sinks copied both five times into VO. MN4D and MPM gave 7.1
and 3.7 nV/rtHz at OUT against 9.2 from RF.

The diode now has its own node, VSND, a port of tia_core, and a 50 kohm
res_high_po (0.35 um by 50 um) inside tia_core joins it to VSN, which carries
the 0.5 pF decoupling in tia_bias. The filter's pole is at about 6 MHz. The
resistor's own noise raises the input noise between 1 and 5 MHz, but at 50 MHz
the input noise at 85 C fell from 2.51 to 2.01 pA/rtHz at tt (``signoff sim
signoff/hemlock.toml noise --corner tt --at temp=85``, schematic, first with
the first cut and then with the filter).

Fast-charge switch on the filtered line
---------------------------------------

Behind the filter resistor, VSN is held only by its 0.5 pF when FC falls, so
the channel charge of the 8 um copy switch stepped it by -5.5 mV at ss_cold,
and OUT was still 0.16% off when READY rose (review run). The switch is now
2 um, with a half-size dummy on VSN driven by the complement of its gate. The
step is -0.2 mV at ss_cold and OUT is 0.011% off at READY (``signoff sim
signoff/hemlock.toml charge --corner ss_cold --schematic``, and the wake bench
at the same corner).

Power-down level
----------------

The first cut left IN, VO and OUT floating in power-down, from -0.25 V at
ss_cold to 1.97 V at ff_hot, and the level depended on how long the channel
had been off. A clamp from VO to VSSA would put MP3's full off-current through
it, because MP1 is fully on with IN low. The clamps pull VO and OUT to VDDA
instead. With VO and IN at VDDA, MP1 and MN5 are off and MP3 has no
drain-source voltage, so no new path is opened. The clamps are
pfet_01v8_hvt, because they see about 1 V while enabled. VO and OUT sit within
10 uV of VDDA in power-down at every corner, and VO and IN come down from VDDA
within 50 ns of enable at ss_cold (review run).

Phase margin at the slow crossing
---------------------------------

With slow transistors and low res and cap at 1.62 V and -20 C, the first cut had
47.9 deg at 0.1 pF. Low res and cap put the feedback zero 1/(2 pi RF CF) higher,
while the pair's current at ss_cold is a twelfth of tt, so the crossover sits
only three times below the fold pole. These were tried in a one-off sweep with
``signoff sim`` on the schematic, at ss_cold and ss_cold_rclow with 0.1 pF and
at ff_hot_rchigh for bandwidth:

- CF from 5.3 to 6 um: 51.5 deg, but 214 MHz at ss_cold, because the
  transimpedance cannot be faster than the feedback zero.
- The fold sinks from 20 to 26 fingers (alpha 0.38): 51.1 deg, but MP1 kept
  only 25 mV beyond Vdsat at ff_hot with 20 uA, because the larger fold
  current raises MP3's source-gate voltage and so the fold node.
- MP3 from 40 to 30 um: 49.7 deg, MP1 at 16 mV at ff_hot.
- An input capacitor of 50 to 150 fF: up to 55.7 deg, and bandwidth with fast
  transistors and high passives fell about 4.5 MHz for each degree gained.

The design takes alpha 0.34 (22 fingers), MP3 at 36 um, an input capacitor of
about 135 fF (8 by 8 um MIM), and a larger VCAS current term (3 IBIAS/10 through
25 kohm) that gives MP1 back some of its headroom at ff_hot. The drawn core
first had 29 fF of wiring on the fold node, which cost 3.2 deg at ss_cold. The
generators' full-height metal1 beside the fold columns was cut back and the
enable track moved away from the fold bar, which brought the wiring to 16 fF.
On the extracted core the margin at 0.1 pF was then 59.1 deg at ss_cold and
51.3 deg at ss_cold_rclow, and the least of 30 mismatch samples 56.4 and
48.6 deg (CI run of ``signoff run signoff/hemlock.toml`` on commit eecfb85).

Phase margin under mismatch at the slow crossing
------------------------------------------------

The least of 30 samples at ss_cold_rclow with 0.1 pF, 48.6 deg, missed the
50 deg of ``phase_margin_mismatch_rclow``, with a spread of about 1 deg rms.
These were tried with ``signoff sim signoff/hemlock.toml loop --corner
ss_cold_rclow --at cpd=0.1p --samples 30`` in scratch copies of the sources,
each with its core drawn again:

- MN4D, MN4 and MN6 at 0.75 um and 1.5 times their widths, for less mismatch
  in the fold mirror: least 48.7 deg, so the sinks do not set the spread.
- MPM and MN4D at twice their widths: least 48.9 deg, at 3.57 mW.
- The input capacitor at 9, 10 and 11 um: least 49.3, 50.1 and 50.9 deg, but
  at 11 um the model's sensitivity at ss_cold_rclow and 85 C is 0.637 uA
  against its bound of 0.64.
- CF at 5.6 and 5.8 um: least 50.1 and 51.5 deg, with 207 and 198 MHz at
  ss_cold and 161 and 154 MHz at ff_hot_rchigh, and the sensitivity falls to
  0.604 and 0.601 uA.

CF is now 5.7 um. The fresh review of the change (fifth table of the design
review) found it sound at the locked corners, and its costs are at the fast
crossing with high passives (note "Bandwidth with fast transistors and high
passives").

Bandwidth with fast transistors and high passives
-------------------------------------------------

At ff, 1.98 V and 85 C with high res and cap the loop is far overdamped, and
the bandwidth is close to 1/(2 pi RF CF_eff), where CF_eff is CF plus Ct/A0, the
input node's capacitance over the amplifier's gain. The folded cascode's gain
at the fast corners is only about 28 dB, because MP1 at 3 mA and 0.15 um has
about 400 ohm of output resistance and MP3's own gain there is about 5. With
CF at 5.3 um the bandwidth was 172.3 MHz on the extracted core against 180.
Since CF is 5.7 um, for the phase margin under mismatch at the slow crossing,
it is 158.8 MHz at 85 C and 173.9 MHz at -20 C. Each attempt below is
recorded by ``make bandwidth-attempts`` on the extracted core, against the
design as committed:

1. A larger VCAS current term (7 IBIAS/10), for more source-drain voltage and
   output resistance in MP1 at the fast corners: 162.0 MHz, and MP3 at fs_hot
   with 20 uA goes into triode (doc/runs/bandwidth_rchigh_attempt1.md).
2. MP3 at 0.2 um and 48 um, for more gain in the cascode: 154.1 MHz, and the
   longer MP3's higher threshold pushes MP1 into triode at ff_hot
   (doc/runs/bandwidth_rchigh_attempt2.md).
3. CF back at 5.3 um: 173.8 MHz, but 48.0 deg at the least of 30 mismatch
   samples at ss_cold_rclow (doc/runs/bandwidth_rchigh_attempt3.md).
4. CF at 5.3 um with the input capacitor at 11 um, as the fifth review
   proposed: 162.5 MHz, 50.3 deg under mismatch, and a sensitivity of
   0.637 uA at ss_cold_rclow and 85 C against its bound of 0.64
   (doc/runs/bandwidth_rchigh_attempt4.md).

The first cut listed the row as out of reach, on the reasoning that more gain
at the fast corners would need longer input devices or a gain-boosted cascode.
That reasoning named the wrong mechanism: the slow crossing's margin was bought
with CF, and CF, not the gain, held the fast crossing's bandwidth (note
"Second cut: the slow crossing's margin without CF"). The attempts were made on
the first cut by scripts that stood in commit cc4a964.

MP3's fingers and metal2
------------------------

With 9 fingers of 4.4 um, MP3's VO bar sat 0.10 um below MN5's supply bar,
where both run over the clamps, and the CI run of commit 7913fb6 failed
Magic's met2.2 and KLayout's m2.2 in signoff/tia_core.toml. Eleven fingers of
3.6 um, the same width, were clean but not the same device: the narrower
fingers cost MP1 3.2 mV at ff_hot and MP3 4.6 mV at fs_hot_rchigh
(scripts/headroom_attempts.sh run once on that variant, whose records were
not kept). The layout script now keeps the VO bar
0.66 um under MN5's bar, and MP3 stays at 9 fingers of 4.4 um.

Attempts drawn without a match
------------------------------

In this cut, a variant with CF at 5.3 um and a 2 um input capacitor gave an
amplifier gain of 0.01 in the model's block runs. ``signoff extract`` of that
variant found the input capacitor's top plate unconnected, because the layout
script does not reach so small a capacitor. The previous cut's third bandwidth
attempt used the same 2 um capacitor with the same script, so it was very
likely simulated without it. Nothing checked a variant's drawing against its
netlist. scripts/attempts_lib.sh now runs ``signoff extract
signoff/tia_core.toml tia_core`` on every variant and stops when it does not
match, and that attempt was replaced by CF at 5.3 um alone.

Fold mirror matching
--------------------

With the re-centred loop and the first cut's replica, the fold pole at ss_cold
spread from 1.6 to 2.7 GHz under mismatch (30 samples, sigma 0.22 GHz), mostly
from the small replica inverter and the single-finger fold mirror. The replica is now a quarter of MN1 and MP1 instead of an eighth,
the fold mirror doubles with it, and MN4D doubles so that alpha is unchanged.
The phase margin's sigma at ss_cold with 0.1 pF fell from 1.7 to 1.2 deg
(``signoff sim signoff/hemlock.toml loop --corner ss_cold --samples 30``,
schematic, before and after). It costs 0.32 mW at tt.

Second replica at one sixteenth
-------------------------------

To pay for the larger replica, the second replica (which only sets VCAS) was cut
to a sixteenth. VCAS then spread with a sigma of 4.3 mV, MP1 at ff_hot with
20 uA reached 45.1 mV in 30 samples, and the VCAS copy's footer no longer
carried the bias footer's current density, so VCAS was 23.6 mV low when FC fell
at ff_hot (review run). The second replica is back at an eighth. The bias
footer is now 36 um, because it carries the larger replica too, and NR and the
copy's nrc differ by 0.1 to 3.1 mV when FC falls (charge bench,
``footer_offset_mv``). Active power at tt is 3.34 mW.

Headroom under mismatch at ff_hot
---------------------------------

MP1 kept 56.8 mV beyond Vdsat at ff_hot with 20 uA, but the least of 30
samples was 48.6 mV (``mp1_headroom_20u_mismatch`` in
``signoff/hemlock_schematic.toml``), while MP3 had 53.8 mV at fs_hot. VCAS
follows half the trip point, and the window at these two corners moves with
VDDA and with MP3's threshold, which the divider does not track. Three
attempts were recorded by ``scripts/attempts.sh headroom`` in commit 161ca09
(doc/runs/mp1_headroom_attempt1.md to 3 there), each against CF at 5.7 um and
MP3 at 36 um:

1. The VCAS current term at 4 IBIAS/10: 63.4 mV under mismatch, but MP3 at
   fs_hot falls to 32.0 mV.
2. MP3 at 44 um: 85.3 mV, with MP3 at fs_hot at 43.4 mV.
3. MP1 at 90 um: 55.9 mV, with MP3 at fs_hot at 37.3 mV and 3.45 mW at tt.

A smaller step, MP3 at 37.8 um, gave MP1 58.7 mV under mismatch and MP3
52.2 mV nominal at fs_hot, but the sixth review found MP3 at 38.6 mV under
mismatch there, where no row looked. MP3 is now 39.6 um (9 fingers of 4.4 um)
and the VCAS term IBIAS/5, which raises VCAS by about 25 mV at tt. MP1 keeps
52.8 mV under mismatch at ff_hot, and MP3 61.8 mV at fs_hot (``signoff sim
signoff/hemlock_schematic.toml headroom --samples 30`` at each corner, in a
scratch copy before the change was taken).

With high res and cap at the same fs corner, VCAS is 9 mV lower and 20 uA
through the larger RF raises VO further, so MP3 keeps 52.4 mV nominal but
40.1 mV at the least of 30 samples (``mp3_headroom_20u_mismatch``). Three
attempts are recorded by ``make headroom-attempts``:

1. The second replica at a quarter of the pair: 43.4 mV, with MP1 at 49.1 mV
   under mismatch (doc/runs/mp3_headroom_attempt1.md).
2. The VCAS term at IBIAS/10: 67.4 mV, with MP1 at 36.9 mV
   (doc/runs/mp3_headroom_attempt2.md).
3. MP3 back at 37.8 um: 41.5 mV, with MP1 at 43.6 mV
   (doc/runs/mp3_headroom_attempt3.md).

Both devices under mismatch need about 4 mV more window than the fold has at
1.98 V and 85 C. The VCAS term is IBIAS through res_high_po, so it moves with
the res corner where the window needs the opposite. The first cut listed the
row as out of reach. The window at fs_hot_rchigh had 141 mV beyond both
Vdsats, so that was not true of the window, only of that VCAS generator (note
"Second cut: VCAS"). The attempts were made on the first cut by scripts that
stood in commit cc4a964.

Extracted core at ss_cold
-------------------------

``make netlists`` ran the loop, ac and noise benches at ss_cold on the
schematic core without wire loads and on the extracted core. Its record is
now doc/runs/netlists_extracted.md, with all three blocks extracted and the
neighbour bench at ss_cold and ss_cold_rclow. In the first cut, extraction added 16.3 fF of
wiring on the fold node and cost 2.1 deg at ss_cold with 0.1 pF. On the second
cut's drawn core it adds 17.3 fF on the fold node, 24.9 fF on IN, 24.3 fF on VO
and 26.7 fF on OUT. The fold pole falls from 2.24 to 1.77 GHz, but the
crossover with 0.1 pF falls too, from 414 to 344 MHz, so the phase margin
falls only from 62.9 to 61.0 deg. The bandwidth falls from 228 to 217 MHz, the
transimpedance by 0.02 dB, and the input noise at 85 C rises from 2.117 to
2.127 pA/rtHz.

Wire loads of the schematic sign-off
------------------------------------

The schematic sign-off first loaded each of IN, fold, VO and OUT with its whole
extracted wiring to ground. It gave 49.5 deg at ss_cold_rclow with 0.1 pF,
against 51.3 deg on the extracted core (``signoff run
signoff/hemlock_schematic.toml`` in a CI run of a clean clone). To ground, VO's
coupling to OUT counts fully, although the follower carries OUT with VO, and IN's
coupling to FB does not add to CF as it should. circuits/tia_core_wire_loads.spice
now keeps the couplings between signal nets apart, and the schematic gives
51.0 deg there.

Model of the output node
------------------------

The first model gave VO's output impedance and the follower one pole each. Its
bandwidth was 6.8% above the transistors at tt (298.8 against 279.7 MHz,
``signoff sim signoff/hemlock.toml model --corner tt``, core extracted). The
sinks' gate line VSN is held only by its 0.5 pF behind the 50 kohm filter, so
the sinks' gate-drain capacitance lets it follow VO above a few MHz, and VO's
resistance falls from 7.0 kohm at 100 kHz to 3.4 kohm above 10 MHz. With VSN
held at AC ground in a scratch run of the block deck, it stays at 7.0 kohm to
10 MHz. The transistors' 1 MHz reference level carries that lag, and a model
without it put the -3 dB point too high. The output impedance and the follower
now have a lag term (hemlock.response.lag_pole), and the error at tt is 1.4%.

Follower at the slow corners
----------------------------

With the lag term, the follower fit at ss_cold settled on a lag at 502 MHz and
a pole at 2.9 THz, and after the lag was bounded two decades under the top of
the band the model missed the transistors by 21.9% at ss_cold and 17.6% at
ss_cold_rclow. There MN5 is weak, and its gate-source capacitance carries VO
to OUT above the output pole, so the gain levels off at 0.14 at 10 GHz instead
of falling. The follower now has that zero, and the bandwidth error is at most
3.4% (ss_cold_rclow) over the six corners.

Follower noise by difference
----------------------------

The first model took the follower's own noise as the noise at OUT less the
follower's gain times the noise at VO. The two are within 1% of each other at
50 MHz, so a small error in the gain gave 6.9 nV/rtHz at OUT, and the model's
input noise was 2.28 pA/rtHz against 1.92 from the transistors at tt. A fourth
.noise run now holds VO at AC ground and reads the follower's noise at OUT
directly, and the model gives 1.89 pA/rtHz.

Noise beyond the channel's band
-------------------------------

The first sensitivity integrated the noise at OUT up to 20 GHz and gave 1.63 uA
at tt, with 558 uV rms at OUT. Above the closed-loop bandwidth the input noise
rises as fast as the transimpedance falls, so OUT's noise stays near 12 nV/rtHz
up to the amplifier's own bandwidth, 340 uV rms of it between 300 MHz and
1 GHz. A decision circuit never sees that band. The record and the noise now
both pass through a reference receiver, a fourth-order Bessel-Thomson low pass
at 0.75 times the bit rate, which gives 152 uV rms and 0.443 uA at tt.

Sampling instant of the sensitivity
-----------------------------------

The sensitivity first sampled each bit within its own bit period. At ss_cold
the channel and the receiver delay the data by more than a bit, so a sample
belonged to the bit before, and the worst margin was 0.21 of the amplitude
where the record itself settles within 1% in one bit. ss_cold then needed
1.25 uA. The instant is now searched over three bits from each bit's start,
and ss_cold needs 0.553 uA.

Second cut: the slow crossing's margin without CF
-------------------------------------------------

The fourth review read the fast crossing's bandwidth (158.8 MHz at ff_hot_rchigh)
as a lack of open-loop gain, because at 28 dB the term Ct/A0 adds about 30 fF
to CF. Each way of raising the gain was compared at equal phase margin at
ss_cold_rclow with 0.1 pF, with CF bisected for 53 deg and the bandwidth
with 0.5 pF read at ff_hot_rchigh. The runs were ``signoff sim`` on the
schematic with the estimated wire loads, in scratch copies of the first cut
with the sinks' gate line VSN held by an ideal 1 nF capacitor (the overload
fix below makes that line stiff as well).

.. list-table::
   :header-rows: 1

   * - Variant
     - Gain at ff_hot_rchigh
     - CF for 53 deg
     - Bandwidth at ff_hot_rchigh
     - at ss_cold
   * - First cut, VSN held
     - 28.0 dB
     - 6.25 um
     - 164 MHz
     - 204 MHz
   * - Input pair at 0.18 um, widths refitted for VQ = 0.775 V at tt
     - 33.8 dB
     - above 8 um (50.4 deg at 8 um)
     - 122 MHz
     - 147 MHz
   * - MP3 at 0.2 um and 52.8 um
     - 30.7 dB
     - 7.44 um
     - 132 MHz
     - 165 MHz
   * - Input capacitor removed
     - 28.0 dB
     - 6.19 um
     - 154 MHz
     - 198 MHz
   * - 10 kohm and 0.25 pF from VO to VSSA
     - 28.0 dB
     - 4.19 um
     - 248 MHz
     - 218 MHz

A longer MP1 has a higher threshold, so it must be about twice as wide to
hold VQ, and its drain took the fold pole at ss_cold_rclow from 1.72 GHz to
0.71 to 1.2 GHz. A longer MP3 loads the fold node with its gate. Either way the
margin then needs more CF than the gain returns. Cascoded sinks, gated from
VREP, added 0.7 dB: the output resistance is set on the fold side, where the
pair has 280 ohm at ff_hot, and MN4 kept only 5 to 25 mV beyond Vdsat. A
one-transistor PMOS booster for MP3 would put the fold node at VDDA less its
own source-gate voltage, which must land in a 41 mV window at fs_hot_rchigh.

The margin at the slow crossing is set by the output pole. At ss_cold VO sees
about 50 kohm, so its pole sits near 18 MHz and puts nearly 90 deg of lag at
the 400 MHz crossover, and CF had to put the feedback zero under the crossover
to win the margin back. The first cut's sink gate filter had loaded VO above a
few MHz through the sinks' gate-drain capacitance, which was worth 2.6 deg.
The second cut loads VO on purpose: RD (about 12 kohm of res_high_po) in series
with CD (a 0.26 pF MIM) from VO to VSSA. Above about 50 MHz it takes VO's
resistance at ss_cold from 50 to about 10 kohm, while at the fast corners VO
is at about 1.5 kohm already and loses 10%. No DC current flows. CF is now
4.8 um (about 50 fF).

A longer input NMOS does gain at iso-margin. MN1 at 0.2 um (8 fingers of
2.625 um, MP1 at 5.15 um fingers to hold VQ) halves its output conductance and
gives 1.6 to 2.2 dB at the fast corners, and 30 MHz at ss_cold. At 0.25 um
and longer, VQ at ss_cold falls further and the transimpedance at
ss_cold_rclow with it (71.69 dBohm at 0.25 um). At 0.2 um VQ at ss_cold falls
13 mV, which MN5 at 72 um gives back to OUT (note "Follower sink").

Follower sink
-------------

MN6 shared VSN with the sink diode, so its Vdsat was the diode's (0.16 V at
tt, 0.28 V at ff_hot) while OUT sat at 0.10 to 0.30 V, which left 6 to
23 mV beyond Vdsat. MN6 now has its own gate line VSF, from a diode MN6D in
the core fed by MPF, a quarter of the replica PMOS, at about a third of the
sink diode's current density. Both are at 0.25 um, in 2 um fingers.

With MN1 at 0.2 um, OUT at ss_cold fell to 0.093 V and MN6 kept 47 mV. In weak
inversion its Vdsat does not fall below about 45 mV, so a lower density does
not help there. MN5 at 64 um (was 40) lowers its gate-source voltage and put
OUT at 0.11 V at ss_cold, and MN6 kept 64 mV, but the least of 30 mismatch
samples there was 50.2 mV. MN5 is now 72 um: MN6 keeps 66.5 mV, 53.8 mV under
mismatch, and the phase margin at ss_cold_rclow with 0.1 pF falls by about
0.8 deg (CI run of commit d9ddb2f).

Overload recovery
-----------------

After 200 uA for 200 ns, OUT took 121 to 170 ns to return within 1% of a
10 uA swing. OUT's and VO's swing of about 0.75 V kicked VSN through the
gate-drain capacitance of MN4 and MN6, and the 50 kohm filter held the kick.
With VSN held by an ideal 1 nF capacitor in a scratch copy, OUT was back in
8 to 20 ns.

MN6 on its own line VSF took most of the kick off VSN. Behind a 10 kohm
filter, VSF then held OUT's own kick: 37 to 59 ns. VSF now has 2 pF straight on
its diode, no series resistor, and VSN is behind 10 kohm with 1 pF (pole near
13 MHz). OUT is back within 21 to 35 ns at the five corners and six crossings
(``signoff sim`` of the overload bench on the schematic). The input noise at
85 C rises from 2.39 to 2.60 pA/rtHz at ss_cold_rclow, mostly from the follower
sink's line, which its 2 pF and the diode's own resistance filter only above
about 14 MHz at ss_cold and 80 MHz at tt (0.5 to 5.7 kohm over the corners,
from the operating point of MN6D on the schematic).

Follower sink line at wake-up
-----------------------------

VSF first had no fast-charge copy. MPF charges its 2 pF with a few uA at
ss_cold, so OUT was still at 1.56 V when FC fell (wake bench at ss_cold,
schematic). VSF now has a copy of eight units of MPF and of MN6D, switched on
while FC is high, in the manner of the VSN copy, and OUT is within 0.04% of
its settled level when FC falls at ss_cold.

Model of the output node with its damping
-----------------------------------------

With the damping network, VO's impedance falls twice before its pole: once
where the sink gate line stops following VO, and again above the damping
network's corner. The model's lag-and-pole fit no longer converged at ff_hot
and ss_cold_rclow. The output impedance is now fitted with two lags and a
pole (hemlock.response.fit_lag_pole with a second lag, from several starts),
and the model's bandwidth agrees with the transistors within 3.6% at the
five corners and ss_cold_rclow on the schematic.

Second cut: VCAS
----------------

With the longer input NMOS, the fold window at 1.98 V and 85 C was held by two
corners at once. With high res and cap and 20 uA, MP1 kept 89 mV beyond Vdsat
at ff and MP3 kept 31 mV at fs. Both corners have the same res corner, so a
VCAS term that rises with the resistors cannot separate them. The fold current
does: it is about a quarter larger at ff than at fs, which raises MP3's
source-gate voltage and the fold node for the same VCAS. The old term, IBIAS/5
sunk through 25 kohm, followed part of this only because its 1 um sink gave
1.0 of IBIAS/5 at ff and 0.84 at fs against the 5 um diode.

VCAS now sums three terms at the divider's 25 kohm node:

- 0.46 of the second replica's level.
- IBIAS/5 sourced by a pfet mirror, which rises with the res corner. The IBIAS
  diode is five units and one unit feeds the mirror, so the ratio holds at
  every corner.
- A 1 by 8.6 um nfet_01v8 sink gated from VSND, 0.8 uA at tt and 1.6 uA at
  ff_hot. It follows the fold current and cancels the sourced term at ff,
  where MP1 is tight, but not at fs, where MP3 is.

The pfet mirror is placed in pd_switches, because its gate line needs a
power-down pull-up and tia_bias has no enable. The fast-charge copy repeats
each unit four times and has its own mirror gate line. VCAS is within 0.8 mV
of its final level when FC falls at the corners (5.7 mV in the worst of 30
mismatch samples at sf_cold, review run), and within 0.1 uV at READY.

.. list-table::
   :header-rows: 1

   * - 20 uA, schematic
     - MP1 (mV)
     - MP3 (mV)
   * - ff_hot
     - 73.0
     - 132.5
   * - ff_hot_rchigh
     - 63.0
     - 103.8
   * - fs_hot_rchigh
     - 77.8
     - 61.1
   * - least of 30 samples
     - 50.8 at ff_hot_rchigh, 61.5 at ff_hot
     - 53.6 at fs_hot_rchigh

The figures are from ``signoff sim signoff/hemlock_schematic.toml headroom
--samples 30``. These were tried on the same core, each with the divider
re-centred:

- The divider alone: 56.2 and 55.1 mV under mismatch at the two rows, but
  IBIAS then sets nothing, where the specification has the reference set the
  cascode gates.
- IBIAS/5 sourced, with the old 1 um copy: VCAS came out 3 mV lower at
  fs_hot_rchigh than at ff_hot_rchigh, the wrong way.
- Larger current terms: up to 14 mV more nominal margin, but VCAS spread by
  5.4 mV.

Headroom at mid supplies and with reference error
-------------------------------------------------

The rows hold MP1 and MP3 at the corners' supplies, 1.62 and 1.98 V. A fresh
review of the VCAS generator swept the supply at ff, 85 C with high res and
cap: the least of 30 samples of MP1 with 20 uA is 45.6 mV at 1.62 V, 43.8 mV
at 1.71 V and 44.2 mV at 1.80 V, against 50.8 mV at 1.98 V. The fold-tracking
sink's current falls with VDDA (1.57 to 0.86 uA from 1.98 to 1.62 V), so the
net sourced current, and VCAS with it, rises just as MP1's room shrinks. VCAS
also moves 5.9 mV per uA of IBIAS, so the least MP1 sample at ff_hot_rchigh is
48.6 mV with IBIAS 5% high, and the least MP3 sample at fs_hot_rchigh 51.3 mV
with IBIAS 5% low (``signoff sim signoff/hemlock_schematic.toml headroom
--corner ff_hot_rchigh,fs_hot_rchigh --at iref=9.5u,10.5u --samples 30``).

Three other generators were run with the supply swept, each re-centred in a
scratch copy (``signoff sim`` of the headroom bench with 30 samples at ff,
85 C, high res and cap at 1.62, 1.71, 1.80 and 1.98 V, and at fs at 1.71 and
1.98 V):

- the divider alone, 0.482 of vr2: least MP1 50.7 mV, least MP3 52.3 mV, and
  no dependence on IBIAS, but IBIAS then sets nothing;
- IBIAS/10 sourced, no sink, 0.452 of vr2: least MP1 48.4 mV, least MP3
  52.3 mV;
- IBIAS/5 sourced, no sink, 0.44 of vr2: least MP1 36.6 mV, least MP3
  65.4 mV, so 2.0 mV of window beyond both budgets together.

Under mismatch over the whole supply range, the fold window leaves only 0.7
to 3.6 mV beyond the two 50 mV budgets together for these generators, and a term that
carries IBIAS spends it on the reference's spread. The design keeps the
generator above, whose rows hold at the corners. The budget is missed between
1.62 and 1.98 V at ff with high res and cap, and with IBIAS off by more than
about 2%; the datasheet states both.

Third cut: OUTR's level
-----------------------

The reference follower was first a quarter of MN5 and MN6 (MN5R 18 um, MN6R
12 um). OUT - OUTR was -33.5 to -93.8 mV over 17 corners and crossings, and 3
of 60 mismatch samples at ff_hot and ff_hot_rchigh passed -100 mV (least
-103.8 mV, review run). Its 1 MHz rejection was 16.6 nA/mV at ff_cold. OUTR sat
high because VQ lies below the trip point by the fold share and the pair's
drain voltages.

MN5R is now 9 um, one eighth of MN5 at twice its current density, so OUTR sits
about 35 mV lower. OUT - OUTR is -5.7 (ss_hot) to -58.9 mV (ff_cold), and
-64.2 to -42.4 mV over 30 mismatch samples at ff_hot (``signoff sim
signoff/hemlock.toml ac --corner ff_hot --samples 30``). The 1 MHz rejection
is at most 11.5 nA/mV (ff_cold). The smaller MN5R costs noise: OUT - OUTR has
3.25 pA/rtHz at 50 MHz, 85 C and ss_cold_rclow, against 3.17 before.

Noise bench with a second analysis
----------------------------------

The noise bench's second analysis, on OUT - OUTR, first selected its plot by
name (``setplot noise3``). ngspice had numbered the plots otherwise, so every
noise run ended in an error and was void, the locked noise rows included. A
one-point noise analysis leaves its own spectrum as the current plot, so the
line was removed.

Fast-charge copies left as diodes
---------------------------------

To let the copies' current ramp off after FC falls, their NMOS units were
first left permanently diode-connected. In power-down the 16 PMOS copy units,
at zero gate drive, then leaked about 81 nA each into the diodes: 1.87 uA at
ff_hot (review run). The diode switches are back, closed by the clamp enable
ENC and opened by enb only once the footers' ramp has ended, so the copies
stay diodes while their current ramps off. The power-down current is 0.54 uA
at ff_hot.

Third cut: the quiet wake
-------------------------

The neighbour bench (two channels on 0.5 ohm and 1 nH per rail) was run at
ff_hot on each version below; the figures are B's excursion on OUT - OUTR,
referred to its input, raw unless marked "band" (through the reference
receiver). These were one-off runs outside CI, the first ones with the
trapezoidal rule.

1. An RC from EN_A on the core and bias footers only (80 um of res_high_po),
   with a fast RC on the VCAS copy's footer. A's current rose from 0 to
   9.3 mA in about 15 ns and the copies' current stepped when FC fell: 2.0 uA
   at the wake and 4.7 uA at FC's fall. The VCAS copy switched 1.3 mA within
   3 ns on its own RC, and the long pull-up on gsn kicked gsn down by 80 mV as
   it turned on, adding 0.8 mA for a moment.
2. The copy footer's gate now follows ENR through a gate pass, gsn's pull-up
   is an IBIAS/5 copy behind a small switch, and a resistor four times longer
   slowed ENR. The excursion at FC's fall dropped to 1.55 uA, the wake's
   stayed at 2.2 uA. The wake's excursion came from a spike at EN_A's edge,
   from gates charged within 0.1 ns, and from VO collapsing to 0.5 V and
   recovering as the sinks came on.
3. RCs on EN_A and FC, long devices in the fast-charge logic, and Gear
   integration. The trapezoidal rule had rung the bond wires from step to
   step (±5 mV on VSSA); with Gear the rails move about 0.5 mV at EN_A's
   edge, yet B's OUT - OUTR still shows a 9 mV spike of less than 1 ns. Raw
   excursions were 1.4 and 1.1 uA, band 0.27 and 0.27 uA.
4. The VO and OUT clamps had shared the footer's gate in tia_core, so on a
   ramp they would let go only once ENR passed VDDA less an hvt threshold.
   They now have their own pin, ENC, and the core's enable track is cut in
   two (the signal nets' wiring is unchanged: fold 17.3, IN 24.9, VO 24.3,
   OUT 26.7 and FB 6.9 fF, so the wire loads stand). VO still collapsed, so
   that collapse comes from the sinks' gate lines rising within a few ns as
   the bias footer turns on, not from the clamps.
5. A single slow RC (320 um) left the slow corners too late: at ss_cold VO
   was still near VDDA when FC fell (OUT 1330% off) and OUT was 1.24% off at
   READY. A smaller gate pass for gsn (0.42 um) had made it worse, because at
   ss_cold VREP is at 0.75 V and the pass barely conducts.

The ramp as built has three parts. A follower lifts ENR within a few ns to the
gate voltage of a diode at low density, which tracks the footers' threshold. A
slow RC (first 800, then 640 um of res_high_po) then raises it at a few mV per
ns, and a finisher takes it to VDDA once it passes about 1.1 V, where the
footers carry their full current. FC now lasts 20 CLK cycles and READY follows
7 cycles later, so READY is still 30 cycles after EN, because the slow corners
need about 150 ns to wake on the ramp. With the 800 um resistor the band
excursion at ff_hot was 0.23 uA, at FC's fall.

A fresh review of this ramp (thirteenth table of the design review) found
three more faults. With 800 um the ramp had not reached the finisher when FC
fell at fs, 85 C and high res and cap, and OUT was 6.6% off there. A power-down
during FC opened IBIAS at once, so the copies' IBIAS/5 ramps stopped halfway
and the clamps later cut 2 mA within a few ns (0.44 uA band at ff_cold). And
gsn, the copies' gate line, floated before FC joined it to VREP, which stepped
VREP by 54 mV at EN_A's edge. IBIAS now opens with the clamps, gsn is held at
VDDA in power-down and sits behind about 90 kohm, so that the copies follow
VREP's fall over about 25 ns, and the RC is 640 um. In one-off runs of the
neighbour bench at ff_cold a 40 kohm resistor gave 0.26 uA and 90 kohm gave
0.22 uA through the receiver, and OUT at FC's fall at fs_hot_rchigh was 1.8%
off (``signoff sim signoff/hemlock_schematic.toml wake --corner
fs_hot_rchigh``).

About 2 pF of MOS decoupling behind 40 ohm between VDDA and VSSA moved the raw
excursion from 1.94 to 1.90 uA and the band one not at all, because B's spike
is not the rails' ring. The channel keeps about 1 pF behind 50 ohm, which
damps the bond wires' ring with what a tile holds, and saves area for the
blocks' layout.

Sequencer leakage at transistor level
-------------------------------------

The powerdown bench now runs the sequencer on the kit's standard cells
(31 cells at first, 33 with FC at 20 cycles). Run as first written, with the
trapezoidal rule, it read 2.22 uA at ff_hot and failed the power-down row,
because the VCCD current flipped sign at each time step (+0.354 and
-0.345 uA) and the bench averages the magnitude. Gear integration gives the
real figure: the sequencer draws about 4.5 nA from VCCD at ff_hot, not the
0.25 uA that the Liberty figures suggest. One dfrtp_1 at ff, 100 C and 1.95 V
draws 0.64 nA in ngspice against about 18 nA in its Liberty view, and the
kit's cell netlists carry no junction areas, so their junction leakage is
missing.

Third cut: area plan
--------------------

As netlisted for the third cut, tia_bias held 2,047 um2 of MIM and
pd_switches four full copies of the VCAS divider. The plan below gives each
bias line the capacitance that its job needs, as lvt MOS capacitors to the
rail of its devices' sources, with the MIM that remains drawn over devices.

========  =============  ==========================================================
Line      Capacitance    Set by
========  =============  ==========================================================
VCAS      0.45 pF, MOS   Divider noise at 50 MHz, settling in 11 ns at tt
VREP      0.4 pF, MOS    The copies' gate line switched onto it at FC, mirror PSRR
VSN       0.9 pF, MOS    MN4D's noise behind the core's 10 kohm, VO's kick,
                         loop phase at the slow crossing
VSF       2 pF, MOS      OUT's kick on overload, noise on OUT (1 pF in all costs
          and MIM        0.12 pA/rtHz at ss_cold_rclow and 85 C), the neighbour
VDDA      1 pF MIM       Damping of the bond wires' ring, behind 50 ohm
========  =============  ==========================================================

Ordinary pfets were tried first on VREP and VCAS. At 0.83 V below VDDA, the
least that VREP sits at, a pfet_01v8 holds a third of its capacitance at
ss_cold (2.1 fF/um2), because its threshold is near 0.8 V there. The lvt pfet
holds 70% at the same voltage and 83% at 0.91 V, where VREP sits at ss_cold.
The lvt nfet on VSN and VSF holds 92% at 0.70 V at every corner
(doc/runs/datasheet_mos_cap.md).

The VCAS copy is two units of the second replica and one divider of half the
resistance, 12 kohm beside the divider's 25 kohm, instead of four full
dividers. A res_high_po segment carries about 0.53 kohm at its ends, which
does not scale with its length, so the divider's legs are drawn in segments
of 15.14 and 15.29 um and the copy's in 7.01 and 7.085 um (fourteenth table
of the design review).
The VSN and VSF copies are four units each instead of eight. At ss_cold the
fold and follower mirrors give 15 and 7 uA, so VSF would take about 190 ns to
charge alone and takes about 40 ns with four units. VSN's capacitance moves the loop's phase margin at ss_cold_rclow with
0.1 pF: 54.52 deg with 0.8 pF of MIM, 54.27 with 1.04 pF and 54.03 with
1.35 pF, because VO's swing reaches the sinks' gates through their Cgd less
on a larger capacitor, and the loop loses that local feedback. The lvt
capacitor of 160 um2 (1.15 pF) had cost 0.2 deg, so VSN now has 128 um2, about
0.92 pF, for 54.26 deg and 2.58 pA/rtHz at 85 C (one-off runs with the other
blocks schematic).

With four units OUT was
1.78% off when FC fell at ss_cold and 0.075% off at READY, against 1.69 and
0.21% at ss_hot with eight (``signoff sim signoff/hemlock.toml wake --corner
ss_cold,ss_hot --samples 0``). The copies' current at FC halves, and the
neighbour bench at ff_hot read 0.131 uA through the reference receiver and
1.12 uA raw, against 0.166 and 1.65 uA with eight units.

The footer ramp's resistor was 640 um of 0.35 um res_high_po, which the
generator draws at a pitch of 0.83 um, about 530 um2. It is now 320 um, with
its MOS capacitor grown from 4 by 4 um to hold the ramp's shape. With 7.5 by
7.5 um the ramp ended late at the slow corners and OUT was 0.45% off at READY
at ss_hot (0.21% before). An lvt capacitor of 6 by 6 um gave 0.17% there,
but the neighbour's largest current change within 1 ns grew to 0.50 mA at
ff_cold. 6.5 by 6.5 um gave 0.25% at READY at ss_hot, and 0.146 uA through
the reference receiver and 0.42 mA within 1 ns at ff_cold, with tia_core and
tia_bias extracted. Once pd_switches was drawn, its 35 fF of wiring on ENR
took the error at READY at ss_hot to 0.43%, and the capacitor is now 6 by
6 um: 0.33% at READY at ss_hot, and 0.127 uA and 0.27 mA at ff_hot, all three
blocks extracted (``signoff sim signoff/hemlock.toml wake --corner ss_hot``
and ``neighbour --corner ff_hot``).

The estimate below was made before drawing. It summed the bounding boxes of
each block's devices, each generated alone by the kit's generators, and took
wiring and spacing as a third on top, with a MIM drawn over devices adding
nothing. A poly resistor's box is its poly alone, while the implant around it
keeps the next segment 0.48 um away, so the estimate counted the 0.35 um
resistors at less than half their drawn area. ``make area-estimate`` now
counts each resistor at its pitch (doc/runs/area_estimate.md, for the netlists
as they stand). The drawn areas are signoff's (BLOCK.area_um2).

===========  ========================  ================  =========
Block        Estimate before drawing   Estimate at pitch  Drawn
===========  ========================  ================  =========
tia_core     2,031 (drawn)             2,031 (drawn)      2,031
tia_bias     1,180                     1,310              1,398
pd_switches  1,300                     2,020              2,501
Channel      4,510                     5,360              5,930
===========  ========================  ================  =========

The "estimate at pitch" column takes the devices and resistors of
doc/runs/area_estimate.md with a third for wiring. The drawn channel is 5,930
um2 against the goal of 4,000 um2 for the macro, before the macro's own
straps. Three things set it:

* The core holds 377 um2 of devices and resistors and 269 um2 of MIM in
  2,031 um2, because its MIMs sit beside its devices and its rows were spaced
  for the fold node's wiring. Redrawn with its MIMs over its devices and
  a third for wiring, it would take about 700 um2.
* pd_switches holds 760 um of 0.35 um resistor for the quiet wake (the
  footer ramp, its pedestal, the copies' gate filter and the slow enables),
  972 um2 of its 2,501 um2 with the wiring over it, in 72 segments. A ramp made by a small
  current into a MOS capacitor, and long-channel devices for the pedestal and
  the filters, would hold the same timing in a tenth of the area, with their
  spread over the corners to be checked against the wake and neighbour rows.
* The wiring channels of pd_switches take about a sixth of its height.

With the core redrawn and the resistors replaced, the channel would be about
700 + 1,400 + 1,500 = 3,600 um2. Neither change is made in this cut.

Drawing tia_bias
----------------

Each failure below was met while drawing layout/tia_bias.tcl and cleared
before the block's sign-off (``signoff run signoff/tia_bias.toml``) passed.

* The MIMs were first placed 0.6 um apart. The kit keeps a MIM's top plate
  1.34 um from any metal3 it does not sit on (capm.11), so the neighbouring
  bottom plate failed. The MIMs now abut, their VSSA bottom plates merge, and
  each top plate's via landing keeps 1.4 um below the plate, which cost the
  block 0.8 um of height.
* Whole MIMs of 21 and 22.4 um (21.4 and 22.8 um with their plates) did not
  fit the block's height with that margin. Each is drawn as two halves of
  equal area, 11.6 by 19 um for VSF and 13.2 by 19 um for the decoupling, and
  the netlist lists the halves.
* The gate-contact poly of the IBIAS diode row came 0.115 um from that of the
  replica row below it, against 0.21 um (poly.2). The rows moved 0.15 um
  apart.
* A via on the second replica's drain sat 0.12 um from the VSND strap
  (met2.2), and its pad left a 0.13 um notch in metal1 (met1.2). The via now
  lands on the device's gate bar, the same net in a diode.
* The res_generic_po generator refuses a length of 1 um and silently draws
  1.65 um, about 80 instead of 48 ohm, which LVS does not catch. The script
  passes ``lmin 1`` to the generator, and Magic extracts w=1 l=1.
* Port labels placed on vias or tap contacts were moved by Magic onto the via
  layers, which are not metal. They now sit on plain metal1.
* The follower mirror has one finger, so in the common-centroid PMOS row it
  cannot share a drain with itself. It takes the east end of the row, one
  finger and a half east of the centre, and the east dummy has gate, source
  and drain on VSF. A centred single finger would need a diffusion break or
  a second finger.
* The MOS capacitors on VREP and VCAS were first drawn as pfet_01v8, before
  the lvt choice (design note "Third cut: area plan"). The lvt devices share
  the PMOS row's n-well and pass both DRC decks.

Drawing pd_switches
-------------------

The first drawing of pd_switches took 3,887 um2 for a netlist with eight
units in each of the VSN and VSF copies. Its resistors sat in a band of their
own, its wiring channels took about a third of its height, and about 10 um at
the east end of its rows was empty. The second drawing, for the netlist as it
stands, runs the resistors across the block's full width with a channel of
metal1 tracks over their bodies, and takes 2,501 um2. Each failure below was
met while drawing and cleared before ``signoff run
signoff/pd_switches.toml`` passed.

* An odd integer length (1) made the finger pitch of draw.tcl's ``pitch``
  an integer division, and columns came out misplaced, with metal1 spacing
  errors. ``pitch`` now divides by 2.0, which leaves the three blocks' GDS
  unchanged.
* With gate contacts on one side only, the generator puts the diffusion
  0.155 um (nfet) or 0.095 um (pfet) off its cell's centre, so devices placed
  by their centre were misplaced. The script's ``fet`` procedure corrects for
  it.
* Magic's full rules hold every diffusion within 15 um of a tap (LU.2, LU.3).
  The logic's NMOS row got a substrate stripe on local interconnect under it,
  and the copies' IBIAS/5 mirror an n-tap of its own.
* Overlapping metal3 verticals of different nets merge, and neither DRC deck
  flags it: gdf with nrc, VDDA with gsx and ena with fcr were shorted, and
  only LVS showed it. The script records every metal3 and metal2 vertical and
  stops on an overlap.
* The substrate stripe's local interconnect touched the lower gate contacts
  of the IBIAS switch and the pedestal diode, and LVS showed ENC shorted to
  VSSA. The stripe ends 0.2 um short of them.
* A label on metal1 above OUTR's device landed on the PMOS tap line once the
  tap moved up, shorting OUTR to VDDA in the extracted netlist. Labels sit on
  the column's metal2 riser instead.
* The resistors were drawn in segments of about 10.7 um and netlisted as one
  device each. LVS merges series segments and compares their total length, so
  it passed, but each segment adds about 0.96 kohm at its ends: the drawn ramp
  resistor had 9% more than the netlist's, and OUT was 0.53% off at READY at
  ss_hot with the block extracted. Every resistor of the block is now
  netlisted in its drawn segments, cut to hold its first value (9.73 um for
  the ramp, 9.78 um for the pedestal, 9.13 um for the gate filter, 9.52 um
  for the slow enables). The VCAS copy's divider had the same cause
  (fourteenth table of the design review).
* n-wells from the pfet generator reach 0.1 um below a drawn n-well and left
  gaps under 1.27 um (hvi.5). The drawn n-well reaches 0.55 um below the
  diffusion.
* Metal1 tracks at a 0.42 um pitch failed met1.2 wherever a via1's metal1 pad
  was long in y. Vias onto tracks use pads long in x.
