Design review
=============

The plan was reviewed twice before design work, and each later change to the
architecture once more. The first reviews worked their cases by hand, the later
ones with ``signoff sim`` in private copies. Each table gives the fix that went
into the circuit, logic or benches and the row or run that now covers it. Rows
named in the last column are those of ``signoff/hemlock.toml`` and its locked
limits, run by ``signoff run signoff/hemlock.toml`` in CI, unless another
configuration or a make target is named.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 32 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - Power-down clamps VREP to VSSA, so the replica PMOS and its mirror
       turn fully on (0.15 mA at ff_hot).
     - blocks power-down current
     - PMOS gate lines (VREP, VCAS) are pulled to VDDA and NMOS gate lines
       (VSN, IBN) clamped to VSSA in pd_switches. The VCAS divider returns to
       the footed bias ground.
     - ``powerdown_current`` at ff_hot; the powerdown bench also prints VDDA,
       VCCD and IBIAS apart.
   * - 2
     - IBIAS shunted to VSSA keeps the 10 uA reference flowing.
     - blocks power-down current
     - IBIAS is opened by a series switch. The bench reference is a kit pfet
       mirror from VDDA, and the row counts the IBIAS pin.
     - ``powerdown_current``; the powerdown bench prints the IBIAS current.
   * - 3
     - A running CLK costs about 2.4 uA at ff_hot that d_cosim never shows.
     - risks power-down current
     - CLK is stopped while EN is low and starts with EN at any phase. EN low
       clears the sequencer at once, so no edge is needed to power down
       (second review, case 1).
     - wake bench (CLK starts with EN, stops at READY); powerdown bench (EN
       and CLK stop together). The flow's power report is not built yet and
       is on the pending list.
   * - 4
     - Fast charge to a few percent leaves OUT 5 to 13% off at READY.
     - risks wake settling
     - Each slow line is driven during FC by a k-times copy of its own diode
       or replica at the same current density (pd_switches). N2 covers the
       slowest line.
     - ``wake_settling`` at every corner; ``wake_settling_mismatch`` with 30
       samples at tt and ss_cold; the charge bench prints each line's error
       at FC fall.
   * - 5
     - ss_cold is the gm corner: the pair falls to a fraction of its tt
       current.
     - risks bandwidth and phase margin
     - Confirmed, and worse than the plan: the pair draws 0.088 mA at ss_cold
       against 1.06 mA at tt and gives 2.9 mS, not 7 mS. Seven millisiemens at
       ss_cold would need about 2.6 mA at tt, which the 3.6 mW limit does not
       allow. Bandwidth and phase margin are held at ss_cold directly instead,
       and alpha was raised to 0.31 and CF to about 57 fF for the phase margin
       there.
     - ``bandwidth`` and ``phase_margin`` at ss_cold (256 MHz and 54.6 deg at
       0.1 pF on the schematic).
   * - 6
     - VCAS = VREP - VGS(nfet) drives MP1 into triode at ff_hot.
     - risks bandwidth, phase margin, noise
     - VCAS is half the trip point of a second replica inverter less
       IBIAS/5 x 25 kohm, through matched res_high_po. A pfet replica branch
       and IBIAS x R were tried and could not centre both ss_hot and ff_hot
       (design note "VCAS window").
     - ``mp1_headroom``, ``mp3_headroom`` and their 20 uA rows, 50 mV at every
       corner.
   * - 7
     - 20 uA of photocurrent lifts the output node and puts MP3 in triode.
     - risks eye
     - MP3 is 40 um wide, and VCAS keeps its margin with 20 uA.
     - ``mp3_headroom_20u`` at every corner; ``eye`` at every corner.
   * - 8
     - The fold pole sets the phase margin at 0.1 pF.
     - risks phase margin
     - Confirmed, but the lowest fold pole is at ss_cold (1.9 GHz, 22 uA of
       fold current), not ff_cold (22 GHz). MP3 was cut from 56 to 40 um and
       alpha raised to 0.31. CF is about 57 fF, above the planned 45 fF,
       because at ss_cold the extra CF still adds margin.
     - ``phase_margin`` at 0.1 to 0.5 pF at every corner; ``fold_pole`` at
       ff_cold; the loop bench prints the fold pole at every corner.
   * - 9
     - Transimpedance at ff_cold falls toward 71 dBohm with RF low and the
       follower's gain of 0.75 to 0.8.
     - degrades transimpedance margin
     - RF is 6.4 kohm drawn. The follower's gain is 0.82 to 0.85, so MN5 stays
       in the common p-well.
     - ``transimpedance``, ``follower_gain`` at every corner; 30 mismatch
       samples at ff_cold recorded by ``make mismatch-ff-cold`` in
       doc/runs/ac_ff_cold_mismatch.md (least 72.48 dBohm).
   * - 10
     - The CPU budget left out the startup bench.
     - degrades CI time
     - The startup bench has no sequencer. The wake bench stops CLK at READY.
     - ``make cpu-times`` records one run of each bench in
       doc/runs/cpu_times.md.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 32 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - CLK stops before the edge that lowers EN_A, so the channel never powers
       down, and a later wake skips its count.
     - blocks power-down current
     - EN low asynchronously clears the synchroniser, the counter, READY,
       EN_A and FC.
     - powerdown bench driven by the sequencer, EN and CLK stopping together.
       A second wake in the sequencer's own bench is not built yet (pending).
   * - 2
     - A bias that never starts passes the start-up row, because the fold
       current 1 us after the ramp is compared with itself 2 us later.
     - blocks the proof of start-up
     - The fold current 1 us after the ramp is compared with the enabled
       operating point solved at the same corner. The wake bench compares
       its final OUT with a second channel held enabled.
     - ``bias_startup``; ``wake_final_level``.
   * - 3
     - Without mismatch, fast charge looks perfect however slow a line is.
     - risks wake settling
     - A fixed-seed mismatch run of the wake bench at tt and ss_cold, each
       sample against its own settled level.
     - ``wake_settling_mismatch`` (30 samples at tt and ss_cold).

Third review: the first cut
---------------------------

