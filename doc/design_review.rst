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
       printing both. The model takes VA as the 90 MHz Fourier amplitude from its own lo_drive
       block run at each corner (model and iip3 benches).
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
       30% high. The model bench prints gain_error_db as a magnitude, and its tests check a model
       gain 1.5 dB low and 1.5 dB high.
   * - 4
     - test_en can power up high with no test clock, adding 3.75 uA DC to the photocurrent.
     - serious
     - The sequencer must have an asynchronous reset asserted at power-up that forces test_en
       low without a clock. Its reset test runs with the test clock stopped.
     - sequencer bench: the reset test in Icarus with the test clock stopped (sequencer_reset), and
       reset in every state in the self-checking bench (sequencer_bench).
   * - 5
     - The amplitude code between sequencer and injector has two natural readings.
     - serious
     - Code table: a1 a0 = 01, 10, 11 give 1.25, 2.5 and 3.75 uA, 00 gives none, en gates all.
     - injector_dc block run at each code (``make injector-sweep``) on transistors. The sequencer
       issues 01, 10 and 11 in turn, and its bench checks the model's IF amplitude in each step
       against its code (1:2:3 within 5 %). The testmode bench takes the codes from the sequencer
       through d_cosim at every corner.
   * - 6
     - The length of each test step is undefined, so a step can be too short to measure.
     - minor
     - Each step must last a fixed number of test-clock cycles, long enough at 50 MHz for
       settling plus several IF periods (at least 1 us), given in the datasheet and checked in
       the sequencer's bench.
     - The sequencer holds each step 50 test-clock cycles (1 us at 50 MHz). Its bench counts the
       cycles of each step, and the datasheet gives the timing.

Findings on the first cut and the revised plan
----------------------------------------------

The first cut was read as netlists and waveforms, and its supply-rejection deck was rerun in every
mismatch sample with one ideal stand-in at a time in a scratch copy. The plan was then changed
(a dc servo at the input, own wells for the core's input pairs, quieter core tails, a smaller core
offset), and the change was worked through once more by reading and hand calculation before any
circuit was drawn. Findings 10 to 14 come from the first cut, 15 to 19 from the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - With 2.4 uA of light the photodiode's DC flows through R_F, so each volt of gate ripple
       reaches the output as I_DC R1 R2 beta, and the DC at the core outputs is modulated by the
       core's supply-dependent gain. The lit rejection read 9.7 dB at slow.
     - serious
     - dc_servo sinks the photodiode's DC at the input and holds the differential DC at the core
       outputs near zero. The gate ripple keeps its own row for the correction current's path.
     - psrr lit and dark at both held extremes at every corner and in the mismatch run.
   * - 11
     - In mismatch the core turns supply ripple into a differential signal, through the body
       effect of input pairs whose wells sit on vdd and through tails with only 0.2 to 0.3 V
       across them. The first cut's notes put the whole failure on the gate drive.
     - serious
     - Each input pair in its own n-well on its source. Tails at L = 0.5 um with their gates
       filtered from the diode and held to vdd by 5.4 pF. Ten separate units a side in the first
       pair and four in the second, and longer bleeders, for a 3.7 times smaller offset.
     - psrr in the mismatch run, and the path table in the design notes. The tails still move
       21 %/V at DC and about 90 %/V at 20 MHz (core_block), against the plan's 10 %/V, and are
       the largest share in the worst sample.
   * - 12
     - The photodiode's DC and the core's offset put 100 to 200 mV of DC at the IF output.
     - minor
     - dc_servo removes both at the core outputs.
     - offset row (sigma of 20 samples, reported) and the servo_rails bench, which prints the DC
       that the servo leaves at the core outputs dark and at 2.4 uA.
   * - 13
     - A slow servo leaks a decaying DC into short DFT windows after every DC step.
     - serious
     - test_en holds the servo, so test steps settle at the core loop's speed. Normal-mode
       windows start from an operating point in which the servo has settled.
     - testmode at every corner with the servo held; servo_startup at every corner.
   * - 14
     - A0 is a third of the plan's, so the conversion gain at fast_hot has 1.3 dB over 4 kOhm.
     - minor
     - None required. A0 is 68 at typical and 48 at fast_hot after the core's revision.
     - conversion on the extracted core at every corner, with the schematic figure beside it in
       the README.
   * - 15
     - The servo's range is smaller than the offset correction it must supply, so samples rail.
     - serious
     - The steering pair has 8 uA of range either way about 4 uA pedestals, and the core's offset
       was cut 3.7 times, so the correction is about 0.2 uA sigma.
     - servo_rail_margin at every corner and servo_rail_margin_mismatch in the 20 samples, dark
       and at 2.4 uA (own rows, at least 20 mV of saturation margin on the integrator's output
       devices).
   * - 16
     - An integrator that powers up at one end of its range holds the core off or saturated
       until the servo recovers.
     - serious
     - The integrator capacitor is returned to the steering pair's reference, so the integrator
       starts at zero correction. settle_us also covers the IF tone's amplitude within 1 dB.
     - startup at every corner (settle_us now the latest of output common mode, LO swing and
       IF tone) and servo_startup (own row, 50 us).
   * - 17
     - The supply-rejection shares did not close, and the sinks' unequal output conductance
       with light was missing from them.
     - serious
     - Every path has a share in the plan. The sinks are self-cascoded and the steering pair has
       a tail on each side with its degeneration between the sources, because a shared tail splits
       its ripple in the ratio of the unequal currents.
     - path table in the design notes, measured at the worst corner and in the worst sample by
       runs that isolate one path at a time.
   * - 18
     - Raising A0 to the plan's 120 to 200 breaks the core's phase margin at the trough.
     - serious
     - A0 stays near 68 (48 at fast_hot). Any change of A0 is first checked with the loop bench
       at the trough at fast and fast_hot.
     - phase_margin at both extremes at every corner, on the extracted core.
   * - 19
     - Without the servo in the model, the model's supply rejection at 2.4 uA is far below the
       transistors'.
     - minor
     - The model takes the servo's range, steering gain, integrator gain and capacitance, offset,
       sink conductance and supply coefficient from dc_servo block runs, and holds it in test mode.
     - The model bench prints the model's supply rejection (dark and at 2.4 uA, gate drive held at
       each extreme) beside the transistors' psrr figure at every corner.

