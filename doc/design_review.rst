Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan. Each
finding below has a failing case that was worked by hand, the fix taken into the plan, and the test or run
that covers it in this project. A run marked pending is not built yet, and the part that will bring it is
named. DR-47 is not a finding of the review: it came later from runs of the loop equations outside the
three corners.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 30 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR-1
     - high
     - The first filter (10 kOhm, 15 pF, 0.65 pF, 2 kOhm, 1 pF) put the second pole at 10.7 MHz. At
       400 uA and 250 MHz/V the phase margin was 48.7 degrees and the closed-loop bandwidth 7.5 MHz,
       outside both rows at every corner.
     - Crossover near 3.3 MHz with R1 6.8 kOhm, C1 30 pF, C2 0.8 pF, R3 2 kOhm, C3 0.3 pF at 360 uA and
       280 MHz/V, for 5.0 MHz and 65 degrees.
     - ``filter`` bench (AC run of the drawn filter values against the hand loop), rows
       ``filter_bandwidth`` and ``filter_margin``; ``tests/test_loopgain.py`` checks the arithmetic on a
       second-order loop. ``model`` rows ``bandwidth`` and ``phase_margin`` at every corner, on the
       filter's own netlist.
   * - DR-2
     - high
     - Kvco moves by up to 15 % over vctrl, 6 % over the output range and 4 % with the oxide corner, which
       takes the bandwidth to 3.8 to 6.4 MHz.
     - Varactor gates biased at staggered voltages that move with ``vvar``, which tracks the NMOS
       threshold, and a gain step in calibration that sets ``icp``. As built, the gates must sit about
       one threshold above vctrl, so the four taps run from ``vvar`` up towards vcc, about 200 mV apart.
     - ``vco`` prints Kvco at vctrl 0.4, 0.6 and 0.8 V at every corner. The logic bench checks the gain
       step's ``icp`` in its normal cases at both reference ends. ``model`` rows ``bandwidth`` and
       ``phase_margin`` take the worst over 245 to 255 MHz in 1 MHz steps at every corner, each case with the ``icp``
       that the gain step chooses.
   * - DR-3
     - high
     - A 256-cycle count resolves 31 MHz against an 80 to 90 MHz band step, so a tie can pick a band the
       loop cannot reach at ``ss_hot``.
     - Binary search on 256-cycle windows, then the band found and both neighbours on 2048-cycle
       windows, with a 14-bit Gray counter. Bands at equal distance are counted again on 4096 cycles.
     - Logic-bench cases ``tie_upper_tied``, ``tie_upper_clear``, ``tie_lower_tied`` and
       ``tie_lower_clear`` (bands at +0.7 and -1.99 counts, both orders and both sampling phases), row
       ``logic_bench``. The model sweep of the reference at ``ss_hot`` and ``ff_cold`` is pending (sweeps).
   * - DR-4
     - high
     - A count lock detector accepts a loop railed 5 MHz short, and ``locked`` then toggles.
     - Lock judged on phase by a window detector in ``pfd`` giving ``phase_ok`` within 250 ps.
     - ``pfd`` bench prints ``phase_ok`` at -300, -200, +200 and +300 ps, rows ``pfd_window_inside_early``,
       ``pfd_window_inside_late``, ``pfd_window_outside_early`` and ``pfd_window_outside_late`` at every
       corner. Logic-bench cases ``railed_5mhz`` and ``railed_0p5pct`` (``locked`` stays low) and
       ``drift_5mhz_hold`` and ``drift_0p5pct_recalibrate`` (loss of lock acts), row ``logic_bench``.
   * - DR-5
     - high
     - A whole-loop run started with vctrl at mid range starts up to 40 MHz off and has not settled
       after 400 ns.
     - An oscillator run finds the vctrl of 32 times the reference, the filter is preloaded to it, and
       the reference is placed 20 ps ahead of the first feedback edge. The run fails above 5 MHz of
       starting error.
     - ``loop`` prints ``start_error_mhz`` and ``start_phase_ps`` and starts the whole transistor loop
       this way at every corner, rows ``lock_wander`` and ``model_agreement``.
   * - DR-6
     - high
     - A three-level HBT latch does not fit on 1.5 V. The clock pair saturates at Vce = 0.08 V.
     - HBT latch pairs over an lv NMOS clock pair, driven AC-coupled, with the stack budget written in
       ``cml_div2``.
     - ``divider`` bench with the tank's drive at 7.3 and 8.7 GHz, rows ``divider_headroom``,
       ``divider_range_low`` and ``divider_range_high`` at every corner. The clock gates sit near 1.0 V
       rather than 0.75 V, which the first divider's 25 fF input budget asks for.
   * - DR-7
     - medium
     - The follower deficit moves the detector's trip points by about 40 mV over temperature against a
       50 mV code step.
     - ``ithr`` carries a temperature term so that the trip points stay within 15 mV of the window. The
       detector responds to the mean of the rectified swing, which the tank's common-mode second
       harmonic does not move, and its threshold ladder is fed from ``ithr``.
     - ``peak`` bench on the loaded tank (``osc_core``, ``coil_pi``, WCK buffer, first divider,
       ``vctrl`` held through the filter) in the band nearest 8 GHz, rows ``swing_trip_low`` and
       ``swing_trip_high`` at every corner. The fast process at 105 °C misses by 16.75 and 17.77 mV
       (``signoff sim signoff/pll.toml peak --corner ff_cold --at temp=105`` on commit e76ea2d, outside
       CI, extracted core) and is listed as open. ``model`` row ``calibration_code`` at every corner, with the detector's
       margin fitted from transistor runs at the corner.
   * - DR-8
     - medium
     - Comparators and logic acting on the same edge can leave the code one too high at ``ss_hot``.
     - Comparators clocked on the falling edge of ``clk_ctl``, outputs registered once before fan-out.
     - ``comparator`` bench, rows ``comparator_edge`` and ``comparator_decision`` at every corner.
       Logic-bench cases ``decision_0.0ns`` to ``decision_2.0ns``, row ``logic_bench``. The ``flow``
       bench, rows ``logic_setup`` and ``logic_hold``, with ``swing_lo`` and ``swing_hi`` constrained
       from the falling edge of ``clk_ctl`` (``flow/pll_ctrl.sdc``).
   * - DR-9
     - medium
     - The CPU plan did not add up: a 300 ns transistor run costs about 19 minutes.
     - Behavioural PFD and pump in the model, separate ``settle``, ``model`` and ``loop`` benches, and
       a measured transistor rate.
     - Every bench prints ``cpu_s``, and the CI log lists it for every bench and corner.

