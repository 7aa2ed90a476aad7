=====================
Cavrix design review
=====================

The findings of the reviews of Cavrix are held in the table below: R1 to R12 from the review of the plan, cases 1
to 5 from its second review, R13 to R20 from the review of the first cut, R21 to R25 from the review of the
revised plan, and R26 to R33 from the review of the model and the drawn array (design review, sections of those
names). Each row gives the failing case, its severity,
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
     - First a slow skew sink; since replaced by the tilted wake (R26, R27), where no node is stranded: the
       tilt is a split of the right pull-ups' supply, common to the cells.
     - ``skew`` row ``kept_fraction`` and ``skew_split`` (sign-off); the split's spread over the array is
       printed and listed as tilt-split-common.
   * - R3
     - One fixed T_B keeps nearly all cells at ff and almost none at ss.
     - binding
     - The tilt code searched per die on the expected kept share, in the model; the controller still searches
       T_B (listed as review2-case2).
     - ``model`` at every corner: the searched code and its share (sign-off); ``tests/test_model.py`` covers a
       search that succeeds at its first code or at none, which fails.
   * - R4
     - A bulk write of all rows fails at sf_cold and inflates the kept share.
     - binding
     - Rows written one a cycle; the write driver holds the other bitline at VDDP.
     - ``startup`` row ``checkerboard_errors`` at every corner; ``readpath`` row ``readpath_errors``
       (sign-off). The tilted-wake skew test writes nothing.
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
     - Sign-off faults check: ``tests/faults/tilt_mirror_doubled.patch`` caught by ``model_mask_kept`` (R33).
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
     - At tt the model's transistor mask from two tilted wakes at the design code must keep at least 50%, or
       the run prints no error rate; the error row is judged at the die's searched code, and the skew bench at
       the design code, the largest that the search found on draws 3 to 6 (``doc/model.md``, section 3).
     - ``model`` row ``model_mask_kept`` at tt (sign-off). The two rows still judge two kept sets, the skew
       bench's on the whole macro at the design code and the model's at the searched code (listed as
       one-kept-set).
   * - Case 2
     - Searching T_B on pass 1 alone makes the mask depend on the die's balance of ones.
     - major
     - The search runs both passes at each tilt code, from code 63 down, and stops on the total kept share.
     - The model's search on its expected share (``model/error_model.py``, ``tests/test_model.py``); the
       controller still searches the bleed time (listed as review2-case2).
   * - Case 3
     - No bench entered power-down from the awake state.
     - binding
     - The startup bench ends with a power-down entry from the awake state.
     - ``startup`` rows ``powerdown_entry``, ``bbm_hg_drop``, ``bbm_wake_lead`` at every corner (sign-off).
   * - Case 4
     - The model drops kept cells whose skew value opposes their start-up value.
     - binding
     - The model keeps a cell whichever pass flipped it and counts its error against the enrolled value.
     - ``model/error_model.py`` counts each kept cell against s_i, whichever pass it agreed with
       (``tests/test_model.py``).
   * - Case 5
     - No one owns the power-down that must precede the enrolled fingerprint.
     - major
     - Every enrollment starts with SLEEP = BLEED = 1 for the swept minimum power-down time.
     - ``make pd-sweep`` after the flash clear (``doc/pd_sweep.md``, tt, draws 3 and 4: 78.2 us) sets the
       count of 157 us, with which the clear and skew benches power down; the other corners are not swept
       (listed as flash-clear-sweep), and the controller still holds a placeholder of 10 ticks (listed as
       review2-case5).
   * - R13
     - Simulation cost: startup 41 CPU-min at tt, skew about 2 h, so sign-off judged 1 row of 24.
     - major
     - The cause of the Newton failures was found (the first failed iteration leaves NaN at every node, and the
       kit's OSDI models restart each shorter step from it); a step governor over the wake, each sense, each
       write and each entry into sleep, and tolerances that only loosen. The power-down of the clear and skew
       benches takes paced steps of about a hundredth of the elapsed time. The tolerances were shown not to
       move the startup figures against a tight run at tt and ss_cold. The per-run targets are still missed
       after three recorded attempts (``doc/failures.md``, simulator notes).
     - Every transistor row judged by sign-off (README, section 4); per-phase cost in the README (section 5);
       ``benches/tolerance.py`` at tt and ss_cold (README, section 3); the clear bench's paced power-down
       against steps of at most 10 ns (README, section 3). The run-time targets are listed as
       run-time-startup, run-time-readpath, run-time-skew, run-time-clear, run-time-model and run-time-signoff.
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
     - The skew bleed and its row ``skew_node_lag`` went with the bleed tilt (R26); the clamp stays for the
       power-down. ``idle`` row ``powerdown_current`` at ff_hot with each block's share (sign-off). VDDP and the
       bitlines at most 0.29 and 0.14 mV at ff_hot in power-down (idle deck with the bitlines saved, design
       run, seed 1, before the flash clear).
   * - R16
     - The read-path fault reran the costliest row at ten runs.
     - minor
     - A short ``readpath`` bench at tt with its own row; the fault targets it.
     - Sign-off: the read-path fault caught by ``readpath_errors``.
   * - R17
     - The T_B sweep judged a cell by its state at T_B, not by the read after the wake.
     - major
     - Replaced by the tilted wake: the skew bench and the model's transistor mask read each cell 400 ns or
       more after its tilted wake, and the model's keep rule follows each cell's offset against the split.
     - ``skew`` row ``kept_fraction`` at tt (sign-off); ``model`` row ``model_kept_agreement`` at tt (sign-off).
   * - R18
     - The skew test's corner study looked at 85 C, where enrollment never runs.
     - major
     - The model's tilted wakes run at 27 C and 1.2 V on each corner's process, the enrollment point.
     - ``model`` at every corner on both samples (sign-off) and on draws 3 to 6 (``doc/model.md``, section 6):
       kept_pct, the splits and kept_agree_pct at each process.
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
     - Replaced by the tilted wake (R26, R27): the keep rule follows each cell's offset against the split, and
       the search over codes needs no further simulation (architecture, section 8).
     - ``model`` rows ``model_kept_agreement`` and ``model_mask_kept`` at tt (sign-off); ``doc/model.md``.
   * - R23
     - A controller-driven skew bench would run the whole enrollment, about 156 CPU-min.
     - major
     - A one-step entry of the controller at a given T_B; the skew bench uses it at the design T_B.
     - The entry is built and checked by ``ctrl`` (``controller_bench_failures``); the skew bench is not yet
       driven through it under d_cosim (listed as skew-cosim).
   * - R24
     - The model fault was planted in the bitcell schematic, which the extracted array replaces.
     - major
     - The fault goes in a schematic block that the model's runs still simulate: the tilt DAC's reference
       mirror, twice as wide (R33).
     - ``tests/faults/tilt_mirror_doubled.patch``, caught by ``model_mask_kept`` in the sign-off faults check.
   * - R25
     - The cell probes vanish on the extracted array, so every startup and skew run would void.
     - binding
     - The array's schematic is written flat, with the extracted layout's net names (``xr0c0_q``), so schematic
       and extracted runs probe the same nodes ``xdut.xarr.xr0c0_q``.
     - ``signoff sim signoff/cavrix.toml startup --corner tt`` with the array's layout key: every figure
       printed and met on the extraction (2026-12-25). The models configuration does not yet simulate the
       extraction in sign-off (listed as extracted-array-benches).
   * - R26
     - The bleed-based skew test keeps cells on their leakage: 29,759 and 30,411 ppm at tt, no cell kept at ss.
     - binding
     - The tilted wake (architecture, section 4): split pull-up rail, common tilt, the die's own code searched.
       The bleed stays as the power-down's discharge; the skew sink, its state and the T_B sweep went
       (``doc/failures.md``, skew test).
     - ``masked_error_rate`` at every corner on both samples and ``kept_fraction`` at tt (sign-off); the model on
       draws 3 to 6 at every corner (``doc/model.md``, section 6). The error row misses where drift sets it
       (R31), listed in ``signoff/pending``.
   * - R27
     - A tilt common to the cells is needed.
     - binding
     - ``cavrix_tilt``: a 6-bit current DAC through a 146 ohm poly resistor between VVDD and VVDDR, tied after
       the wake; the model's tilt gain k_i from a split bisection.
     - ``benches/blocks/tilt_tb.sp`` at tt, ss_cold and ff_hot (``doc/blocks.md``, section 4); the skew bench's
       split at the decision and its spread (row ``skew_split``); the tilt gain's spread printed by ``model``.
   * - R28
     - Written data survives the power-down for up to 92.7 ms.
     - binding
     - The flash clear at power-down entry (architecture, section 3), and the controller's count from the sweep.
     - ``clear`` bench, row ``clear_stored_cells`` at every corner on both samples (sign-off); ``make pd-sweep``
       (``doc/pd_sweep.md``, tt, draws 3 and 4). The wordlines' fall leaves a residue that decays through
       leakage: at tt the count of 157 us clears every cell on draws 3 to 6, at ss_cold 9 cells keep their
       stored value on draw 3 (design runs, README, section 4; listed in ``signoff/pending``).
   * - R29
     - The drawn cell leans in a pattern that the layout gives away.
     - binding
     - A point-symmetric cell (architecture, section 9).
     - Not built in this landing; listed as array-systematic-offset.
   * - R30
     - A flash clear from VDD would fight the wordline drivers.
     - major
     - The clear runs while VDDP is up, through the drivers themselves (nand2_2 with the clear input), and the
       wordlines fall before the periphery switch opens.
     - ``benches/blocks/power_tb.sp`` at tt, ss_cold and ff_hot (``doc/blocks.md``, section 5);
       ``powerdown_current`` at ff_hot with each block's share (sign-off).
   * - R31
     - The kept-share target breaks the error row under noisy reads and drift.
     - binding
     - N, the target and the design code from the model's weighted curve on draws 3 to 6 (8 reads a pass, 52%,
       code 27); success at the first code or at none is a failure; the drift study (``doc/drift.md``).
     - ``model`` prints drift_sigma_mv (2.6 to 3.0 mV on draws 3 to 6, 0.12 to 0.14 of the offset sigma against
       0.1, listed); ``tests/test_model.py`` covers the search's failure cases.
   * - R32
     - kept_agree_pct compared two different rules.
     - major
     - The transistor mask is compared with the noiseless rule, one read a pass, with each pass's own split.
     - ``model_kept_agreement`` at tt on both samples (sign-off).
   * - R33
     - A sign slip in the tilt cannot be caught.
     - major
     - The model fault is a size slip: the tilt DAC's reference mirror doubled.
     - ``tests/faults/tilt_mirror_doubled.patch``, caught by ``model_mask_kept`` (sign-off faults check).
