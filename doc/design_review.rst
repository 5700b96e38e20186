Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan. Each
finding below has a failing case that was worked by hand, the fix taken into the plan, and the test or run
that covers it in this project. A run marked pending is not built yet, and the part that will bring it is
named.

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
       second-order loop. The ``model`` rows at every corner are pending (model).
   * - DR-2
     - high
     - Kvco moves by up to 15 % over vctrl, 6 % over the output range and 4 % with the oxide corner, which
       takes the bandwidth to 3.8 to 6.4 MHz.
     - Varactor gates biased at staggered voltages that move with ``vvar``, which tracks the NMOS
       threshold, and a gain step in calibration that sets ``icp``. As built, the gates must sit about
       one threshold above vctrl, so the four taps run from ``vvar`` up towards vcc, about 200 mV apart.
     - ``vco`` prints Kvco at vctrl 0.4, 0.6 and 0.8 V at every corner. The gain step and the ``model``
       runs at 245 and 255 MHz are pending (control logic, model).
   * - DR-3
     - high
     - A 256-cycle count resolves 31 MHz against an 80 to 90 MHz band step, so a tie can pick a band the
       loop cannot reach at ``ss_hot``.
     - Binary search on 256-cycle windows, then the two nearest bands on 2048-cycle windows, with a
       12-bit Gray counter.
     - Pending (control logic and its bench).
   * - DR-4
     - high
     - A count lock detector accepts a loop railed 5 MHz short, and ``locked`` then toggles.
     - Lock judged on phase by a window detector in ``pfd`` giving ``phase_ok`` within 250 ps.
     - ``pfd`` bench prints ``phase_ok`` at -300, -200, +200 and +300 ps, rows ``pfd_window_inside_early``,
       ``pfd_window_inside_late``, ``pfd_window_outside_early`` and ``pfd_window_outside_late`` at every
       corner. The logic-bench cases are pending (control logic).
   * - DR-5
     - high
     - A whole-loop run started with vctrl at mid range starts up to 40 MHz off and has not settled
       after 400 ns.
     - An oscillator run finds the vctrl of 32 times the reference, the filter is preloaded to it, and
       the reference is placed 20 ps ahead of the first feedback edge. The run fails above 5 MHz of
       starting error.
     - ``lock`` prints ``start_error_mhz`` and ``start_phase_ps`` at ``tt``. ``compare`` is pending (model).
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
     - ``ithr`` carries a temperature term so that the trip points stay within 15 mV of the window.
     - ``peak`` bench with the ``bias`` block's ``ithr``, rows ``swing_trip_low`` and
       ``swing_trip_high`` at every corner. ``calibration_code`` is pending (model).
   * - DR-8
     - medium
     - Comparators and logic acting on the same edge can leave the code one too high at ``ss_hot``.
     - Comparators clocked on the falling edge of ``clk_ctl``, outputs registered once before fan-out.
     - ``comparator`` bench, rows ``comparator_edge`` and ``comparator_decision`` at every corner. The
       logic-bench sweep of the decision delay and the flow's half-cycle constraint are pending (control
       logic).
   * - DR-9
     - medium
     - The CPU plan did not add up: a 300 ns transistor run costs about 19 minutes.
     - Behavioural PFD and pump in the model, separate ``settle``, ``model`` and ``compare`` benches, and
       a measured transistor rate.
     - Every bench prints ``cpu_s``, and the CI log lists it for every bench and corner.