Review of the first loop
------------------------

The first transistor loop was reviewed against the plan from its netlists, benches and CI figures, and the
revised plan was read once more with the first oscillator's measured data.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 30 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR-10
     - high
     - The band was chosen at the safe code and AMP then lowered the tail current, which moved band 8 by
       +15 MHz at ``tt`` and band 4 by +26 MHz at ``ff_cold``, so about a fifth of targets locked
       outside the lock span.
     - A ``RECHECK`` state after ``AMP`` compares the band and both neighbours at the calibrated code on
       2048-cycle windows. The oscillator gain was raised to about 400 MHz/V and the safe code lowered
       to 10, which shrinks the shift.
     - ``vco`` prints ``safe_shift_mhz`` at every corner. Logic-bench case ``band_moves``, row
       ``logic_bench``. The ``model`` cold start with ``RECHECK`` at every corner, rows ``lock_time`` and
       ``calibration_code``.
   * - DR-11
     - high
     - A band chosen at one end of -40 to 105 °C kept only about 12 MHz of the lock span at the other,
       against a tank drift of 10 to 24 MHz.
     - Eleven varactors a side on four staggered taps give about 400 MHz/V, and the nominal pump current
       is 250 uA so that Icp·Kvco is kept.
     - ``vco`` row ``drift_room`` (at least 0 mV) at every corner, with the oscillator run at both
       temperature ends in both directions.
   * - DR-12
     - high
     - ``code_error`` was signed with an upper limit only, so a code one below the lowest passing code,
       or a failed calibration left at a low safe code, passed.
     - ``code_error`` is the magnitude of the difference, and the cold start fails when ``cal_fail``
       rises.
     - ``model`` row ``calibration_code`` at every corner; the bench fails when ``cal_fail`` rises.
       ``tests/test_model.py`` checks the figure with codes one above and one below.
   * - DR-13
     - high
     - 2048-cycle gain counts 29 counts apart, 9 % ``icp`` steps and 10 % local gain spread took
       Icp·Kvco to 0.79 to 1.23 of nominal.
     - ``icp[3:0]`` sets 0.7 to 1.4 of 250 uA in 16 equal steps (code 6 is nominal). The gain step
       counts on 8192-cycle windows with a 14-bit counter.
     - ``pump_static`` rows ``pump_match`` over all 16 codes and ``pump_linearity`` at every corner.
       Logic-bench cases ``gain_count_plus_2`` and ``gain_count_minus_2``. ``model`` rows ``bandwidth``
       and ``phase_margin`` at their worst case over counts 2 off either way, at every corner.
   * - DR-14
     - medium
     - The PFD's UP and DN drivers differed, giving 9 to 18 ps of skew, and the ``pfd`` bench drove
       ``fb`` through 50 Ohm.
     - UP and DN paths are identical device for device, with dummy switch loads. The PFD and pump
       benches take ``fb`` from a ``tspc_div4``.
     - ``pfd`` prints the pulse-width skew at every corner. ``pump`` rows ``static_phase_mismatch`` and
       ``ref_spur`` with 8 mismatch samples at every corner: 21.79 ps and -77.0 dBc at worst
       (``ss_hot``, schematic PFD and pump with the extracted core, the CI run of commit 5e8d241). ``settle`` row ``settle_static_phase`` and
       ``loop`` row ``static_phase`` at every corner.
   * - DR-15
     - medium
     - The safe code 24 gave 1.69 V differential peak at ``ff_cold`` during the band search, with open
       bank plates near 2 V.
     - The safe code is 10, the lowest with a start-up gain of 3.5 at ``ss_hot``.
     - ``vco`` rows ``safe_swing`` (at most 1.2 V), ``startup_gain`` and ``mos_stress`` at every corner.
   * - DR-16
     - medium
     - At ``ss_hot`` the tail DAC units ran at the edge of saturation and code 31 reached only 1.05 V.
     - ``vbase`` is 60 mV higher.
     - ``vco`` row ``dac_margin`` (at least 50 mV at code 31) at every corner.
   * - DR-17
     - medium
     - The ``vco`` bench forced ``vctrl`` with an ideal source, 11 MHz away from the closed loop, and
       ``lock`` hard-coded its band from it.
     - Benches drive ``vctrl`` through the loop filter. ``loop`` chooses the band and the code by the
       logic's rules with its own oscillator runs and the real peak detector.
     - ``vco``, ``loop`` and ``settle`` benches.
   * - DR-18
     - low
     - One reset held all dividers, and the band bits biased the bank plates through 20 kOhm straight
       from the logic supply.
     - ``pll_top`` has ``por_n`` for the reference divider and ``div_rstb`` for the feedback and count
       dividers. The band and code bits are re-driven and RC-filtered inside ``osc_core``.
     - ``vco`` row ``ripple_sideband`` (20 mV of 62.5 MHz ripple, at most -60 dBc) at every corner. The
       Icarus reset test, row ``logic_reset``.
   * - DR-19
     - low
     - The preset release was never simulated, and the down sources' gate shared charge with ``vbn`` at
       release.
     - A 2 pF hold capacitor on ``vbn``. The sources stay on through preset.
     - ``pump_static`` row ``pump_release`` (Icp within 5 % of its settled value at most 20 ns after
       release) at every corner.
   * - DR-20
     - high
     - At ``ss_hot`` the first oscillator's gain fell from 328 to 274 MHz/V between 0.6 and 0.8 V, so a
       gain step from the average set the loop 13 % low.
     - Gain flat within 8 % over the lock span, from the staggered taps. The gain step counts at 0.4,
       0.6 and 0.8 V and sets ``icp`` from the segment that holds the predicted lock point.
     - ``vco`` prints the gain at 0.4, 0.6 and 0.8 V and ``kvco_spread_pct`` at every corner. ``model``
       rows ``bandwidth`` and ``phase_margin`` with the ``icp`` of the gain step in every case.
   * - DR-21
     - high
     - The filter zero leaves a 125 ns closed-loop pole, so a transistor settle from 100 ps at every
       corner would run past 30 minutes a corner.
     - ``settle`` runs the fitted loop at every corner, and ``loop`` runs the whole transistor loop at
       every corner from a start near its settled phase, in lock, and ten reference cycles after a
       100 ps step.
     - ``loop`` rows ``lock_wander``, ``lock_ratio``, ``static_phase``, ``step_ratio`` and
       ``step_correction`` at every corner. ``loop`` fails when its last two ten-cycle means before the
       step differ by more than 0.5 ps. ``settle`` rows ``lock_settled`` and ``settle_static_phase`` at
       every corner, run until the error has stopped moving.
   * - DR-22
     - medium
     - The 60 MHz drift allowance had no room for the loop's offset from a forced ``vctrl``, and the
       gain was sized at ``tt``.
     - Allowance of 70 MHz, ``vctrl`` through the filter, ``drift_room_mv`` at each band's decision
       points one count either side, gain sized at ``ff_cold``.
     - ``vco`` row ``drift_room`` at every corner.
   * - DR-23
     - medium
     - An open switch with its plates at ``vdd`` and its gate at 0 V saw up to 1.68 V from gate to
       drain.
     - Open plates at 0.4 of ``vcc`` and closed ones near 0.1 V, biased inside ``osc_core``. Safe swing
       at most 1.2 V.
     - ``vco`` rows ``mos_stress`` (at most 1.32 V, bank switches, varactors and DAC at the calibrated
       code) and ``safe_swing`` at every corner.
   * - DR-24
     - low
     - Five ``vctrl`` points, the drift run at both temperature ends and the long loop runs took CI past
       its 30-minute aim.
     - The ``vco`` bench runs each temperature as its own job, ``loop`` finds ``vctrl`` with one short
       open run, and KLU is used on the loop's transients with the default solver as its fallback.
     - The CI log prints the CPU time of every bench at every corner.

