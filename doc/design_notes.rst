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
