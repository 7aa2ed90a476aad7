=====================
Cavrix design review
=====================

The findings of the three reviews of Cavrix are held in the table below: R1 to R12 from the review of the plan,
cases 1 to 5 from its second review, R13 to R20 from the review of the first cut, and R21 to R25 from the review
of the revised plan (design review, sections of those names). Each row gives the failing case, its severity,
the fix or the reason for none, and the test or run that covers it. "Sign-off" is ``signoff run
signoff/cavrix.toml`` as recorded in the README (section 4, Results), which names the run and date of every
figure. A finding whose cover is not built yet is listed in ``signoff/pending``.

Severity is *binding* where a binding row of the specification would fail or be judged wrongly, *major* where a
figure, a check or the sign-off's cover is wrong, and *minor* for cost and documentation.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R1
     - Always-on periphery leaks 0.2 to 2 uA at ff_hot, against 300 nA.
     - binding
     - Decoder, timing, columns and sense amplifiers on VDDP behind ``cavrix_psw``; only the SLEEP and BLEED
       logic, the header-gate pull-up, break-before-make, wordline clamps and Q isolation on VDD.
     - ``idle`` bench at ff_hot, row ``powerdown_current`` with each block's share (sign-off).
   * - R2
     - A hard bleed strands each high node at its own level, so the tilt carries pull-up mismatch.
     - binding
     - Slow skew sink mirrored from IBIAS with a VVDD decap, so high nodes follow VVDD to one floor.
     - ``skew`` bench, rows ``skew_node_lag`` and ``kept_fraction`` (sign-off); ``benches/blocks/power_skew_tb.sp``.
   * - R3
     - One fixed T_B keeps nearly all cells at ff and almost none at ss.
     - binding
     - T_B searched per die by the controller, with the same rule in the model.
     - ``ctrl`` row ``controller_bench_failures`` (the search's stop, its failure flag and its bounded stop
       without ticks, ``doc/controller.md``); the model not built (listed).
   * - R4
     - A bulk write of all rows fails at sf_cold and inflates the kept share.
     - binding
     - Rows written one a cycle; the write driver holds the other bitline at VDDP.
     - ``startup`` row ``checkerboard_errors`` at every corner; ``skew`` row ``skew_write_errors``;
       ``readpath`` row ``readpath_errors`` (sign-off).
   * - R5
     - Input latches open in the high phase cut the previous read; a new address glitches a wordline.
     - binding
     - Inputs captured in flip-flops at the CLK fall and held a cycle; WLEN after the decode settles.
     - ``startup`` bench: the read of row 15 followed by an idle cycle, row ``wordline_glitches`` (sign-off).
   * - R6
     - A ``uic`` start powers the array up at t = 0, so the fingerprint is the simulator's start-up.
     - binding
     - Every always-on node at its sleep value by ``.ic`` through the operating point.
     - Guard rows ``startup_guard_vvdd``, ``startup_guard_qdiff``, ``skew_guard_vvdd``, ``skew_guard_qdiff``
       (sign-off); ``tests/test_post.py`` plants a tripped guard.
   * - R7
     - A reference probed at read time hides a cell overwritten before its read.
     - binding
     - Snapshot of all 256 cells at the end of the wake wait; reads compared with it, cells checked after.
     - ``startup`` row ``startup_read_errors`` (sign-off); ``tests/test_post.py`` plants a changed cell.
   * - R8
     - The model's kept set differs from the skew test's.
     - binding
     - The model takes each cell's flip floor from slow-bleed transients and applies the controller's rule.
     - ``model`` row ``model_kept_agreement``: 95.7 and 94.5% at tt (model sim at 158 us, ``doc/model.md``),
       missed on sample 2 and listed.
   * - R9
     - Noise at the metastable point reads zero or comes from a latched state.
     - major
     - Bias held through a 1 H inductor, every operating point checked, sigma bounded by kT/C.
     - ``model`` prints noise_sigma_mv and ktc_sigma_mv (2.43 against 2.25 mV at tt); ``tests/test_model.py``
       fails a missing or off-check result.
   * - R10
     - The first planted model fault cannot be caught.
     - major
     - A fault in a block that the model's runs simulate (see R24).
     - Sign-off faults check: ``tests/faults/skew_sink_hard_bleed.patch`` caught by ``model_mask_kept``.
   * - R11
     - CI time was budgeted per bench, not per run.
     - minor
     - Checkerboard folded into the startup deck; the read-path fault on a short bench; run budgets (R21).
     - Per-phase run times in the README (section 5, Run times).
   * - R12
     - Clocking every input latch every cycle costs about 40 pJ.
     - major
     - Clock gates: cycles with neither RE nor WE clock nothing inside.
     - ``startup`` row ``wake_read_energy`` with the energy by block; ``benches/blocks/timing_tb.sp``.
   * - Case 1
     - The kept row and the error row can pass on two different masks.
     - binding
     - At tt the model computes error_ppm on the transistor mask at the skew bench's T_B, failing below 50%.
     - ``model`` row ``model_mask_kept`` (at least 50% at tt, no error rate below it); its mask keeps 78.5 and 66.8% where
       the skew bench keeps 70.3 and 58.2%, so the two masks still differ (listed as review2-case1).
   * - Case 2
     - Searching T_B on pass 1 alone makes the mask depend on the die's balance of ones.
     - major
     - The search runs both passes at each step and stops on the total kept share.
     - ``make tb-sweep`` (``doc/skew_sweep.md``) and the controller's search, checked by ``ctrl``; the model not
       built (listed as review2-case2).
   * - Case 3
     - No bench entered power-down from the awake state.
     - binding
     - The startup bench ends with a power-down entry from the awake state.
     - ``startup`` rows ``powerdown_entry``, ``bbm_hg_drop``, ``bbm_wake_lead`` at every corner (sign-off).
   * - Case 4
     - The model drops kept cells whose skew value opposes their start-up value.
     - binding
     - The model keeps a cell whichever pass flipped it and counts its error against the enrolled value.
     - ``skew`` prints kept_differs; ``model/error_model.py`` counts each kept cell against s_i
       (``tests/test_model.py``).
   * - Case 5
     - No one owns the power-down that must precede the enrolled fingerprint.
     - major
     - Every enrollment starts with SLEEP = BLEED = 1 for the swept minimum power-down time.
     - The controller's power-down of PD_TICKS ticks, checked by ``ctrl``; ``make pd-sweep``
       (``doc/pd_sweep.md``) finds up to 92.7 ms at ss_cold, which the controller's placeholder of 10 ticks and
       its 12-bit counter do not cover (listed as review2-case5).
   * - R13
     - Simulation cost: startup 41 CPU-min at tt, skew about 2 h, so sign-off judged 1 row of 24.
     - major
     - The cause of the Newton failures was found (the first failed iteration leaves NaN at every node, and the
       kit's OSDI models restart each shorter step from it); a step governor over the wake, each sense, each
       write and each entry into sleep, and tolerances that only loosen. The skew bleeds take steps of up to
       500 ns. The tolerances were shown not to move the startup figures against a tight run at tt and
       ss_cold, nor the bleed and wake of the skew test at 158 us (no cell differs). The per-run targets are still missed after three recorded attempts (``doc/failures.md``,
       simulator notes).
     - Every transistor row judged by sign-off (README, section 4); per-phase cost in the README (section 5);
       ``benches/tolerance.py`` at tt and ss_cold (README, section 3); ``tb_sweep.py --tight`` at 158 us
       (``doc/skew_sweep.md``). The run-time targets are listed as
       run-time-startup, run-time-readpath, run-time-skew and run-time-signoff.
   * - R14
     - Inputs came from ``dac_bridge`` outputs wired to the pins, with ideal 100 ps edges.
     - major
     - Every digital input through 2 kohm and 10 fF of wire to its pin (``benches/environment.inc``), as a
       minimum-size kit buffer of the system drives it; CLK through a kit buffer as before.
     - Startup and readpath at tt, seed 1, with the source impedance (design runs of 2026-12-25) against
       sign-off's sample 1 without it (2026-12-24): the same fingerprint and errors, wake 224.3 ns, energy
       34.1 pJ, readpath 0 errors and smallest split 1172.5 mV in both.
   * - R15
     - VDDP floated at 0.36 to 0.39 V in the skew bleed, and high nodes lagged VVDD by 21.6 and 24.6 mV.
     - binding
     - VDDP clamped to VSS by a 0.15/1 um NMOS gated by SLEEP, so the bitlines discharge through the precharge
       devices and no bitline leaks into a cell whose supply descends (``ip/cavrix_psw.spice``).
     - ``skew`` row ``skew_node_lag`` at tt on both samples: met at 4.0 and 1.8 mV by ``signoff sim`` on the
       netlist before the array's lumped loads, missed at 11.0 and 9.1 mV by sign-off on the present one
       (listed: the sweep run again chose 158 us, not yet run in the bench); ``idle`` row ``powerdown_current`` at ff_hot with each block's share,
       met (sign-off). VDDP and the bitlines at most 0.29 and 0.14 mV at ff_hot in
       power-down (idle deck with the bitlines saved, design run, seed 1).
   * - R16
     - The read-path fault reran the costliest row at ten runs.
     - minor
     - A short ``readpath`` bench at tt with its own row; the fault targets it.
     - Sign-off: the read-path fault caught by ``readpath_errors``.
   * - R17
     - The T_B sweep judged a cell by its state at T_B, not by the read after the wake.
     - major
     - Each sweep step starts in the skew bleed with every cell written, bleeds for T_B, wakes as the skew bench
       does and probes the cells after the wake, on both passes; T_B = 158 us for 60 to 65% kept.
     - ``make tb-sweep`` (``doc/skew_sweep.md``: 146 to 158 us, 34.0 to 69.9% kept on the present netlist, with
       a tight-tolerance rerun of the 158 us step) and ``skew`` row ``kept_fraction`` at 158 us: 70.3 and 58.2%
       by ``signoff sim`` of 2026-12-25 09:00, node lag 2.69 and 1.41 mV.
   * - R18
     - The skew test's corner study looked at 85 C, where enrollment never runs.
     - major
     - Skew design runs at ss, ff, sf and fs at 27 C and 1.2 V, the enrollment point.
     - ``make skew-corners`` (``doc/skew_corners.md``): ff and fs work; ss and sf miss the node lag and are listed
       as skew-corners. The model's kept set at every corner waits for the model.
   * - R19
     - ``make sim`` ran two startup benches, about 40 minutes to a fingerprint.
     - minor
     - ``make sim`` is one startup run at tt that prints the fingerprint and the figures.
     - README (section 5, Run times): the time of ``make sim``.
   * - R20
     - The review table was ``docs/review.md``, and every source opened with a long summary.
     - minor
     - This table in ``doc/``, and every source file restyled to the house style.
     - The files themselves.
   * - R21
     - The CI budget did not fit a 2-core machine (356 CPU-min at the first targets).
     - major
     - The whole sign-off held to 200 CPU-min, with per-run targets (architecture, section 6).
     - The CI run's time per run and in all (README, section 5); the sign-off misses 200 CPU-min (listed as
       run-time-signoff).
   * - R22
     - Judging a cell by its state at T_B caps kept_agree_pct near 80%; waking at every step costs 17 CPU-min.
     - binding
     - One rule that predicts the read after the wake from each cell's residual differential at T_B.
     - ``model`` row ``model_kept_agreement`` (95.7 and 94.5% at tt) and its run time (6.0 and 6.1 CPU-min at
       tt, ``doc/model.md``).
   * - R23
     - A controller-driven skew bench would run the whole enrollment, about 156 CPU-min.
     - major
     - A one-step entry of the controller at a given T_B; the skew bench uses it at the design T_B.
     - The entry is built and checked by ``ctrl`` (``controller_bench_failures``); the skew bench is not yet
       driven through it under d_cosim (listed as skew-cosim).
   * - R24
     - The model fault was planted in the bitcell schematic, which the extracted array replaces.
     - major
     - The fault goes in a schematic block that the model's runs still simulate, such as the skew sink.
     - ``tests/faults/skew_sink_hard_bleed.patch`` (the sink at minimum length): the model's transistor mask
       keeps no cell and ``model_mask_kept`` fails (``signoff sim`` on a patched copy, 2026-12-25 10:38;
       sign-off faults check).
   * - R25
     - The cell probes vanish on the extracted array, so every startup and skew run would void.
     - binding
     - The array's schematic is written flat, with the extracted layout's net names (``xr0c0_q``), so schematic
       and extracted runs probe the same nodes ``xdut.xarr.xr0c0_q``.
     - ``signoff sim signoff/cavrix.toml startup --corner tt`` with the array's layout key: every figure
       printed and met on the extraction (2026-12-25). The models configuration does not yet simulate the
       extraction in sign-off (listed as extracted-array-benches).