The tnet cell holds both halves of the T-network, so that their resistors can be interdigitated
in one array. Its nets and devices are those of the plan, so the change was not reviewed again.

Findings on the landed channel
------------------------------

A third review read the landed netlists, benches, measurement code and notes, made its own runs,
and tried the project from a fresh clone.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - Supply rejection with mismatch was run at typical alone. At slow_cold the worst of 20
       samples reads 29 dB, every failing sample lit at the crest near 0.3 MHz.
     - serious
     - The mismatch run is held at every corner. The design fix (servo sinks against the inputs'
       vdd/4 ripple, or the core tails) is open.
     - supply_rejection_mismatch at every corner: 26.9 dB at slow_cold and 33.8 dB at slow in the
       clean-clone run of 20ea48b, both on the pending list.
   * - 21
     - A voltage-only loop probe reads about 9 deg high, because the core's output impedance is
       0.17 to 0.20 of its load's near crossover.
     - serious
     - loop, cmloop and servo_loop inject a voltage and a current at the break in two AC runs and
       combine them as T = (Tv Ti - 1) / (Tv + Ti + 2) (benches/measure.py, with tests of a known
       T at a source-to-load ratio of 0.2, both orders, the current's sign reversed and a missing
       file).
     - phase_margin, cm_phase_margin and servo_phase_margin at every corner. Each run also prints
       the voltage-only figure beside the combined one. The core loop reads 56.1 deg at slow_cold
       at the trough (65.9 deg with the voltage alone) in the run of 20ea48b.
   * - 22
     - The testmode bench held the servo's lit correction, so the test windows ran with the
       wrong DC through the T-networks.
     - serious
     - The external tone carries no DC, so the servo settles dark at the operating point and
       test_en holds the dark correction, as in production test.
     - test_mode_gain at every corner (0.23 to 1.00 %, slow_cold worst, in the run of 20ea48b)
       and ``make rated`` at the third step, which reads 1.04 % at typical and 3.13 % at
       slow_cold with the dark hold.
   * - 23
     - The triode margin used the saturated replica's threshold, 16 to 56 mV below M1's own.
     - minor
     - lodrive reads the threshold of a bench copy of M1 whose gate follows vg and whose source
       follows tmid through buffers, with 5 mV across it.
     - lo_triode_margin at every corner (22.3 mV at slow_cold in the run of 20ea48b), and lodrive
       at the ff, 0 C, wcs, 1.26 V crossing (16.5 mV).
   * - 24
     - The LO driver's current sources and cascodes leave saturation at slow and fast_hot.
     - minor
     - The top source is one wide pmos on its own diode without a cascode (top sits only 0.22 V
       below vdd at fast_hot), the pmos mirror runs at half its former overdrive, the cascode
       biases are re-split, the nmos cascodes widened and the limiter tail's base widened with
       its upper part 1 um long; the top source's diode copies the core current through a
       0.9 MHz low-pass (design notes, "LO driver in saturation").
     - lo_driver_saturation (lo_sat bench, 19 devices) at every corner: least VDS - VDSAT
       22.1 mV at fast_hot and 28.9 to 36.8 mV elsewhere, in the clean-clone run of 0298110.
       gate_supply_ripple falls from 0.55 to 0.15 V/V at fast_hot after four recorded attempts
       on the saturated driver and stays on the pending list.
   * - 25
     - With PDK_ROOT on an empty folder the make targets fail with messages that never name the
       kit.
     - minor
     - The Makefile's pdk target checks the kit's folders before anything is drawn or simulated
       and names PDK_ROOT.
     - tests/test_makefile.py runs `make gds` and `make signoff` with PDK_ROOT on an empty folder.
   * - 26
     - CI took 521 CPU minutes, which a 2-core machine cannot finish within 120 minutes.
     - serious
     - The core's extraction merged into the schematic's units, KLU for transient and AC decks,
       steps and run lengths measured against half the step, saved nodes only.
     - The clean-clone `.ci/run` of 20ea48b under `time`: 161.6 CPU minutes and 34.7 minutes on
       8 cores, with the table of CPU minutes by bench in the design notes.