Second review of the plan
-------------------------

A second reading of the plan, without simulation, found four cases. Each held for the plan and is taken up
by the first-loop fixes named below.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 30 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - SR-1
     - high
     - The band is chosen at the safe code and never checked again after ``AMP`` changes the tail
       current, so the loop can lock outside its span.
     - As DR-10.
     - As DR-10.
   * - SR-2
     - high
     - Codes chosen at -40 °C leave about 0.3 % of tuning for a warm-up to 105 °C.
     - As DR-11 and DR-22.
     - ``vco`` row ``drift_room`` at every corner, both ways.
   * - SR-3
     - high
     - A signed ``code_error`` with an upper limit passes a code that is too low and a failed
       calibration.
     - As DR-12.
     - As DR-12.
   * - SR-4
     - high
     - Two-count errors on 2048-cycle windows and coarse ``icp`` steps let Icp·Kvco leave the range that
       the bandwidth row allows.
     - As DR-13 and DR-20.
     - As DR-13 and DR-20.

Review of the drawn core
------------------------

The drawn core was reviewed from its extraction, the benches that simulate it and the CI run that
followed it. Each finding below names its fix and the test or run that covers it in this project.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 30 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR-25
     - high
     - When ``osc_core`` was drawn its ``cw_*`` wire loads were removed, but the loop configuration kept
       simulating its schematic, because Magic's netlist (2021 lv MOS, one a finger, 320 of them shorted
       dummies) ran the ``vco`` bench past its limit. The range, overlap and start-up rows then held on a
       netlist with neither wire loads nor extraction.
     - ``layout/merge_extracted.py`` writes the simulated netlist from Magic's: parallel fingers with the
       same nets, model and sizes as one instance with the kit's ``m``, shorted dummies dropped,
       ``rfmode`` fingers, resistors and capacitors kept as extracted. ``make draw`` and ``.ci/run``
       build it, and both configurations point ``osc_core`` at it. Transients of decks with the core run
       on KLU (``benches/core_op.py``).
     - ``tests/test_merge.py`` (parallel fingers with drain and source swapped, a shorted dummy, an
       ``rfmode`` pair, resistors and capacitors, a pair that only ``m`` keeps exact, an empty and a
       garbled input). The ``core_tone`` runs in bands 0 and 15 on both netlists (``doc/layout.md``).
       Every bench of ``signoff/pll.toml`` on the merged netlist.
   * - DR-26
     - high
     - On the extracted core the bands spanned 75 % of the schematic's, because the switch strips and the
       plate wires put up to 30.6 fF across an open switch, in series with its capacitors. No fixed
       capacitor covered both ends of the range with room.
     - Each switch's drain strips are strapped below it and its source strips above it, and each plate
       leaves on its own side, so no wire of one plate runs beside one of the other; the bank
       capacitors are 5 % larger, and ``xcf`` and the detector's thresholds are trimmed on the merged
       netlist.
     - ``vco`` rows ``range_low``, ``range_high``, ``band_overlap``, ``startup_gain`` and
       ``drift_room`` and the ``peak`` rows ``swing_trip_low`` and ``swing_trip_high`` at every corner
       on the extracted core. The ``bands`` bench
       (row ``band_steps``, an ``.ac`` band table), at which the ``bank_weights`` fault is aimed.
   * - DR-27
     - high
     - The ``lock`` run's settle check missed by 0.025 ps once the wire loads went. From a 20 ps start
       and a -0.21 MHz starting error the loop's slow mode (135 ns at tt) still moved 0.33 to 0.57 ps
       between the last two 10-cycle means at 300 ns.
     - The preload is refined until the starting error is at most 0.2 MHz, the bench is gated there,
       and the reference is placed at the settled phase that the bench's own PFD and pump runs predict
       (``Loop.static_phase``). The run goes on in two-cycle segments from 20 cycles until the drift is
       within 0.5 ps, for at most 40 cycles, and the drift is a row (DR-46).
     - ``loop`` at every corner, rows ``lock_wander``, ``lock_ratio``, ``static_phase`` and, at tt,
       ``power``; ``tests/test_loop.py`` (the static phase search).
   * - DR-28
     - medium
     - The logic's gain step was written twice, on continuous and on floored counts, and the two differed
       by one ``icp`` code in 1014 of 14014 line fits near ss_hot; ``lock`` and ``cycles`` ran at the
       nominal 6.
     - One rule, ``loop.gain_code`` on floored counts as ``rtl/pll_ctrl.sv`` reads them, for
       ``settle``, ``model`` and ``loop``, which runs the whole transistor loop at the ``icp`` it gives.
     - ``tests/test_gain.py``: the same counts through the function and through the RTL's gain step in
       Icarus (``tests/cases/tb_gain_step.sv``), including cases where the two old rules differed.
   * - DR-29
     - medium
     - The phase-step comparison took the transistor loop's settled value as the offset that best
       matched the model in the mean, so a constant 20 ps disagreement scored 0 %.
     - Each trajectory is taken from its own measured settled value, the mean over ten cycles before the
       step, from a start within 0.2 MHz near the predicted settled phase; the run fails when that mean
       still drifts by more than 0.5 ps. The model's pump is scaled by the pump's large-signal gain over
       the 100 ps beyond the settled phase, and the core's load on ``vctrl`` and the varactor gates'
       following are fitted from an ``.ac`` run of the loop deck.
     - ``loop`` at every corner, over 150 ns after the step, the comparison left out unless both
       trajectories cross their settled values within it; ``tests/test_model.py`` (a constant 20 ps offset shows as 20 ps,
       the settled value of a moving error fails, the core's elements of a known core are recovered, the
       first crossing of a ringing step in both signs, and a trajectory that does not cross fails).
   * - DR-30
     - low
     - The logic bench read only ``failures``, so a testbench whose checks were all skipped passed.
     - The testbench counts its cases, and the bench fails when ``checks`` or ``cases`` is missing,
       when no case ran, or when there are fewer checks than cases.
     - ``tests/test_logic.py`` (a known count, a missing count, zero checks, no case, fewer checks than
       cases, a garbled count); the ``logic`` bench prints both counts.
   * - DR-31
     - high
     - CI took 97 minutes on 8 cores against a 30-minute aim and a 120-minute landing limit, and the
       ``bank_weights`` fault reran ``vco`` at every corner.
     - The bank fault is aimed at the ``bands`` bench and the filter fault at the ``filter`` bench's AC
       run, ``lock`` and ``compare`` start near their settled phase, and the extracted core runs on KLU.
       The session that ``compare`` and ``settle``
       drive through ngspice's pipe lost its saves to its own ``delete all`` and kept every node, about
       9 GB for a ``compare`` run, so that the kernel killed runs and their slower retries timed out;
       the first segment now gives its saves after the delete
       (``doc/failures/session-saved-every-node.md``). The ``pump`` bench solves its loop deck's
       operating point once a sample and starts its runs from it on KLU, ``lock`` stops once its drift is
       within half its limit, and ``signoff/core.toml`` runs beside ``signoff/pll.toml``. CI is not
       inside 75 minutes after three recorded attempts (``signoff/attempts/review-DR-31.md``): the best
       landing CI took 86.2 minutes (commit 23fb180) and the landing CI of commit db7418e 109 minutes, with
       40052 CPU s that need 83 minutes on eight perfectly packed cores. The CI run of commit c2a7a5e took
       44540 CPU s, and the CI run of commit 7e78f65, which runs each loop bench's independent runs side
       by side, 109.5 minutes and 41786 CPU s. One ``loop`` bench now stands for ``lock``, ``cycles`` and
       ``compare`` and starts first; its CI run (commit c1a7bb6) took 156.2 minutes and 68049 CPU s on a
       machine about half as fast, and that of commit 86af1cf 125.8 minutes and 55601 CPU s. Their landing
       CI did not end within 120 minutes, so the commits from d6190c3 to 86af1cf did not land, and their
       work is in commit 3db119a. Every bench but ``loop`` now runs one ngspice at a time; the CI run of
       commit 5e8d241 took 58.9 minutes and 25997 CPU s, on a machine about 2.3 times as fast as that of
       commit 86af1cf (``review-DR-31`` in ``signoff/pending``).
     - The CI log ends with its wall time, the CPU of every bench run and the five longest
       (``tools/run_times.py``, ``tests/test_run_times.py``); ``tests/test_settle.py`` runs a two-segment
       session on an RC ladder and finds only the saved vector.
   * - DR-32
     - medium
     - The varactor taps' bias noise alone gives 0.36 to 0.64 ps of jitter at tt unfiltered, and a
       filter corner far below 100 kHz would leave the taps short of their level when ``BAND`` counts.
     - Each tap reaches its varactors through 319 kOhm and 1.35 pF inside ``osc_core``, every mirror of
       the string but the DAC unit's copy ``xmsn`` is 2 um long, and ``vvar`` has about 9 kOhm of source
       impedance instead of 34. The filters, the string and ``vvar``'s source together settle the taps
       with 0.78 to 1.0 us, about 160 to 200 kHz.
     - ``core`` row ``core_tap_settle`` (at most 1 mV 9.2 us after the bias steps on, extracted core,
       ``tests/test_taps.py``); ``noise`` at every corner gives the taps 0.077 to 0.090 ps (the CI run of
       commit 5e8d241) against 0.29 to 0.36 ps before the filters (that of commit 610ad9f); ``model`` row ``taps_start`` runs the cold start with the taps' settling.
   * - DR-33
     - medium
     - At ``icp`` 15 a one-sided pulse steers about 350 uA into ``idle`` against a 120 uA follower, so
       Icp ran up to 42 % low for about 60 ns during acquisition.
     - An idle hold stage on the follower's inputs, biased from vbn and pbias, sources and sinks 1.5 to
       2.7 times the top code's current, and ``idle`` holds 12.5 pF. The model's pump is still fitted
       to short pulses.
     - ``pump_static`` row ``pump_one_sided`` (at most 5 %) through one-sided trains at every code and
       three ``vctrl`` levels, with ``idle_drive_ratio`` printed (``tests/test_pump_static.py``); the
       ``pump`` bench prints the same ratio for each mismatch sample, which fell to 0.902 at ss_hot in the
       CI run of commit 5e8d241, so the fault stays open (``review-DR-33`` in ``signoff/pending``).

