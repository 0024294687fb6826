Design review
=============

The plan was reviewed before any circuit existed, by working concrete cases through it and
recomputing its budgets. Nothing was simulated in the review. A second set of cases, also found
by reading the plan and the specification, was checked afterwards against the first circuits by
the shortest simulation that shows each one. Each case is kept below with its severity, the fix,
and the test or run that covers it. "Open" means the case still fails or its part is not built.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Hot with bcs resistors, R1 R2 beta falls to 0.35 of typical, so with a fixed VA the
       conversion gain falls below 4 kOhm.
     - serious
     - The limiter's tail comes from a constant-gm bias with rhigh resistors and rhigh loads, so
       VA_peak goes as 1/(beta R). A fifth corner, fast_hot, carries the case into CI.
     - conversion and lodrive at fast_hot in CI, and once at ss, 70 C, bcs, 1.14 V
       (``make crossings``). The conversion gain missed 4 kOhm there with R2 at 6 kOhm, and R2
       went to 7 kOhm. The constant-gm current goes as R^-1.45 rather than R^-2, so k1 follows
       one rhigh only in part (see the notes).
   * - 2
     - The stability case is the LO trough, where R_F is lowest, not the crest.
     - serious
     - lo_extreme = -1 is the trough. A capacitor across R1 is sized there.
     - loop at both extremes at every corner, with the crossover printed beside each margin.
   * - 3
     - With an AC-coupled LO, a loop or noise bench that holds the lo pin cannot reach the
       extremes, and would print the mid-LO margin at both.
     - serious
     - lo is DC-coupled into the limiter and biased on chip at vdd/2. The loop and noise benches
       hold lo through 50 Ohm at vdd/2 -+ 0.4 V and print V(vg) - V(tmid).
     - loop and noise print the held gate drive at both extremes and drive_error_pct, the
       difference of the held extremes against 2 VA_peak measured with the LO running, held to 10%
       by the project's own row loop_drive_extremes.
   * - 4
     - One VA stood for both the peak and the fundamental.
     - serious
     - VA is the 90 MHz Fourier amplitude of V(vg) - V(tmid), VA_peak is half its peak-to-peak.
     - lo_sweep block run (``make lo-sweep``) at 0.2, 0.4 and 0.6 V peak and at every corner,
       printing both. The model bench is not built yet.
   * - 5
     - The injector's capacitance on inp alone sets the supply rejection.
     - serious
     - The injector has an identical idle output (outd) on inn. The vcm divider is low-passed
       near 0.3 MHz.
     - psrr with the injector present and off, printing the worst frequency, and its 20-sample
       mismatch run. The injector_dc block run prints the capacitance of out and outd.
   * - 6
     - Two real poles cannot meet both the 10 MHz loss and the 100 MHz rejection.
     - minor
     - The first capacitor returns to the follower output (a unity-gain Sallen-Key section).
     - ifbuf_ac block run at every corner (``make ifbuf-sweep``).
   * - 7
     - The output clipped at slow_cold at the largest input.
     - minor
     - Rated input 2.4 uA with equal DC. Injector steps 1.25, 2.5 and 3.75 uA.
     - lodrive runs at the rated input at every corner. ``make rated`` runs the conversion at the
       rated input and testmode at the third step, at typical and slow_cold.
   * - 8
     - signoff renumbers extracted devices, so an @ reference to M1 fails once tnet is drawn.
     - minor
     - VTH is read from the LO driver's replica, which stays schematic.
     - lodrive reads @n.xdut.xch.xlo.xreplica.nsg13_lv_nmos[vth]. No block is drawn yet.
   * - 9
     - CI time.
     - minor
     - The offset deck is an operating-point run.
     - CI wall time is written in each closing note.

Second set of cases
-------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The start-up row passes with the constant-gm bias stuck at zero current, because it
       measures only the output common mode.
     - serious
     - The constant-gm bias has a start-up branch. settle_us is the later of the output common
       mode and the LO swing on V(vg) - V(tmid), from a supply ramp with every node at 0 V.
     - startup at every corner.
   * - 2
     - Supply rejection is measured in the dark, where ripple on the triode gate is not seen.
       At 2.4 uA DC each volt of gate ripple reaches the output through I_DC R1 R2 beta.
     - serious
     - psrr runs dark and at 2.4 uA DC, each at both gate-drive extremes, and prints the worst.
       The gate ripple is budgeted at 0.02 V/V up to 20 MHz and printed as gate_ripple_vv.
     - psrr at every corner and in the mismatch run. The case holds: the rows stay open after
       four recorded attempts on the LO driver (see the notes).
   * - 3
     - A signed gain error passes a maximum however low the gain is.
     - serious
     - The test-mode error is printed as a magnitude. The model's error will be printed the same
       way.
     - testmode at every corner. The unit tests of the measurement code check a gain 30% low and
       30% high. The model bench is not built yet.
   * - 4
     - test_en can power up high with no test clock, adding 3.75 uA DC to the photocurrent.
     - serious
     - The sequencer must have an asynchronous reset asserted at power-up that forces test_en
       low without a clock. Its reset test runs with the test clock stopped.
     - Not built yet (pending key ``sequencer``).
   * - 5
     - The amplitude code between sequencer and injector has two natural readings.
     - serious
     - Code table: a1 a0 = 01, 10, 11 give 1.25, 2.5 and 3.75 uA, 00 gives none, en gates all.
     - injector_dc block run at each code (``make injector-sweep``) on transistors. The sequencer
       is not built yet.
   * - 6
     - The length of each test step is undefined, so a step can be too short to measure.
     - minor
     - Each step must last a fixed number of test-clock cycles, long enough at 50 MHz for
       settling plus several IF periods (at least 1 us), given in the datasheet and checked in
       the sequencer's bench.
     - Not built yet (pending key ``sequencer``).