Findings on the quadrature mode and the verification budget
-----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - Merging fingers alone brings an extracted run only down to the schematic's time, so the
       rows cannot fit 200 CPU minutes by that lever.
     - serious
     - The simulator's options (KLU), coarser measured steps and shorter transients as well;
       with the quadrature mode, reltol 1e-3 on the quad, quad_steps and testmode decks where
       their figures hold, the quadrature rows in one transient a corner, and the model's K_q
       printed rather than run as a row.
     - The table of CPU minutes by bench in the design notes: 165.0 CPU minutes in the
       clean-clone run of f0a5ff0, with the quadrature benches.
   * - 28
     - The start-up and testmode runs stay over the 15-minute bound for a single run.
     - serious
     - The start-up run keeps its 8 us and runs at 400 ps with reltol 1e-3, and reads its final
       values from a run that starts settled (finding 33), so its length no longer moves the
       figure. The testmode run keeps its 40 ps step, because
       80 ps stopped and 60 ps took longer, and gains from KLU and the merged core.
     - Their CPU minutes in the table of the design notes (4.4 to 4.6 and 9.5 to 10.0 minutes a
       run in the clean-clone run of 20ea48b; at most 4.5 and 6.9 in that of f0a5ff0, after
       lo_phase joined the channel and testmode took reltol 1e-3), and their figures against
       the former settings.
   * - 29
     - The mismatch run at every corner fails supply rejection at slow_cold.
     - serious
     - The worst sample at slow_cold was taken apart block by block and branch by branch: the
       servo's steering tails were in triode. vcr now comes from rppd, which gives them the
       headroom at slow_cold and keeps the integrator off its rail at fast_hot, and the bias
       block's mirrors stay saturated at slow, which took 4 %/V off every block's current. The
       core tails are not changed, and the plan's 40 dB is not reached.
     - supply_rejection_mismatch at every corner, 34.34 dB at worst (slow), and the path tables
       in the design notes.
   * - 30
     - The quadrature LO phase has no reference after a reset or a clock stop.
     - serious
     - lo_phase's counter takes rfclk, sampled on lo4x, for the first three edges after each
       rise of quad_en, lo4x runs while quad_en is high, and lo_iq is held low after the
       retiming flip-flop while quad_hold is low.
     - quad_steps at every corner over three starts (a first rise of quad_en, a second rise
       13.7 ns later in the lo4x cycle, an acquire), and in 20 mismatch samples at slow_cold,
       its worst corner; the planted select fault; ``make quad-window`` for the window of rfclk
       against lo4x.
   * - 31
     - The held servo keeps integrating at fast_hot through its open tail switch.
     - serious
     - The hold also pulls the integrator's output to vss and opens it from the capacitor
       through two switches in series whose middle node is parked on vcr, and the reference
       steering gate is held on an equal capacitor, so the two gates' oxide leakage moves
       both together. Held with the tail switch alone, the outputs moved 20.9 % in 10 us at
       fast_hot.
     - servo_hold_drift at every corner, and quad_amplitude_ratio at every corner; the
       attempts are tabulated in the design notes.
   * - 32
     - The phase calibration passes through the injector's clock path.
     - minor
     - The injector's block run prints the lag of its current's fundamental behind rfclk
       (iout_lag_deg, 9.5 to 12.6 deg over the corners), and the datasheet's calibration
       takes it out.
     - injector_dc at every corner.

Findings on the repaired benches
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - The start-up figure is read against a reference that is still moving: 4.3 us at 8 us
       against 4.7 us from 14 us on at slow_cold.
     - serious
     - The deck first runs 1.5 us from the operating point, where the servo has removed the DC,
       and the ramp run is read against that run's last IF periods.
     - startup at every corner, and a 16 us scratch run at slow_cold that reads the same 4.7 us.
   * - 34
     - Five budget levers were compared away from their row's worst corner.
     - minor
     - Each compared again at the worst corner of its row.
     - The table of levers in the design notes.
   * - 35
     - dc_servo's schematic carries no estimated wire loads.
     - minor
     - A wire load on every net of the servo, equal on inp and inn, before its figures were
       taken.
     - psrr, servo_loop, servo_startup and servo_rails at every corner with the loads in place.
   * - 36
     - The datasheet omitted the gain's LO level, the start-up ramp and tolerances, the quadrature
       phases' sense, and that the calibration holds at one temperature and supply.
     - minor
     - Each stated where it is read.
     - Documents alone, from existing runs.