A reviewer who had no part in the design read the specification, the plan
and the landed first cut, and showed each case on the schematic. The fixes
below were then made, and the figures in the last column are from the CI run
of ``signoff run`` on the configurations named (``hemlock`` is
``signoff/hemlock.toml``, with the core extracted).

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 32 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - Phase margin at ss_cold with 0.1 pF is 54.6 deg with nothing left for
       the drawn fold node, and 52.6 deg at the least of 30 mismatch samples.
       The fold current spreads widely under mismatch.
     - blocks phase margin once extracted
     - alpha raised to 0.34, MP3 cut to 36 um, an input capacitor of about
       135 fF, the replica inverter and fold mirror doubled to one quarter of
       the pair, and the fold node's wiring cut from 29 to 16 fF in the
       layout (design notes "Phase margin at the slow crossing" and "Fold
       mirror matching").
     - ``phase_margin`` on the extracted core at every corner;
       ``phase_margin_mismatch`` (30 samples, ss_cold, 0.1 pF);
       ``phase_margin_schematic`` in ``hemlock_schematic``.
   * - 2
     - The fold-pole row at ff_cold cannot fail.
     - cannot fail
     - The loop bench prints the ratio of the fold pole to the crossover.
       The old row stays, and proves little.
     - ``fold_ratio`` (at least 3) at every corner and photodiode
       capacitance, extracted.
   * - 3
     - IN, VO and OUT float in power-down, from -0.25 V to 1.97 V.
     - violates the plan's power-down rule
     - Two pfet_01v8_hvt clamps in tia_core pull VO and OUT to VDDA while
       EN_A is low, and IN follows VO through RF. A clamp to VSSA was not
       taken, because MP3's full off-current would flow through it.
     - ``powerdown_level`` (at most 1000 uV) at every corner;
       ``powerdown_current`` at ff_hot.
   * - 4
     - Slow transistors with low res and cap: 47.3 deg at 0.1 pF and
       71.9 dBohm.
     - blocks phase margin at a crossing
     - Mended with case 1. The crossing is the corner ss_cold_rclow of
       ``hemlock`` and ``hemlock_schematic``. Under mismatch it still misses,
       and stands on the open list.
     - every row of ``hemlock`` at ss_cold_rclow;
       ``phase_margin_mismatch_rclow`` (open).
   * - 5
     - The fold-sink diode and the fold mirror give about as much noise at
       50 MHz as RF, because the diode's own 1/gm leaves them unfiltered.
     - degrades input noise
     - A 50 kohm res_high_po in tia_core joins the diode (new port VSND) to
       the sinks' gate line VSN, which carries 0.5 pF (design note "Sink
       gate filter").
     - ``input_noise`` and its stretch row at every corner and at
       ss_cold_rclow, extracted; ``make crossings``.
   * - 6
     - The startup and headroom benches read devices inside tia_core, which
       the extracted core renumbers.
     - breaks bias start-up and headroom after drawing
     - The startup bench reads the fold-sink diode's current with an
       ammeter at the VSND pin. The headroom rows, and a schematic phase
       margin, moved to ``signoff/hemlock_schematic.toml``, whose core stays
       a schematic with estimated wire loads.
     - ``bias_startup`` on the extracted core; the headroom rows in
       ``hemlock_schematic``.
   * - 7
     - ``make eye`` rewrites a committed plot.
     - degrades first use
     - ``make eye`` writes build/eye_tt.png. ``make docs`` refreshes the
       committed plots.
     - a clean ``git status`` after ``make eye``.
   * - 8
     - hemlock/response.py and hemlock/worstcase.py are used only by their
       tests.
     - dead code until the model
     - No change in this cut. The model, which is not built yet, is to use
       them for its pole fits and worst-corner picks.
     - the model bench (open item ``model``).

Fourth review: the changed plan
-------------------------------

The changes to the plan in this cut (the sink gate filter and its new port,
the power-down clamps, the re-centred loop with its input capacitor, the
larger replica, a smaller second replica and the removal of the wire loads)
were given to a reviewer who had no part in them, with the specification and
the plan. The reviewer worked each case in a private copy with ``signoff sim``
on the schematic, before the core was drawn ("review run").

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 32 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - Phase margin at ss_cold_rclow with 0.1 pF: 52.3 deg nominal and
       48.97 deg at the least of 30 samples (review run); with a guess of the
       drawn core's wiring, 47.1 deg.
     - blocks a row at a crossing
     - The fold wiring was cut in the layout and the input capacitor raised
       from 90 to 135 fF. On the extracted core the nominal margin is
       51.3 deg, but the least of 30 samples is 48.6 deg. More input
       capacitance or alpha costs bandwidth with fast transistors and high
       passives, or MP1's headroom at ff_hot. Not fixed.
     - ``phase_margin`` at ss_cold_rclow; ``phase_margin_mismatch_rclow``,
       which is on the open list.
   * - 2
     - The schematic core lost its estimated wire loads, so the schematic
       rows run unloaded.
     - breaks a rule of the specification
     - The schematic sign-off takes tia_core from build/schematic/tia_core.spice,
       which make builds from the schematic and
       circuits/tia_core_wire_loads.spice (the drawn core's extracted wiring,
       rounded up). The drawn cell's own netlist stays free of ideal
       elements, so LVS passes.
     - ``phase_margin_schematic`` and the headroom rows in
       ``hemlock_schematic``.
   * - 3
     - MP1 at ff_hot with 20 uA: 53.5 mV nominal, 45.1 mV at the least of 30
       samples, because the second replica was cut to one sixteenth (VCAS
       sigma 4.3 mV).
     - risks the headroom budget
     - The second replica is back at one eighth. Under mismatch MP1 still
       reaches 48.6 mV, because the window is shared with MP3 at fs_hot,
       which has 53.8 mV nominal.
     - ``mp1_headroom_20u_mismatch`` in ``hemlock_schematic`` (30 samples,
       ff_hot), on the open list.
   * - 4
     - The VCAS copy's footer no longer matched the bias footer's current
       density: NR 28.3 mV against nrc 11.9 mV at ff_hot during FC, VCAS
       23.6 mV low when FC falls.
     - degrades wake settling
     - The second replica is back at one eighth and the bias footer is
       36 um, for the copy footer's density. The two now differ by 0.1 to
       3.1 mV.
     - the charge bench prints footer_offset_mv (design bench, no row);
       ``wake_settling`` and ``wake_settling_mismatch``.
   * - 5
     - Behind 50 kohm, VSN steps by -5.5 mV when the copy switch turns off,
       and settles with about 49 ns. OUT is 0.16% off at READY at ss_cold and
       0.35% under mismatch.
     - risks wake settling
     - The copy switch is cut to 2 um and a half-size dummy on VSN takes
       its channel charge. The step is now -0.2 mV at ss_cold.
     - ``wake_settling`` at every corner; ``wake_settling_mismatch``.
   * - 6
     - Bandwidth with fast transistors and high passives is 185.6 MHz on the
       schematic, 1.6% above the limit, and ss_cold falls below the stretch
       goal.
     - risks bandwidth at a crossing
     - Confirmed on the extracted core: 172.3 MHz. Three attempts are
       recorded (design note "Bandwidth with fast transistors and high
       passives"). It stands on the open list as out of reach while the
       slow crossing keeps 50 deg.
     - ``bandwidth_rchigh`` in ``signoff/hemlock_crossings.toml``;
       ``make bandwidth-attempts``.

Checked and found sound by the same reviewer, on the schematic: power-down
current and levels at the corners and five crossings, the wake from VO and IN
at VDDA, start-up, noise at the corners and hot crossings (the filter
resistor's own noise raises the input noise at 1 to 5 MHz, but the output
noise from 0.1 to 250 MHz falls from 210 to 179 uV), the filter's DC drop, the
active power and the VSN copy's ratios.

Fifth review: CF at 5.7 um
--------------------------

CF was widened from 5.3 to 5.7 um to hold the loop's phase margin under
mismatch at ss_cold_rclow with 0.1 pF. The change was given to a reviewer who
had no part in it, with the specification and the plan. The reviewer ran
``signoff sim`` on the extracted core with CF at 5.7 um and MP3 still at 36 um
("review run").

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 32 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - Phase margin at ss_cold_rclow with 0.1 pF under mismatch: 53.62 deg
       nominal, 1.0 deg rms, 51.26 deg at the least of the row's own 30
       samples (review run). The size was chosen against those same seeds.
     - note
     - None. The nominal margin is more than three sigma above 50 deg. The
       sixth reviewer checked two other seed sets (50.57 and 51.56 deg with
       MP3 at 37.8 um).
     - ``phase_margin_mismatch_rclow``
   * - 2
     - Bandwidth with fast transistors and high res and cap falls from 172.3
       to 157.6 MHz at ff_hot_rchigh and from 190.5 to 173.4 MHz at
       ff_cold_rchigh, which was met before.
     - degrades a crossing row
     - The attempts were recorded again against the new design, and the open
       item's figure follows them.
     - ``bandwidth_rchigh``; ``make bandwidth-attempts``
   * - 3
     - Input capacitance instead of CF: 50 fF more buys 1.2 deg for about
       two thirds of CF's bandwidth cost at the fast crossing (review run,
       with the photodiode standing in).
     - risks a better trade being missed
     - Recorded as attempt 4 (CF at 5.3 um, input capacitor at 11 um): 162.8
       and 180.2 MHz, but the sensitivity at ss_cold_rclow and 85 C rises to
       0.637 uA against its bound of 0.64, where CF gives 0.602. CF stays.
     - doc/runs/bandwidth_rchigh_attempt4.md
   * - 4
     - Bandwidth at tt falls to 250.5 MHz and at ss_cold to 202.8 MHz; the
       stretch row is missed at three corners.
     - low
     - None; the locked row has 11% in hand under mismatch at ss_cold.
     - ``bandwidth``, ``bandwidth_stretch``
   * - 5
     - Records quoted 57 fF, 48.6 deg and 172.3 MHz, the new comment 5 MHz
       for each 0.1 um where the runs give 3.7 to 4.3, and the pending row
       of the phase margin no longer failed.
     - degrades records
     - The comment, the pending list, the notes, the README and the
       datasheet were brought up to date.
     - CI prints signoff/pending

Checked and found sound by the same reviewer: the phase margin and fold ratio
at every corner from 0.1 to 0.5 pF and at nine crossings, the schematic phase
margin with the wire loads (53.3 deg at ss_cold_rclow), noise, the eye, the
wake, the overload recovery and the model's agreement.

Sixth review: MP3 and the VCAS term
-----------------------------------

MP3 was then widened from 36 to 37.8 um to give MP1 its 50 mV under mismatch
at ff_hot with 20 uA. A second fresh reviewer worked the change in a private
copy, on the schematic for headroom and on the extracted core for the loop.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 32 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - MP3 at fs_hot with 20 uA under mismatch: 38.6 mV at the least of 30
       samples, 12 of them under 50 mV, where no row looked. Its spread
       follows VCAS (r = 0.81).
     - risks the headroom budget
     - MP3 is now 39.6 um and the VCAS term IBIAS/5 (the reviewer's variant
       C, 9 fingers of 4.4 um), with the VCAS copy's sinks alike: MP1 keeps 52.8 mV under
       mismatch at ff_hot and MP3 61.8 mV at fs_hot. fs_hot is a corner of
       the schematic sign-off.
     - ``mp1_headroom_20u_mismatch``; ``mp3_headroom_20u`` at fs_hot
   * - 2
     - fs at 1.98 V and 85 C with high res and cap, on no list: MP3 keeps
       28.5 mV with 20 uA, because high res lowers VCAS and raises VO
       through RF.
     - risks headroom at a crossing
     - With the rebalance it keeps 52.4 mV nominal, but 40.1 mV at the least
       of 30 samples. fs_hot_rchigh is a corner of the schematic sign-off
       with a mismatch row, out of reach after three recorded attempts.
     - ``mp3_headroom_20u_mismatch``; ``make headroom-attempts``
   * - 3
     - The comment's ratio of MP1 to MP3 headroom (3.5 to 1) came from a
       larger step; at this step it is about 6 to 1.
     - degrades the written reasoning
     - The comment no longer gives a ratio.
     - none
   * - 4
     - The change costs 0.3 deg of phase margin at ss_cold_rclow (50.94 deg
       at the least of 30 samples).
     - none
     - None. With the rebalance it is 50.61 deg.
     - ``phase_margin_mismatch_rclow``

Checked and found sound by the same reviewer: MP1 and MP3 leave saturation
during the 200 uA overload but are back above 50 mV within 4 ns of its end;
both are saturated 30 to 40 ns after EN, long before READY; MP1 and MP3 keep
50 mV nominal at the five corners and ten crossings from -20 to 85 C, and the
fold sinks keep 0.53 V beyond Vdsat up to 100 uA.

Seventh review: the specification built
---------------------------------------

Once the specification was built, one reviewer who had no part in the design
read the channel as built and ran operating points of its own on the schematic
in a private copy. Its four cases were fixed in the second cut of the
amplifier. Figures in the fix column are from the CI run of commit d9ddb2f
(the extracted core, and the schematic with wire loads for the device rows),
except MP1's 61.5 mV at ff_hot, which is from ``signoff sim
signoff/hemlock_schematic.toml headroom --corner ff_hot --samples 30``.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 32 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - MP3 under mismatch at fs_hot_rchigh with 20 uA keeps 40.1 mV, listed
       out of reach, while the window there has 141 mV beyond both Vdsats.
       The VCAS term IBIAS/5 x 25 kohm falls as res rises.
     - misses an own row; the out-of-reach reason is untrue
     - VCAS sums 0.46 of the second replica, IBIAS/5 sourced by a pfet
       mirror and a sink that follows the fold current (note "Second cut:
       VCAS"). Least of 30 samples: MP3 53.6 mV at fs_hot_rchigh, MP1 61.5 mV
       at ff_hot and 50.8 mV at ff_hot_rchigh. The out-of-reach entry and
       its pending row are gone.
     - ``mp3_headroom_20u_mismatch``; ``mp1_headroom_20u_mismatch``, now at
       ff_hot_rchigh too; ``make crossings``
   * - 2
     - Bandwidth with fast transistors and high passives is 158.8 and
       173.9 MHz, listed out of reach; the loop is overdamped there, and CF
       was large only for the slow crossing's margin.
     - misses a binding limit at a crossing
     - An RC from VO to VSSA damps the output node where the pair is slow,
       so CF falls from 5.7 to 4.8 um, and MN1 at 0.2 um raises the gain at
       the fast corners by about 2 dB. A longer MP1 or MP3 and cascoded sinks
       were compared at equal phase margin and rejected (note "Second cut:
       the slow crossing's margin without CF"). Bandwidth with fast
       transistors and high passives 218 and 249 MHz; least phase margin
       54.3 deg at ss_cold_rclow with 0.1 pF, 52.6 deg under mismatch (CI
       run of commit d9ddb2f).
     - ``bandwidth_rchigh``; ``open_loop_gain`` in ``signoff/tia_core.toml``,
       raised from 25 to 29 dB (29.8 dB at ff_hot); the 35 dB budget is
       missed
   * - 3
     - MN6 shares VSN with the sink diode, so it keeps 6 to 23 mV beyond
       Vdsat, and no row watches it.
     - degrades transimpedance margin; unwatched
     - MN6 has its own gate line VSF from a diode MN6D at a third of the sink
       diode's density, fed by a pfet mirror from VREP, with a fast-charge
       copy and a power-down clamp; MN5 is 72 um so that OUT sits higher.
       Least 66.5 mV (ss_cold), 53.8 mV under mismatch.
     - new rows ``mn6_headroom`` at every corner of
       ``signoff/hemlock_schematic.toml`` and ``mn6_headroom_mismatch`` at
       ss_cold; ``make crossings``
   * - 4
     - After 200 uA for 200 ns OUT takes 134 to 189 ns to return within 1%
       of a 10 uA swing, because VO's swing kicks VSN and the 50 kohm filter
       holds the kick.
     - degrades burst reception; unwatched
     - MN6 is off VSN, VSF carries 2 pF straight on its diode, and VSN is
       behind 10 kohm with 1 pF (note "Overload recovery"). 24 to 38 ns at
       the six corners, 36 to 39 ns with fast transistors and high res and
       cap.
     - new rows ``overload_recovery`` at every corner of
       ``signoff/hemlock.toml`` and ``overload_recovery_rchigh`` in
       ``signoff/hemlock_crossings.toml``; ``make crossings``

Eighth review: the second cut
-----------------------------

The second cut (the output-node damping network in place of a larger CF, MN1
at 0.2 um, the follower sink on its own line VSF, the stiffer sink gate line)
was written up as a changed plan and given to a reviewer who had no part in
it, with the specification. The reviewer ran about 580 ``signoff sim`` runs
in a private copy, on the schematic with the estimated wire loads, at the
five corners and nine crossings, before the core was drawn again and before
the VSF line had its fast-charge copy ("review run").

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 32 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - The model bench stops at ss_cold, ff_hot and ss_cold_rclow: its fit
       of VO's impedance (one lag and a pole) does not converge, because
       the damping network flattens VO at 10.8 kohm near 50 MHz after the
       sink line's lag near 3 MHz.
     - blocks model_bandwidth and sensitivity
     - The output impedance is fitted with two lags and a pole, from several
       starts (hemlock.response.fit_lag_pole, second_lag), and the fit test
       gives back a known impedance with two lags. The model runs at all 15
       corners and crossings with the core extracted, within 3.1% of the
       transistors' bandwidth (``signoff sim scripts/crossings.toml model``).
     - ``model_bandwidth`` and ``sensitivity``; tests/test_model.py
   * - 2
     - VSF has no fast-charge copy and slews: MPF charges its 2 pF with
       7.3 uA at ss_cold, so OUT is still at 1.54 V when FC falls, and
       under mismatch the worst of 30 samples settles 4.2 ns before READY
       (0.79% at READY).
     - risks wake_settling
     - VSF has a copy of eight units of MPF and of MN6D, switched on while
       FC is high (note "Follower sink line at wake-up").
     - new row ``wake_fc_settling`` (OUT within 5% when FC falls) at every
       corner; ``wake_settling_mismatch`` also at ss_cold_rclow
   * - 3
     - Both planted circuit faults no longer apply, because RF and CF have
       new sizes.
     - breaks two fault checks
     - Both patches were cut again against the second cut's netlist and
       layout script. CF's slip to 48 um is drawn at the MIM generator's
       largest width, 30 um, as the patch now says.
     - the ``[[fault]]`` entries of ``signoff/hemlock.toml``
   * - 4
     - The VSF line, straight on its diode, gives 16% of the output noise
       power at 50 MHz at ss_hot_rclow; the input noise there rose from
       2.50 to 2.60 pA/rtHz.
     - degrades the noise budget
     - None. A series resistor on VSF held OUT's kick after an overload for
       37 to 59 ns (note "Overload recovery"), and the noise stays inside the
       2.8 pA/rtHz stretch goal.
     - ``input_noise`` and its stretch row; ``sensitivity``
   * - 5
     - Active power at tt is 3.40 mW against the 3.3 mW budget, of which the
       MPF and MN6D branch takes 0.125 mW.
     - degrades a budget
     - None within the limit of 3.6 mW; the README states the budget as
       missed.
     - ``active_power``
   * - 6
     - The open-loop gain is 30 dB at ff_hot against the plan's 35 dB
       budget, because the damping network, not the gain, carries the
       bandwidth.
     - plan inconsistent with its budget
     - tia_core's gain row is raised from 25 to 29 dB, what the second cut
       holds; the 35 dB budget is stated as missed, with the reasons in the
       note "Second cut: the slow crossing's margin without CF".
     - ``open_loop_gain`` in ``signoff/tia_core.toml``

The reviewer also recomputed the plan's figures. The bandwidth with 0.5 pF is
218.6 to 433.5 MHz on the schematic, not 230 to 400 MHz. The plan's
comparison table listed a 10 kohm, 0.5 pF damping network with CF at 4.09 um,
not the 12 kohm, 0.26 pF network with CF at 4.8 um that was built. The
stretch bandwidth of 250 MHz is missed at ff_hot_rchigh, ss_cold,
ff_cold_rchigh and fs_hot_rchigh. The noise figure of 2.60 pA/rtHz is at
ss_hot_rclow, and overload recovery is 7.7 to 34.8 ns.

Checked and found sound by the same reviewer, on the schematic: the phase
margin at 14 corners and crossings and 0.1 to 0.5 pF (least 54.9 deg, one
unity crossing each, at least 27.5 dB of gain margin), under mismatch 53.9 deg
at ss_cold_rclow; transimpedance flatness (no peaking); the eye (98.8% or
more); linearity to 20 uA; supply rejection at 100 MHz (298 nA/mV at tt);
start-up; power-down (0.524 uA at ff_hot); the VSN copy on its 1 pF line; MN6
under mismatch (least 52.4 mV); the damping resistor's own noise (0.2 nV/rtHz
at OUT). The reviewer showed that MP1 and MP3 keep 128.7 mV beyond both
Vdsats together at fs_hot_rchigh under mismatch, so the fold window leaves
room for a VCAS generator that places the fold node well. Not checked by the
reviewer: the extracted core, a full sign-off run, CPU time, the tests, and the
MIM area against the channel's area budget (about 2,260 um2 of MIM in the
channel, 1,024 um2 of it on VSF).

Ninth review: the VCAS generator
--------------------------------

The VCAS generator of the second cut (divider, IBIAS/5 sourced by a pfet
mirror in pd_switches, a sink gated from VSND) was given to another reviewer
who had no part in it, with the specification and the changed plan. The
reviewer ran about 1,150 ngspice runs through ``signoff sim`` in a private
copy, on the schematic for headroom and on the extracted core for the signal
path ("review run").

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 32 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - MP1 with 20 uA under mismatch at ff, 85 C, high res and cap, below
       1.98 V: least of 30 samples 45.6 mV at 1.62 V, 43.8 mV at 1.71 V and
       44.2 mV at 1.80 V. The fold-tracking sink's current falls with VDDA,
       so VCAS rises as MP1's room shrinks.
     - degrades the headroom budget between the corners' supplies
     - None in this cut. Three other generators were run with the supply
       swept; only the divider alone holds both budgets there (50.7 and
       52.3 mV), and it leaves IBIAS setting nothing (note "Headroom at mid
       supplies and with reference error"). The datasheet states the case.
     - a one-off ``signoff sim`` of the headroom bench with the supply
       swept, recorded in that note; not a row
   * - 2
     - VCAS moves 5.9 mV per uA of IBIAS: with IBIAS 10% high the least MP1
       sample at ff_hot_rchigh is 46.4 mV, with it 10% low the least MP3
       sample at fs_hot_rchigh 48.9 mV.
     - degrades the headroom budget with a real reference
     - None in this cut, for the reason of case 1. The headroom bench takes
       IBIAS as a parameter (iref), and the datasheet states that the budget
       holds with IBIAS within about 2% (48.6 mV at +5%).
     - ``signoff sim ... headroom --at iref=9.5u,10.5u --samples 30``,
       recorded in the note
   * - 3
     - The plan said VCAS is within 0.5 mV of its final level when FC falls;
       it is 0.80 mV off at ff_hot and up to 5.7 mV in a mismatch sample at
       sf_cold. OUT at READY does not follow it.
     - cannot fail
     - The design note gives the reviewer's figures.
     - ``wake_settling`` and ``wake_settling_mismatch``
   * - 4
     - ``wake_fc_settling`` holds only nominally: at sf_cold under mismatch
       OUT is 6.62% off when FC falls in the worst of 30 samples (7.6e-5% at
       READY); the circuits before the change gave 5.90%.
     - cannot fail a binding row
     - The row's comment says that it is judged without mismatch.
     - ``wake_fc_settling``

Checked and found sound by the same reviewer: the nominal fold window at 27
corners and crossings (least MP1 56 mV and MP3 61 mV with 20 uA), the new
devices' saturation, the VCAS line's noise (input noise moves by at most
0.01 pA/rtHz), power-down paths and current, start-up on 10 us and 100 ns
ramps, wake-up at 18 corners and crossings, and the signal path on the
extracted core at 17 corners (transimpedance least 72.37 dBohm, bandwidth
216.7 MHz, phase margin 54.28 deg, 52.63 deg under mismatch at
ss_cold_rclow). Not checked by the reviewer: a full sign-off run, the eye,
charge, supply rejection, linearity and model benches, and temperatures other
than -20, 27, 50 and 85 C.

Tenth review: the second cut in an array
----------------------------------------

One reviewer who had no part in the design read the second cut as built and
simulated two channels on shared rails in a private copy, on the schematic
with the estimated wire loads. Its two cases are below. The fixes are those of
the third cut, and the figures in the last column are from the CI run named in
the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - Two channels on 1 ohm of shared VDDA and VSSA. At ff_hot a neighbour's
       wake and power-down kick OUT by up to 21 mV (4.5 uA at the input) and
       leave it 3.9 mV (0.83 uA) low while the neighbour is on, against a
       sensitivity of 0.51 uA. The inverter's trip point follows the supply,
       and the fast-charge copies switch 4.3 mA within a few ns.
     - unwatched; a channel in an array cannot receive beside a switching
       neighbour
     - The reference output OUTR, which follows the trip point, so that the
       next stage reads OUT - OUTR. The supply current ramps over tens of ns
       at wake, at FC's fall and at power-down, on every path, and the clamps
       engage only once the current has gone. About 1 pF of damped
       decoupling in the channel. The tile's rail model is stated in the
       datasheet.
     - ``neighbour_shift`` and ``neighbour_excursion`` at every corner, on
       the rail model (0.5 ohm and 1 nH on each rail)
   * - 2
     - tia_bias and pd_switches cannot be drawn as netlisted, nor within
       4,000 um2. The MIM generator clips xcsf (32 by 32 um) to 30 um a side,
       and the bias and switch blocks hold about 3,450 um2 of MIM and
       resistor before their transistors.
     - blocks LVS of tia_bias once drawn; misses the area goal
     - xcsf is split into two 22.6 um MIMs, so every MIM in the circuits is
       30 um a side or less. The re-plan of the two blocks for area, with MOS
       decoupling and a slimmer VCAS copy, and their drawing are not done in
       this cut.
     - none yet; the area re-plan and the blocks' own analog configurations
       come with their layout

Eleventh review: the plan for the third cut
-------------------------------------------

One reviewer who had no part in the plan tried its parts on the schematic in
a private copy: trial followers for OUTR, a capacitor on VREP, fast EN_A and FC
edges and an ideal ramp on the footers. The plan was fixed for each case
before the third cut was built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - OUTR from VREP sits 36 to 91 mV above OUT, because VQ lies below the
       trip point by the fold share and by the pair's drain voltages. Its
       1 MHz rejection is 16.1 and 16.8 nA/mV at ff_hot and ff_cold, not 15.
     - the planned offset and rejection rows fail
     - OUT - OUTR is held within 100 mV of zero and its rejection to
       20 nA/mV, and the next stage removes the DC offset. MN5R was then
       halved to 9 um (twelfth review, case 2), which gives -5.7 to
       -58.9 mV and at most 11.5 nA/mV.
     - ``outr_offset``, ``outr_supply_rejection`` and
       ``outr_offset_spread`` (30 samples at tt)
   * - 2
     - Noise on OUT - OUTR at 50 MHz and 85 C is 3.19 pA/rtHz at
       ss_cold_rclow with a quarter-size follower, which adds 61 uA. Holding
       2.8 pA/rtHz would need more than half of MN5 and MN6, over the power
       limit. A filter on OUTR slews at wake and stops its tracking.
     - the planned 2.8 pA/rtHz row contradicts the power limit
     - The row holds the specification's 3.5 pA/rtHz, and OUTR has no
       filter. OUTR's sink shares VSF, so VSF's noise cancels in OUT - OUTR.
     - ``input_noise_outr`` at every corner at 85 C, and ``active_power``
   * - 3
     - The fast-charge surge lasts the 100 ns that FC is high (9.4 mA
       against 5.1 mA at ff_hot) and falls 4.2 mA within 2 ns. 2.1 mA flow in
       the sinks and their diodes, which have no footer, so a ramp on the
       footers alone still switches 0.7 to 1.35 mA within 1 to 2 ns.
     - the excursion row cannot be met with a footer ramp alone
     - The bias footer's ramp carries every mirrored path with it, the
       copies' current ramps off after their switches open, and the clamps
       wait for the footers' current to go (design note "Third cut: the
       quiet wake").
     - ``neighbour_excursion``; the neighbour bench prints A's largest
       change of current within 1 ns
   * - 4
     - One neighbour spends most of the on-state budget: 5.1 mA through
       1 ohm gives 0.082 uA on OUT - OUTR at ff_hot, so the macro's own rails
       may add only about 0.2 ohm. A two-channel lumped bench cannot show the
       macro's rails.
     - misses a budget once the rails are drawn
     - The row holds for one switching neighbour. The macro's straps, their
       resistance and the bench with a drawn rail come with the macro, not
       in this cut.
     - ``neighbour_shift`` on the pad model
   * - 5
     - The pin plan puts the rails along the two abutting edges, so abutted
       macros join VCCD to VDDA.
     - the pin plan contradicts the tile
     - The plan now runs the rails as straps across the macro. Nothing is
       drawn for it in this cut.
     - none yet; the macro's lef check and an abutment of two macros

Twelfth review: the reference output
------------------------------------

The reference output as first built (MN5R 18 um, MN6R 12 um on VSF, clamp on
the clamp enable) was given to one reviewer who had no part in it, with the
specification and the changed plan. The reviewer ran about 300 ngspice runs
with ``signoff sim`` in a private copy, on the extracted core with the other
blocks schematic, including 150 mismatch samples ("review run").

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - The noise bench's second analysis selected a plot that ngspice had
       not made (``setplot noise3``), so every noise run was void and the
       locked noise rows had no figure.
     - blocks a locked row
     - The line is gone. The second one-point noise analysis leaves its own
       spectrum as the current plot.
     - ``input_noise``, ``input_noise_stretch`` and ``input_noise_outr``
   * - 2
     - OUT - OUTR is -92.8 mV at ff_hot and -93.2 mV at ff_hot_rchigh, and 3
       of 60 mismatch samples there pass -100 mV (least -103.8 mV).
     - misses a budget
     - MN5R halved to 9 um, so OUTR sits about 35 mV lower: -5.7 to -58.9 mV
       over the six corners (design note "Third cut: OUTR's level").
     - ``outr_offset``; ``signoff sim signoff/hemlock.toml ac --corner
       ff_hot --samples 30``, recorded in the note
   * - 3
     - The 1 MHz rejection of OUT - OUTR is 16.56 nA/mV at ff_cold and 15.90
       at ff_hot, over the 15 nA/mV budget.
     - misses a budget
     - With MN5R at 9 um it is at most 11.5 nA/mV.
     - ``outr_supply_rejection``
   * - 4
     - OUTR rejects little above a few MHz: at 10 MHz OUT - OUTR gets 32 to
       37 nA/mV against 66 to 102 on OUT, at 100 MHz only 1.1 to 1.2 times
       less. A 5 mV VDDA step with a 2 ns edge gives about 1 uA at the input.
     - degrades; the neighbour rows hold only for slow rail edges
     - The supply current now ramps over tens of ns. The psrr bench prints
       OUT - OUTR at 10 and 100 MHz, and the datasheet gives them. The plan's
       "fivefold near 10 MHz" is about threefold.
     - ``neighbour_excursion`` in transient on OUT - OUTR
   * - 5
     - OUT - OUTR is noisier than OUT across the band (16.7% more rms after
       the reference receiver at ss_cold_rclow), mostly the quarter follower's
       own channel noise. Scaled by noise alone, the sensitivity on OUT -
       OUTR would be about 0.72 uA against 0.64 uA for OUT; the model has not
       been run on OUT - OUTR.
     - degrades what the next stage reads
     - None in this cut: a larger follower costs power that the budget no
       longer has (3.50 mW at tt). The datasheet states the estimate as an
       estimate. The locked sensitivity row reads OUT.
     - ``input_noise_outr``; no model run on OUT - OUTR

The reviewer also found two faults outside the reference output. The
fast-charge copies' NMOS units, first left as permanent diodes, drew 1.87 uA at
ff_hot in power-down; their gate switches are back, on the clamp enables, and
the power-down current is 0.54 uA. The powerdown bench had no Gear
integration, so its currents rang from step to step; it now has it.

Checked and found sound by the same reviewer: OUT - OUTR's offset over 17
corners and crossings and from -20 to 85 C (6.8 mV of drift at tt against
92 mV on OUT), the 1 MHz rejection at every supply from 1.62 to 1.98 V and
for ripple on VSSA, OUTR's settling at wake (within 0.0001% at READY), its
level in power-down, its movement with photocurrent up to 20 uA and through
the overload, the load of MN5R on VREP, OUTR's output impedance (682 ohm at
tt, 5.0 kohm at ss_cold) and the active power. Not checked by the reviewer:
tia_bias and pd_switches extracted, the headroom rows, a real neighbour (no
two-channel bench existed yet), the eye and the model on OUT - OUTR.

Thirteenth review: the quiet wake
---------------------------------

The ramped wake and power-down (the ramped footer enable with its pedestal and
finisher, the clamp enable, the copies' ramp-down, FC at 20 cycles with READY
7 cycles later, and the supply decoupling) were given to one reviewer who had
no part in them, with the specification and the changed plan. The reviewer ran
about 145 ngspice runs with ``signoff sim`` in a private copy, on the extracted
core with the other blocks schematic, at 12 corners and crossings, with decks
of its own for EN cut short and for a second wake ("review run"). Figures in the
fix column are from ``make datasheet-neighbour`` (doc/runs/datasheet_neighbour.md)
unless marked.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - EN falls while FC is high, or just after FC falls. The IBIAS switch
       opened with EN_A, so the copies' IBIAS/5 ramps lost their current
       halfway (gsn stalled at 1.13 V at ff_cold) and 2.09 mA kept flowing
       until the clamps cut it within about 10 ns. The receiving channel saw
       0.443 uA through the reference receiver at ff_cold and 0.327 uA at
       ff_hot.
     - misses the 0.3 uA budget in a sequence that no row ran
     - IBIAS now opens with the clamps. The neighbour bench wakes channel A a
       second time and powers it down 150 ns later, while FC is high: 0.217
       and 0.209 uA at ff_cold and ff_hot.
     - ``neighbour_excursion`` (its window of the wake cut short)
   * - 2
     - Steps of more than 0.1 mA within 1 ns remain: 0.39 mA at ff_hot and
       0.45 mA at ff_cold. They come from gsn joining VREP at EN_A's edge
       while floating, from VREP falling within about 14 ns once the bias
       footer conducts while the copies follow it at once, from the line
       switches at FC's fall, and from the clamps engaging while 63 to 82 uA
       still flow at tt and ss_cold.
     - misses the plan's rule on steps; the raw excursion is 1 to 3 uA
     - gsn is held at VDDA until the clamps release, and sits behind about
       90 kohm, so the copies follow VREP over about 25 ns. The largest change
       in 1 ns is now 0.32 mA at ff_hot and 0.44 mA at ff_cold. The rule is
       not met, and is printed as a stretch row, with the raw excursion. The
       band rows hold (at most 0.217 uA).
     - ``neighbour_current_step`` and ``neighbour_excursion_raw`` (stretch)
   * - 3
     - At fs, 85 C and high res and cap (1.98 V, and 1.62 V), OUT is 6.59%
       and 5.06% off when FC falls, because ENR had not reached the
       finisher. READY held (0.47%). No configuration ran the wake bench at
       these crossings.
     - misses an own row at a project crossing
     - The ramp's resistor is 640 um instead of 800 um. OUT is 1.78% off when
       FC falls at fs_hot_rchigh (``signoff sim
       signoff/hemlock_schematic.toml wake --corner fs_hot_rchigh``). The
       wake rows now run at ff_hot_rchigh, fs_hot and fs_hot_rchigh too.
     - ``wake_settling_crossings`` and ``wake_fc_settling_crossings`` in
       signoff/hemlock_schematic.toml
   * - 4
     - The copy under review ran the neighbour bench but held no row on it.
     - cannot fail
     - The rows were added to signoff/hemlock.toml as the review began, and
       the copy predates them.
     - ``neighbour_shift``, ``neighbour_excursion``
   * - 5
     - gsn floats in power-down after a wake cut short (1.15 to 1.31 V), and
       steps VREP by 124 mV at the next wake.
     - degrades
     - An hvt pull-up on the clamp enable holds gsn at VDDA in power-down.
     - the powerdown bench (0.53 uA at ff_hot)

Checked and found sound by the same reviewer: the neighbour rows on an
ordinary wake and power-down at 12 corners and crossings (shift at most
0.054 uA, band excursion at most 0.226 uA), the bench's figures (a 20 ps step
limit changed the band excursion from 0.2256 to 0.225 uA, the windows hold
every event, the transimpedance from the 1 uA step agrees between OUT and
OUT - OUTR), the wake rows at 18 corners and crossings, the wake under
mismatch at ss_cold and ss_hot (at most 0.612%), waking again after a full and
after a cut-short wake at five corners, the power-down current and levels,
start-up at 9 corners, the sequencer's testbench with N1 = 20 and N2 = 7, and
the active power (3.5007 mW at tt, 0.7 uW over the 3.5 mW budget). Not checked
by the reviewer: the neighbour bench under mismatch or at fs_hot_rchigh, VCCD
and VSSD through bond wires of their own, extracted bias and switch blocks, a
tile of four with drawn rails, EN glitches shorter than a clock cycle, and the
noise, supply-rejection, eye and loop rows after the change.