Review of the calibrated loop
-----------------------------

The loop with its calibration, jitter estimate, pump and CI figures was reviewed again, and the revised
plan once more against the measured CPU. A finding that is not built, or built in part, stands in
``signoff/pending`` under its ID.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 30 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR-34
     - high
     - Thin-oxide lv MOS in ``bias`` hold the whole 1.5 V rail, up to 1.575 V at ``ff_cold`` across
       gate, drain and bulk pairs, enabled and disabled, against the 1.32 V limit for lv MOS.
       ``mos_stress`` looks only at the core's bank, varactors and DAC.
     - Pending. No lv MOS terminal pair above 1.32 V in any block, the enable and start-up chain stacked
       or moved to the 1.2 V rail.
     - Pending: a stress row over every lv MOS of ``pll_top``, enabled and disabled, every corner, with
       ``vcc`` at +5 %.
   * - DR-35
     - medium
     - The jitter estimate takes the bias block's noise at the tail node as a current through the tail
       resistance, though it reaches the pair mostly as a voltage on ``vbase``, which the emitters
       follow.
     - Pending. Tail sources taken as the collector current they cause, ``vbase`` noise as FM through
       its measured sensitivity. Until then the documents give the tail term and the totals as upper
       bounds.
     - Pending: ``noise`` with the bias term split into its current and ``vbase`` paths.
   * - DR-36
     - medium
     - The pump's idle hold stage is headroom-limited. At ``fs``, 105 C, 1.14 V and ``vctrl`` 0.8 V it
       sinks 1.09 times the top code's current before mismatch, and a stronger mirror (commit c7de1ed)
       moved the pump's gain.
     - Pending. A linear idle stage that holds 1.25 times the top code at every corner and crossing
       with mismatch.
     - Pending: ``pump_static`` drive deck at the three corners and at ``fs`` and ``ff`` at 105 C and
       1.14 V with the mismatch seeds.
   * - DR-37
     - high
     - No planted circuit fault reaches a row of the model. The filter fault is aimed at the filter
       bench's hand loop, whose Icp and Kvco are fixed, and the bank fault at an ``.ac`` table.
     - Pending. A circuit fault fails a row of the ``model`` bench, which is made short enough for a
       fault to rerun it at every corner inside CI's time.
     - Pending: a ``[[fault]]`` that fails a ``model`` row.
   * - DR-38
     - medium
     - ``calibration_code`` is built from its own answer: the model's detector margin is a line through
       the transistor margins at the calibrated code and the code below.
     - Pending. The swing and detector margin fitted over every code measured in each band, the lowest
       passing code found by an independent transistor search, and the comparators delayed by the
       detector's measured settling.
     - Pending: ``model`` row ``calibration_code`` on that fit; a ``peak`` row on the detector's
       settling against 128 ns.
   * - DR-39
     - medium
     - The model's pump gain is a secant from the settled phase to 100 ps beyond it, the step that
       ``model_agreement`` applies, and the same large-signal secant scales the small-signal
       ``bandwidth`` and ``phase_margin`` rows.
     - Partly built. The small-signal rows take the pump's charge slope between runs 10 ps either side
       of its balance at each lock point. Pending: the charge against phase as a curve over about ±150 ps
       without the step's own amplitude, for the cold start and the step, which still take the secant.
     - ``model`` and ``bandwidth`` print the slopes (``pump_slope_gain_*``). Pending: the curve's points,
       and ``model_agreement`` with the step outside them.
   * - DR-40
     - high
     - CI took 100 to 120 minutes on 8 cores against the 120-minute landing limit. Sixteen bench runs
       repeated the calibration, ``lock``, ``cycles`` and ``compare`` simulated the same locked loop three
       times at tt, and ``compare``, the longest, started about 50 minutes in.
     - One script and two benches a corner: ``model`` runs the model, and ``loop`` starts the whole
       transistor loop in lock, takes the lock rows before a 100 ps step, the count and correction rows
       after it and the comparison over 150 ns. The locked rows come longest first, and the held feedback
       divider is left out of the oscillator-only runs.
     - The CI log's time table. Pending while CI is not inside 75 minutes on every machine of the kind:
       58.9 minutes in the CI run of commit 5e8d241, 125.8 minutes for nearly the same benches on a
       slower machine in that of commit 86af1cf.
   * - DR-41
     - low
     - Figures in this table and in the pending list did not come from the runs they named, and the
       README's results came from an older commit than the benches.
     - Every figure is taken from the CI run of the commit that lands it, and names that run.
     - A reading of the README, this table and the pending list against that run's figures.
   * - DR-42
     - high
     - With ``loop`` in place of three benches the runs still come to about 37,000 to 39,000 CPU s, and
       fifteen calibrations of about 470 s each remain.
     - Pending. A CPU budget for every bench run, summing to at most 30,000 s. The band from a short
       ``.ac`` table of the core corrected by one oscillator run, and the code from a few swing runs
       about the trip point. ``pump`` and ``vco`` cut the runs that no figure reads.
     - Pending: the CI log's time table against a budget table.
   * - DR-43
     - high
     - Faults run after every bench, so a fault aimed at ``model`` adds its three runs to the end of CI,
       and the ``loop`` run's serial path sets the wall time.
     - Pending. ``model`` at most 500 CPU s a corner with the taps' cold start in a bench of its own,
       and the ``loop`` run's serial path under 50 minutes.
     - Pending: start and end of each fault run in the CI log.
   * - DR-44
     - medium
     - ``correction`` divided the pump charge by Icp times the sum of the raw phase errors, which carry
       the settled offset, so a pump of gain 0.475 could read 0.505 and pass.
     - Each error is taken less the settled value, the ten-cycle mean before the step that the
       comparison uses.
     - ``loop`` row ``step_correction``; ``tests/test_loop.py`` (a matched pump about settled values of
       ±20 ps reads 1.0).
   * - DR-45
     - medium
     - A tap filter corner of 35 kHz (4.55 µs) leaves the top tap 164 mV short at 9.2 µs.
     - The taps' slowest time constant stays at or below about 1.3 µs.
     - ``core`` row ``core_tap_settle`` at every corner (``tap_tau_us`` 0.779 to 1.005 µs in the CI run of
       commit 5e8d241).
   * - DR-46
     - medium
     - A ``loop`` run that has not settled by its cap exits, and signoff discards every figure of that
       run, so seven met rows of the corner lose their figures at once.
     - The run takes the step after 40 cycles at most, prints every figure, and its drift is the row
       ``lock_drift``. A comparison that cannot be made leaves out its own figures, and the bench exits
       non-zero only when a simulation fails.
     - ``loop`` row ``lock_drift`` at every corner; ``tests/test_model.py`` (the comparison of a known
       step, and a model that has not settled or a trajectory that does not cross).
   * - DR-47
     - medium
     - About its balance the pump gives 0.94 to 1.19 times its static current per unit of phase, so at
       ff, 105 C and the upper supplies the loop reached 6.57 MHz.
     - Gain-step target 250 uA times 355.2 MHz/V.
     - ``bandwidth_fast_hot``, ``phase_margin_fast_hot``.
