Design review
=============

The plan was reviewed twice before design work. Each finding below is a case
that the reviewers worked by hand. The table gives the fix that went into the
circuit, logic or benches and the row or run that now covers it. Rows named in
the last column are those of ``signoff/hemlock.toml`` and its locked limits,
run by ``signoff run signoff/hemlock.toml`` in CI unless a make target is named.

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