Fourteenth review: the area plan
--------------------------------

The area plan of the third cut (lvt MOS capacitors on the bias lines with MIM
over them, the VCAS copy at two units with a divider of half the resistance,
the VSN and VSF copies at four units, the divider in thirteen segments) was
given to one reviewer who had no part in it, with the specification and the
changed plan, before the two blocks were drawn. The reviewer ran ``signoff
sim`` in a private copy against a copy of commit 8ec155c, on the extracted
core with the other blocks schematic, with decks of its own for VCAS at FC's
fall, a wake cut short, an EN glitch and the capacitors' bias ("review run").
The reviewer's brief omitted the project's style text, which matters only for
text that it wrote; its report was rewritten here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - The VCAS copy did not hold VCAS within about 1 mV when FC fell: 2.1 to
       4.9 mV off in the wake transient (0.3 to 4.2 mV before), 1.4 to
       2.4 mV with FC held high. Each res_high_po segment carries about
       0.53 kohm at its ends that does not halve with its length, so the
       copy's 8.075 um segments had 0.532 of a 16.15 um segment's resistance
       and its doubled current terms overshot.
     - stated job not done; rows unaffected, VCAS within 0.86 mV at READY
     - The copy's segments are 7.01 and 7.085 um, half the resistance of the
       divider's segments at every corner.
     - ``wake_fc_settling``, ``wake_settling``
   * - 2
     - MP3's headroom with 20 uA under mismatch at fs_hot_rchigh fell from
       54.41 to 53.12 mV (limit 50 mV), because the divider's equal segments
       set 6/13 and, with their end resistance, about 6% more resistance than
       the legs they replace. VCAS at ff_hot fell 1.5 mV.
     - margin a third smaller
     - The legs' segments are 15.14 and 15.29 um, so each leg has its first
       resistance. VCAS is within 0.1 mV of commit 8ec155c at tt, ss_cold and
       ff_hot, and the row reads 55.13 mV (``signoff sim
       signoff/hemlock_schematic.toml headroom --corner fs_hot_rchigh
       --samples 30``).
     - ``mp3_headroom_20u_mismatch`` in signoff/hemlock_schematic.toml
   * - 3
     - Overload recovery at the fast corners slowed from 24.2 to 28.5 ns
       (ff_cold) and 26.8 to 31.0 ns (ff_hot); the worst corner moved from
       39.2 to 38.2 ns.
     - margin at the fast corners only
     - None. The worst case, which the row judges, is unchanged or better.
       The reviewer's guess, not proven, is VSN's capacitor, which no longer
       shrinks at the low cap corner as a MIM does. VSN has since dropped to
       0.9 pF for the loop's phase margin.
     - ``overload_recovery``
   * - 4
     - OUT's error at FC's fall under mismatch at ss_cold (10 samples): worst
       sample 4.10% against 3.63% before, mean 1.80 against 2.06%.
     - not a row
     - None. The 5% row is judged at each corner without mismatch, and the
       spread is unchanged (standard deviation 1.09 against 1.10%).
     - ``wake_fc_settling``
   * - 5
     - The comment gave VSN and VSF as 0.70 V or more, but VSF is 0.696 V at
       ss_cold and 0.663 V at sf_cold. The lvt nfet still holds 88 to 90% of
       its capacitance at 0.60 V.
     - text
     - The comment says 0.69 V.
     - benches/mos_cap.sp

Checked and found sound by the same reviewer, before and after the change:
bandwidth (216.67 and 216.27 MHz at ss_cold), transimpedance, phase margin
(54.28 and 54.07 deg at ss_cold_rclow), noise on OUT and on OUT - OUTR,
supply rejection of OUT - OUTR (11.52 and 11.15 nA/mV at 1 MHz, better at
10 and 100 MHz), power (3.5002 mW at tt), power-down current (0.527 uA at
ff_hot), start-up, the wake at six corners and three crossings (error at
READY at most 0.21%), the wake under mismatch at ss_cold (10 samples), a
second wake 50 and 100 ns after power-down, an EN glitch of 40 ns, the
neighbour bench at ff_hot and ss_cold (0.131 uA through the reference
receiver at ff_hot, against 0.209), and the capacitors' terminals (no
junction on a bias line, 0 V across every MOS capacitor in power-down). Not
checked: the capacitors' gate leakage, which the kit's models leave out
(igcmod and igbmod are 0); a wake during a fast supply ramp; the eye, charge
and model benches; the neighbour bench at other corners; mismatch at
sf_cold; and any layout, since neither block was drawn yet.

Faults found after sign-off
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 32 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - RTL outputs stay unknown when EN is low from time zero, because the
       assigned clear misses its edge.
     - RTL simulation only
     - The clear is an ``always_comb``, which runs at time zero.
     - ``sequencer_reset``, with inputs driven from time zero
   * - 2
     - The datasheet named no IBIAS source and no largest load, and its
       OUT - OUTR sensitivity took too low a noise ratio.
     - text
     - Source, 100 fF maximum and an unmodelled sensitivity stated.
     - None, documents only
