Design notes
============

Each design failure met while building the channel is kept here with its cause and fix.
Figures come from schematic runs at the typical corner unless a corner is named.

Budgets reached
---------------

The plan's block budgets against the first cut, from schematic runs at typical unless a corner
is named. The channel figures come from the CI run of commit 2261b7b, the block figures from the
block runs in doc/runs, and A0 from a scratch deck of the core with the T-networks and an ideal
gate drive, which is not kept.

.. list-table::
   :header-rows: 1

   * - Budget
     - Plan
     - Reached
   * - core_amp A0
     - 120 to 200
     - 66 (46 at fast_hot, 79 at slow_cold), from a scratch deck of the core with the
       T-networks; missed, see below
   * - core loop phase margin at the trough, fast and fast_hot
     - 55 deg or more
     - 90.6 and 95.6 deg (loop bench)
   * - cmfb common-mode error
     - 15 mV or less
     - 5.6 mV (cmloop bench, output 305.6 mV against vcm 300.0 mV)
   * - CM loop phase margin
     - 55 deg or more
     - 82.9 to 92.2 deg over the corners (cmloop bench)
   * - lo_driver current, VA
     - 0.8 mA, VA 0.10 V
     - 0.25 mA, VA 0.100 V (lo_sweep)
   * - VA from 0.2 to 0.6 V of LO
     - within 10%
     - -9.4% to +1.7% (lo_sweep)
   * - if_buffer loss at 10 MHz, rejection at 100 MHz at fast, output common mode
     - 1.2 dB, 15 dB, 0.75 to 0.95 V
     - 0.52 dB worst, 25.4 dB, 0.79 to 0.90 V (ifbuf_ac)
   * - injector off current into out, capacitance match
     - 1 nA, 1 fF
     - 4.3 pA, 0.5 fF (injector_dc)
   * - bias current
     - 0.2 mA
     - 71 uA (injector_dc)
   * - conversion gain at the IF output
     - 7.5 kOhm typical, 5 kOhm fast_hot
     - 10.0 kOhm typical, 5.39 kOhm fast_hot (conversion bench)
   * - k1 over corners
     - 0.68 to 1.33 of typical
     - 0.54 (fast_hot) to 1.35 (slow_cold), taken as the conversion gain's ratio, because the
       constant-gm current does not go as 1/(beta R^2) and the core's loop gain falls hot
   * - supply current
     - 8.4 mA
     - 6.4 mA (supply bench)
   * - input noise at 100 MHz
     - 9 pA/rtHz in all
     - 4.6 pA/rtHz (noise bench, .noise estimate)

Margins of every row
--------------------

Every row of the channel's configuration and of the drawn blocks' own, with its worst figure, its
limit and its margin to the nearer limit (in the row's unit and in percent of that limit),
from the clean-clone ``.ci/run`` of commit 0298110. Every figure is extracted in the sense that
signoff gives it: the core amplifier, the CMFB and the T-networks from their layouts (the
core's fingers merged into the schematic's units) and the other blocks from their schematics.
No run with every block on its schematic was made, so there is no schematic column; the
crossing runs (doc/runs/crossings.rst) are schematic throughout but at other corners. The
thinnest margins are the LO driver's saturation (2.1 mV at fast_hot), the core loop's phase
margin (5.2 deg at the slow_cold trough), the supply rejection in mismatch (1.9 dB at slow) and
the core's DC gain (4.7 V/V at fast_hot); gate_supply_ripple is unmet and pending.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst (extracted)
     - Where
     - Margin
   * - conversion_gain_typical
     - 4000 Ohm min
     - 10434 Ohm
     - typical
     - 6434 Ohm (161 % of the limit)
   * - conversion_gain
     - 4000 Ohm min
     - 5616 Ohm
     - fast_hot
     - 1616 Ohm (40 % of the limit)
   * - phase_margin
     - 50 deg min
     - 55.24 deg
     - slow_cold lo_extreme=-1
     - 5.24 deg (10 % of the limit)
   * - cm_phase_margin
     - 50 deg min
     - 67.93 deg
     - fast
     - 17.93 deg (36 % of the limit)
   * - startup
     - 5 us max
     - 3.95 us
     - slow_cold
     - 1.05 us (21 % of the limit)
   * - lo_gate_headroom
     - 0 mV min
     - 216.5 mV
     - fast_hot
     - 216.5 mV
   * - lo_triode_margin
     - 0 mV min
     - 18.97 mV
     - slow_cold
     - 18.97 mV
   * - supply_rejection
     - 34 dB min
     - 38.58 dB
     - slow
     - 4.58 dB (13 % of the limit)
   * - supply_rejection_mismatch
     - 34 dB min
     - 35.9 dB
     - slow sample 20
     - 1.9 dB (6 % of the limit)
   * - test_mode_gain
     - 10 % max
     - 1.023 %
     - slow
     - 8.977 % (90 % of the limit)
   * - iip3
     - 5 uA min
     - 43.23 uA
     - slow_cold
     - 38.23 uA (765 % of the limit)
   * - iip3_stretch
     - 10 uA min
     - 43.23 uA
     - slow_cold
     - 33.23 uA (332 % of the limit)
   * - input_noise
     - 8 pA/rtHz max
     - 4.85 pA/rtHz
     - typical lo_extreme=1
     - 3.15 pA/rtHz (39 % of the limit)
   * - input_noise_stretch
     - 5 pA/rtHz max
     - 4.85 pA/rtHz
     - typical lo_extreme=1
     - 0.1499 pA/rtHz (3 % of the limit)
   * - supply_current
     - 12 mA max
     - 6.989 mA
     - typical
     - 5.011 mA (42 % of the limit)
   * - model_agreement
     - 1 dB max
     - 0.2912 dB
     - fast
     - 0.7088 dB (71 % of the limit)
   * - if_offset
     - reported
     - 1.346 mV
     - typical, sigma of 20 samples
     -
   * - sequencer_bench
     - 0 max
     - 0
     - typical
     - 0
   * - sequencer_reset
     - 0 max
     - 0
     - typical
     - 0
   * - flow_route
     - 0 max
     - 0
     - typical
     - 0
   * - flow_slack_slow
     - 0 ns min
     - 0.42 ns
     - typical
     - 0.42 ns
   * - flow_slack_fast
     - 0 ns min
     - 0.18 ns
     - typical
     - 0.18 ns
   * - loop_drive_extremes
     - 10 % max
     - 2.796 %
     - slow_cold lo_extreme=-1
     - 7.204 % (72 % of the limit)
   * - noise_drive_extremes
     - 10 % max
     - 1.185 %
     - typical lo_extreme=-1
     - 8.815 % (88 % of the limit)
   * - gate_supply_ripple
     - 0.02 V/V max
     - 0.1524 V/V
     - fast_hot
     - -0.1324 V/V (-662 % of the limit)
   * - lo_driver_saturation
     - 20 mV min
     - 22.08 mV
     - fast_hot
     - 2.078 mV (10 % of the limit)
   * - servo_phase_margin
     - 60 deg min
     - 71.92 deg
     - slow_cold lo_extreme=1
     - 11.92 deg (20 % of the limit)
   * - servo_startup
     - 50 us max
     - 13.41 us
     - slow
     - 36.59 us (73 % of the limit)
   * - servo_rail_margin
     - 20 mV min
     - 73.73 mV
     - fast_hot
     - 53.73 mV (269 % of the limit)
   * - servo_rail_margin_mismatch
     - 20 mV min
     - 53.65 mV
     - fast_hot sample 11
     - 33.65 mV (168 % of the limit)
   * - dc_gain
     - 45 V/V min, 120 V/V max
     - 49.71 V/V
     - fast_hot
     - 4.706 V/V (10 % of the limit)
   * - cm_balance
     - -5 mV min, 5 mV max
     - 0.3397 mV
     - fast
     - 4.66 mV (93 % of the limit)
   * - cmc_response
     - 5 V/V min
     - 12.15 V/V
     - fast_hot
     - 7.146 V/V (143 % of the limit)
   * - feedback_resistance
     - -2.5 % min, 2.5 % max
     - 2.345 %
     - fast_hot
     - 0.1549 % (6 % of the limit)
   * - feedback_mismatch
     - 0.1 % max
     - 0.04781 %
     - fast_hot
     - 0.05219 % (52 % of the limit)

Core amplifier gain per stage
-----------------------------

The first core, with PMOS pairs of 60/0.13 um at 1 mA a side and rppd loads to 0.3 V, gave
2.2 per stage and an A0 of 11. A resistively loaded stage has a gain of gm/ID times the voltage
across its load, and the pairs ran at 16 uA/um, where gm/ID is about 7. Wider pairs (120/0.13 um
in the first and third stage, 100/0.13 um in the second) raised gm/ID to about 9.4, and NMOS
sinks that take half of each side's current let the load resistor double for the same output
level. A0 is now 66 (36.4 dB) at typical, 46 at fast_hot and 79 at slow_cold. The plan's A0 of
120 to 200 with 2 GHz stage poles is not reachable with PMOS pairs at these output levels, since
the gain-bandwidth of one loaded stage is only a few GHz.

T-network feedback factor
-------------------------

With A0 near 25 the channel converted at only 2.1 kOhm at the core outputs. The T-network returns
only R3 / (R1 + R3) of the output to the input at low frequency (about 0.1 with the triode device
at 1.5 kOhm), and the 2 pF photodiode shunts the input above 15 MHz, so little of the 100 MHz
photocurrent flowed through the feedback network, where it is mixed. A MIM capacitor across R1
(14 x 14 um) lowers the feedback impedance at 100 MHz while R1 still sets k1 at 10 MHz, because
the mixing product is a current at the IF that flows through R1 at the IF.

Conversion gain at fast_hot
---------------------------

With R2 at its starting value of 3 kOhm the channel gave 5.5 kOhm at typical but 2.8 kOhm at
fast_hot. R2 was raised to 6 kOhm, which doubles k1 while the feedback factor at 100 MHz falls by
less, and the conversion bench read 9.3 kOhm at typical and 4.6 kOhm at fast_hot. The crossing
run at ss, 70 C, bcs, 1.14 V then read 3.85 kOhm, below the specification's 4 kOhm, so R2 went to
7 kOhm: 10.0 kOhm at typical, 5.39 kOhm at fast_hot and 4.30 kOhm at that crossing. R_F spans
about 50 to 130 kOhm over the LO cycle at typical, against 32 to 64 kOhm in the plan. Note that
each step of R2 also raises the channel's sensitivity to ripple on the gate drive by the same
ratio (see supply rejection).

IF buffer filter
----------------

rppd and MIM move the same way over corners, so the RC product spreads by about 1.5 times. Two
real poles held to 1.2 dB of loss at 10 MHz at the slow corner give at most about 14.5 dB of
rejection at 100 MHz at the fast corner. The first capacitor was returned to the follower output,
which makes a unity-gain Sallen-Key section with a pole pair near 29 MHz at a Q of about 0.75.
Note that the section's rejection above 100 MHz then depends on the follower's output impedance,
and that the core's output resistance is part of the pole pair.

IF buffer bias and level
------------------------

The follower's current sources left saturation at the slow corners with a 5 um diode, costing
0.3 dB, so the mirror widths were doubled. A 160 um follower put the output common mode at
0.748 V at fast_hot, below its 0.75 V floor, so the follower was narrowed to 110 um, which gives
0.79 to 0.90 V over the corners.

Bias mirrors
------------

A plain mirror of 2 um devices moved 18 to 32% between 0.3 V and vdd. Every output is now
cascoded, with the cascode gate from a resistor under a half-width cascode copy, which keeps the
bottom drains near 0.14 V. The reference loses V(iref) / 1 MOhm into the bench's source
impedance, 2.6 to 3.7%, so the bottom devices are wide and run in weak inversion to hold iref
near 0.3 V.

Injector measurement
--------------------

A half-maximum threshold picked up clock feedthrough spikes of about 7 uA for 0.2 ns on out.
Fixed windows clear of the clock edges read the peak current correctly. The spikes add about
0.5% to the fundamental.

LO driver
---------

The tmid buffer first drove the replica's source directly and had to carry the difference
between the replica and sink currents, which gave 40 mV of offset. It now drives the sink's gate,
with Miller compensation. A narrow limiter pair (L = 0.15 um) left only 0.17 V for the tail and
gave 60 mV of VA with 2.8 ns edges, so the pair became 40/0.5 um with a separate low-overdrive
tail diode and 1.9 pF on node top. The sink was too small for 130 uA at fast_hot with tmid at
0.25 V, which gave 10 mV of offset, so its width was doubled.

The constant-gm bias current goes as R^-1.45 rather than R^-2, so beta VA R falls to 0.78 of
typical at fast_hot instead of holding at 1. VA reads 139.6 mV at fast_hot and 71.3 mV at
slow_cold (lo_sweep, 0.4 V peak).

The loop and noise benches first read held gate-drive extremes 97 mV apart against a running
peak-to-peak of 173 mV (drive_error_pct 44%). The 90 kOhm lo bias hung off the limiter's ref
node, so holding lo at 0.2 V dragged ref down by 130 mV and put the tail device in triode, and
the tail's output conductance then moved its current from 70 to 89 uA between the two held
states, which shifted node top by 57 mV. lo and ref now have separate dividers of the same ratio,
both at 5/8 vdd, the tail is a self-cascode, its gate has 2.4 pF, and the pair is 16/0.3 um,
whose smaller gate capacitance also cut the LO feedthrough on top. drive_error_pct is now 3 to
4% in the loop bench at every corner.

The planted fault in the LO driver draws the limiter loads xrla and xrlb 0.7 um long instead of
1.4 um, which takes VA at fast_hot from 139 mV to 76 mV (lo_sweep) and the conversion gain there
from 5.76 kOhm to 2.92 kOhm, below the specification's 4 kOhm (conversion bench with the
extracted core, `signoff sim` at fast_hot on a copy of commit 0011719 with the patch applied). On the
saturated driver the same patch takes VA at fast_hot from 149 to 81 mV (lo_sweep) and the
conversion gain there to 2.69 kOhm (faults check of the clean-clone run of commit 0298110).

k1 against the gate drive
-------------------------

The k1 sweep moves VA from 32.1 to 148.2 mV at typical through testbench current sources in the
limiter, which hold the mean of V(vg) - V(tmid) between 457.5 and 460.8 mV. The conversion gain
rises from 3.62 to 15.53 kOhm, and the least-squares line gives 10.29 kOhm per 100 mV with
0.49 kOhm at zero VA. The gain is not straight in VA, however. The gain per millivolt of VA falls
steadily from 113.0 to 104.8 Ohm across the span (7.2 %), so the line misses the smallest point by
4.5 % and the nominal point (10.64 kOhm at 97.0 mV) by 1.6 %. Over the same span the trough falls
from 129 to 33 mV above the replica's threshold. Near the threshold the shunt conductance departs
from a straight line in gate voltage, which would bend the gain this way, but no run has separated
that cause from others. The figures come from
`make k1-sweep` on commit a3fb769, with the core amplifier, its CMFB and the T-networks extracted
and the other blocks on the schematic.

Supply rejection of the first cut
---------------------------------

The first cut had no dc servo. Dark, the differential output moved less than -60 dB per volt
of supply up to 20 MHz. With 2.4 uA of photocurrent, every volt of ripple on the triode device's overdrive reaches the output
as I_DC R1 R2 beta, about 1.1 V with R2 at 7 kOhm, so the gate drive must hold its overdrive
within about 0.018 V per volt of supply up to 20 MHz. It did not, and the attempts on the LO driver alone, each with the psrr bench's worst figure over the lit and
dark cases and both held extremes:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Rejection at typical
     - Worst corner
   * - first cut
     - limiter on an uncascoded constant-gm bias
     - 25.8 dB
     - not run
   * - 1
     - separate lo and ref dividers, self-cascode tail
     - 18.7 dB
     - 12.1 dB at slow_cold
   * - 2
     - low-voltage cascodes on the constant-gm mirrors and the top source, PMOS gates decoupled
       to vdd
     - 17.1 dB
     - 10.0 dB at slow
   * - 3
     - 5.3 pF on node top and 2.4 pF on the cascode gate, after the path was traced
     - 22.2 dB
     - gate drive 0.30 V/V at slow and 0.53 V/V at fast_hot in the block bench
   * - 4
     - top under feedback from the tmid amplifier, replica as a follower on clean NMOS currents
       (a scratch cell, not adopted)
     - overdrive 0.018 V/V in the block bench
     - overdrive 0.067 V/V at slow and 0.26 V/V at fast_hot

The second attempt cut the gate ripple at DC at typical from 0.15 to 0.05 V/V, but not at 5 to
20 MHz, nor at slow and fast_hot, where the top source has only about 0.3 V at 1.14 V. Holding the
channel's vcm at a fixed level for one run changed nothing, so the ripple is made inside the LO
driver rather than by tmid following the output common mode. Part of the ripple on
V(vg) - V(tmid) is M1's body effect, which the replica copies on purpose, so the lo_psrr block
bench also prints the overdrive ripple with that part taken out.

Zero-volt sensors on every branch at node top then traced the ripple to the replica current. The
top PMOS source and its cascode have only 0.28 to 0.33 V below vdd, so their current follows
vdd - top by 10 to 17 uA/V even with ideal gate drive (66 uA/V at 10 MHz), and that current runs
through R_T and the replica. At fast_hot the limiter tail is also near triode. A 3.7 pF capacitor
from the mirror gate to vdd cut the ripple further but stopped the constant-gm start-up at
slow_cold, so it was taken out again. The remaining path needs the replica current taken out of
the top source, which is a change of structure.

The fourth attempt made that change in a scratch copy of the cell: the replica became a source
follower on a clean sink, R_T carried a copy of the tail current, and the tmid amplifier drove the
PMOS that feeds top, with about 18 pF on top for the dominant pole (75 to 86 deg of margin at
four corners). It held the overdrive ripple to 0.018 V/V at typical and 0.016 V/V at fast and
slow_cold, but at slow and fast_hot only about 0.26 V is left between vdd and top, the top
source's cascode sits in triode and the loop gain falls to 11 to 23 dB, so it was not adopted.
Two failures on the way: the replica's drain on vdd rose 0.67 V/V and its drain-induced threshold
shift took 12.5 mV/V off the trough, so its drain went on top; and the amplifier's tail, biased
from the PMOS mirror gate, carried that gate's ripple above 1 MHz straight into top until its gate
was filtered to vdd. The next step is a single wide top PMOS with a gain stage ahead of it, and
more headroom for top at 1.14 V.


These notes first put the whole failure on the gate drive. That was wrong. Runs of the psrr deck
with one ideal stand-in at a time showed four paths: the photodiode's DC through R_F and at the
core outputs, the body effect of core input pairs whose wells sat on vdd, core tails with only
0.2 to 0.3 V across them, and, once the DC is taken out at the input, the offset-correction
current through the T-networks moved by the gate ripple. The gate drive alone is the last of
these, and with the dc servo in place it is the smallest (see below).

LO driver in saturation
-----------------------

The lo_sat bench holds the LO at each extreme in the whole channel, dark and at 2.4 uA, and
prints VDS - VDSAT (the model's own vdss) of every current source and cascode of the LO driver;
the own row lo_driver_saturation asks for 20 mV at every corner, as the servo's rail row does.
Self-cascode bases run below saturation by design and are left out. On the landed driver
(commit b335156) the least margins were -41 mV at typical, -131 mV at slow, -27 mV at fast,
-27 mV at slow_cold and -202 mV at fast_hot. At slow the top source's cascode had -131 mV, the
top source -79 mV, the limiter tail's upper part -60 mV at the trough, the constant-gm nmos
cascode -30 mV and the pmos mirror -31 mV; at fast_hot the same devices read -202, -144, -112,
-147 and -49 mV. The pmos mirror ran at 0.31 V of overdrive (8/2 um at 13 uA at slow), so
its VSG of 0.68 V put npg low enough to starve the nmos cascodes below it, and its own VDSAT of
0.28 V was more than the 0.25 V that the cascode bias left it.

The crest of vg is node top, and top must sit at tmid + VTH + 70 mV + 2 VA_peak: 0.86 V at slow
and 0.92 V at fast_hot, where VA_peak is largest. That leaves 0.27 and 0.22 V for whatever feeds
top, too little for a source and a cascode. Because the cascode sat in triode, the landed top
source delivered less than its design current at fast_hot, and the limiter tail less than its
own; the replica current, the trough and VA all followed. The changes, each from the lo_sat
table:

- The pmos mirror of the constant-gm core and its copies are 4 times wider (32/2 um), for about
  0.15 V of overdrive; the mirror cascodes are 64/1 um and the cascode-bias resistor 11 kOhm, so
  that vbp splits the pmos room between mirror and cascode at every corner.
- The top source is one wide pmos (940/2 um) without a cascode, on its own diode (80/2 um, the
  same 10 um fingers) fed by an nmos copy of the core current. Its VDSAT of 0.17 V at fast_hot
  sits inside the 0.22 V of room.
- The nmos cascodes xmnc1 and xmtnc are 32/1 um for a lower VDSAT, xmnc2 64/1 um, and the
  nmos cascode-bias resistor 4.5 kOhm, which splits the room of mn1 and its cascode.
- The limiter tail's base is 96/3 um and its reference's 16/3 um, so that tailmid falls to about
  0.1 to 0.2 V, and its upper part is 192/1 um (reference 32/1 um), which keeps 24 mV at the
  trough at fast_hot.

lo_sat on the final cell reads 19 devices: every current source and cascode of the constant-gm
core and its cascode biases, the limiter's tail and its reference, the top source and its
diode copy, and the tmid buffer's tail and sink. Least margin (schematic, ``signoff sim`` at each
corner): 34.8 mV at typical, 29.5 at slow (the tmid buffer's tail), 36.8 at fast, 28.9 at
slow_cold (the nmos mirror under npg) and 22.1 mV at fast_hot (the constant-gm cascode xmnc1;
the top source has 39 mV and the tail's upper part 24 mV there). Widening xmnc1 alone, without the bias resistor re-split, took it to -9 mV at
fast_hot: a wider cascode lowers its own VGS and so its own VDS.

The first clean-clone run of the change (commit 40a1695) failed loop_drive_extremes: the held
extremes of the gate drive spanned 97.6 mV against 114.9 mV running at slow_cold (15.1 %, against
10 %), and 6.2 % at typical. The running crest sat 12 mV above the held one. With the base four
times wider the self-cascode's output resistance had fallen, so the tail current stepped
between the two held LO states (the tail node moves 0.3 V between them), the replica current
took the difference and top moved with it. The upper part at 1 um instead of 0.5 um (same W/L)
brought the error to 2.8 % at slow_cold and 1.2 % at typical (loop bench, scratch copy); a
narrower base instead (60/3 um) left 10.5 % at slow_cold and only 2 mV of saturation at fast_hot,
and both together (72/3 um) took the core loop's phase margin at slow_cold to 49.4 deg.

With the top source at its design current, VA at fast_hot rises from 139.6 to 149.1 mV
(lo_sweep) and the trough at slow_cold comes 3 mV closer to M1's threshold: lo_triode_margin
reads 19.0 mV there (lodrive, extracted core, was 22.3 mV). VA at typical falls from 97.0 to
94.4 mV (make model-params), and the conversion gain with it from 10.67 to 10.43 kOhm. One mismatch sample of the psrr run at fast_hot did
not converge on an intermediate cut of the cell (the crest operating point, sample 20; a
transient ramp of the LO to the crest settles on a sane state, and three of four small changes
of size converge); the final cell converges in every one of the 100 samples.

Gate ripple on the saturated driver
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The own budget of 0.02 V/V on V(vg) - V(tmid) stays out of reach. The lo_psrr block bench reads
the worst over DC to 20 MHz at both held extremes; the landed driver read 0.067 V/V at typical,
0.309 at slow, 0.050 at fast, 0.046 at slow_cold and 0.538 at fast_hot. Shares are taken in scratch copies of the
block bench that are not kept: every part of the driver on a quiet copy of vdd but the one named
(its gates then follow vdd as the real ones would), or only the named part on the quiet copy.

.. list-table:: Gate ripple of attempt 6 (V/V, worst over DC to 20 MHz, trough / crest)
   :header-rows: 1

   * - Part left on vdd
     - typical
     - slow
     - fast_hot
   * - none (the tmid ripple that the bench applies)
     - 0.061 / 0.060 at 20 MHz
     - 0.060 / 0.060
     - 0.059 / 0.059
   * - constant-gm core, cascode biases, limiter tail source
     - 0.081 / 0.059
     - 0.082 / 0.060
     - 0.088 / 0.059
   * - ref and lo dividers
     - 0.089 / 0.060 below 0.6 MHz
     - 0.105 / 0.060
     - 0.106 / 0.058
   * - top source alone, its gate following vdd
     - 0.055 / 0.042
     - 0.071 / 0.059
     - 0.132 / 0.104
   * - top source with its diode and gate capacitor
     - 0.140 / 0.133 at 4.5 MHz
     - 0.153 / 0.143
     - 0.248 / 0.215
   * - tmid buffer's pmos sources
     - 0.061 / 0.060
     - 0.060 / 0.060
     - 0.059 / 0.059
   * - every part (as built)
     - 0.078 / 0.137
     - 0.090 / 0.149
     - 0.177 / 0.208

The first row is a floor of this bench: it moves tmid by 0.05 V/V above 2 MHz, as the channel's
tmid moves, and vg cannot follow it there because top carries several picofarads. The largest
path is the top source's gate: its drain-gate capacitance ties ntg to top, which is quiet
against vdd, so ntg stops following vdd above about 1 MHz, and gm times the impedance at top
(about six) turns every millivolt of VSG error into six at vg. The dividers move the tail node
by 5/8 of the ripple, which moves the tail current at the trough below 0.6 MHz.

.. list-table:: Attempts on the saturated driver (lo_psrr, worst of trough and crest, V/V)
   :header-rows: 1

   * - Attempt
     - Change
     - typical
     - slow
     - fast_hot
   * - landed
     - cascoded top source on the mirror gate, in triode at slow and fast_hot
     - 0.067
     - 0.309
     - 0.538
   * - 5
     - one 470/1 um top source on its own diode, 1.2 pF from its gate to vdd
     - 0.225
     - 0.237
     - 0.311
   * - 6
     - top source and diode 2 um long (twice the gate-source capacitance per unit of
       drain-gate), 5.4 pF from the gate to vdd, after the first path table
     - 0.137
     - 0.149
     - 0.208
   * - 7a
     - four times the diode's current, for a lower impedance at ntg (not adopted)
     - 0.147
     - 0.161
     - 0.225
   * - 7b
     - 8 pF of pmos gate oxide from ntg to vdd (adopted)
     - 0.110
     - 0.124
     - 0.178
   * - 8
     - the diode's copy of the core current through a 0.9 MHz low-pass on its gate (140 kOhm,
       1.35 pF), after the second probe below (adopted)
     - 0.077
     - 0.084
     - 0.135

Attempt 7a made it worse, and the reason was read wrongly at first. The path table above put the
top source's group down to its drain-gate overlap (0.37 pF to top, which is quiet against vdd).
A second probe on the cell of attempt 7b replaced the diode's nmos copy of the core current by an
ideal current of the same value: the crest ripple fell from 0.111 to 0.075 V/V at typical and
from 0.164 to 0.133 V/V at fast_hot, and the worst frequency moved from about 2 MHz to 8 to
12 MHz. So near 2 MHz the largest share was the core current's own supply ripple, copied into
the diode and so onto the top source's gate; a stronger diode (7a) only let more of it through
the gate capacitors. Attempt 8 filters the copy at its gate and reaches almost the ideal
figure (0.077 and 0.135 V/V); without the 8 pF of attempt 7b the 10 MHz path, the overlap, comes
back (0.106 and 0.169 V/V), so both stay.
Each attempt was also to be judged by supply_rejection_mismatch at fast_hot, where the landed
driver was the first supply path (35.91 dB in the worst of 20 samples). Attempt 5 and 7a were
not run in mismatch. In attempt 6 one of the 20 samples at fast_hot (sample 20) found no
operating point at the LO crest, so that corner gave no figure; attempt 7b read 37.66 dB there
(and 37.03, 35.80, 38.08 and 35.79 dB at typical, slow, fast and slow_cold), the cell of 7b with
the tail change 37.85 dB, and attempt 8 37.75 dB (``signoff sim`` psrr runs of scratch copies,
then the clean-clone runs). Each added device reorders the fixed-seed draws, so every figure is
the worst of its own 20 samples.
The final cell (attempt 8, with the nmos cascodes re-split and the tail's upper part 1 um long)
reads 0.077 at typical, 0.084 at slow, 0.079 at fast, 0.071 at slow_cold and 0.135 V/V at
fast_hot in lo_psrr. The worst corner falls from 0.54 to 0.14 V/V and typical rises from 0.067 to
0.077 V/V. What is left is the bench's floor, where vg does not follow tmid above 2 MHz, the
overlap path near 10 MHz, and at fast_hot the top source alone (0.13 V/V with its gate following
vdd, as its VSD moves); a cascode would answer the last two but the 0.22 V of room at fast_hot
does not allow one, so a regulated top on the now saturated pmos is the next step.

The channel's rows judge the change (clean-clone ``.ci/run`` of commit 0298110, core, CMFB
and T-networks extracted). gate_supply_ripple reads 0.076, 0.089, 0.076, 0.072 and 0.152 V/V at
typical, slow, fast, slow_cold and fast_hot, against 0.085 to 0.548 V/V before (0.108 to
0.181 V/V after attempt 7b, in the clean-clone runs of 892c019 and 01b89b6). The worst mismatch
sample of supply_rejection_mismatch reads 36.90 dB at typical, 35.90 at slow, 37.72 at fast,
36.61 at slow_cold and 37.75 dB at fast_hot, where the LO driver had been the first supply path
(before the change 36.95, 36.19, 37.78, 36.58 and 35.91 dB; after attempt 7b, with other draws,
37.23, 36.26, 38.26, 37.16 and 37.85 dB). The nominal supply_rejection is 38.58 dB at slow
(39.24 before), the lit crest at 0.2 MHz, which the servo sets.
servo_rail_margin_mismatch now runs at fast_hot as well as typical and reads 53.7 mV there
(sample 11) and 90.8 mV at typical. The core loop's phase margin at the slow_cold trough is
55.24 deg (56.18 before), the lower trough giving a lower R_F.


The crossing runs (``make crossings`` at 55956da, whose working tree differed only in the
gain-supply record, schematic, doc/runs/crossings.rst) hold the LO rows at the
ff, 0 C, wcs, 1.26 V crossing: gate headroom 461 mV, triode margin 14.6 mV (16.5 mV before the
change) and conversion gain 15.5 kOhm. At ss, 70 C, bcs, 1.14 V, where VA_peak is largest and
the crest of vg reaches 0.99 V, lo_sat reads -57 mV on the tail's upper part at the trough,
-33 mV on the top source and -7 mV on the constant-gm cascode xmnc2: that crossing lies outside
the corners that the row is judged at, and there the top source has only 0.15 V of room. The
servo's rail margin there is 62.6 mV.

Supply rejection with the dc servo
----------------------------------

dc_servo senses the core outputs through 200 kOhm and a 0.1 uA integrator, whose 8 pF capacitor
returns to the steering pair's reference so that it powers up at zero correction. The integrator
steers 8 uA between two self-cascoded sinks on inp and inn, and two 4 uA pedestals from vdd give
back to each input what its sink takes at rest, so no servo current flows through the
T-networks in the dark. The sink gates are filtered at about 2 MHz to keep the mirror noise off
the inputs. The loop crosses over at 34 to 132 kHz with 71 deg or more of margin at every
corner and both LO extremes (servo_loop on the schematic core at commit aad1c03; the extracted run of commit 3d67736 reads 71.2 deg and 33 to 130 kHz).

The servo's own first cut had one 8 uA tail under the steering pair and plain long sinks. It read
35.4 dB at typical and 17.9 dB at slow_cold, worst with light at the crest near 0.2 MHz, above
the servo's crossover and below the vcm filter's 0.3 MHz. Scratch runs with one ideal part at a
time found the cause. With light the two sinks carry unequal currents, so their unequal output
conductances turn the inputs' common-mode ripple (vdd/4 below 0.3 MHz) into a differential
current, and a shared tail splits its own supply ripple in the ratio of the unequal currents. An
ideal tail took slow_cold to 37.4 dB and typical to 39.7 dB. The sinks and their diodes became
self-cascodes (8/8 um under 16/1 um), and each side of the steering pair got its own tail with
the 20 kOhm degeneration between the sources.

The integrator's output level also matters, though not for the reason first given here. Raising
vcr by 30 % took slow_cold from 38 to 22 dB, which was put down to the integrator's unequal drain
voltages. The later probes below show the cause: vcr sets the steering pair's source voltage, and
every millivolt on vcr comes off the 4 uA tails' headroom. vcr was 1 uA into a 200 kOhm rhigh,
which spread from 0.18 V at fast_hot to 0.33 V at slow_cold, so the tails sat in triode at
slow_cold while the integrator's lower rail had only 28 mV at fast_hot. vcr now comes from a
220 kOhm rppd and lies between 0.23 and 0.26 V at every corner.

Paths at the worst corner and the worst sample
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each share is the change in the worst differential output per volt of supply, DC to 20 MHz, lit
and dark at both held extremes, when one part is made ideal in a scratch copy that is not kept:
the core tails replaced by ideal current sources, the LO driver or the dc servo fed from a quiet
1.2 V source of their own, the input pairs' wells put back on vdd. The worst nominal corner is
slow and the worst sample of the 20 at typical is sample 14. The runs are psrr decks on the
schematic with the T-network and the CMFB extracted, at the design of the last attempt below.

.. list-table::
   :header-rows: 1

   * - Path
     - Plan's share
     - slow, nominal
     - typical, sample 14
     - How it was taken
   * - Light, after the servo
     - 1 mV/V
     - 11.3 mV/V lit against 0.5 dark
     - 18.7 lit against 14.5 dark
     - lit and dark runs of the same deck (includes the servo's share)
   * - Pair wells
     - 1 mV/V
     - none, removed (0.0 if undone)
     - none, removed (0.9 more if undone)
     - wells put back on vdd
   * - Core tails
     - 3 mV/V
     - 0.5 mV/V
     - 11.5 mV/V
     - ideal core tails
   * - Offset through the gate drive
     - 3 mV/V
     - -1.4 mV/V (the gate ripple partly cancels another path)
     - -0.1 mV/V
     - LO driver on a quiet supply
   * - Servo sink conductance, tails and offset
     - 1 mV/V
     - 7.2 mV/V
     - 3.9 mV/V
     - dc servo on a quiet supply
   * - Capacitive asymmetry
     - 1 mV/V
     - not separated
     - not separated
     - the schematic mismatch run varies no capacitor, so this share shows only in the extracted
       core
   * - Total
     - 10 mV/V (40 dB)
     - 11.8 mV/V (38.6 dB)
     - 18.7 mV/V (34.6 dB)
     -

Shares do not add exactly, because the paths add as phasors and differ in frequency. The servo's
share at slow is what remains of the sink-conductance and tail paths above, and with the servo on
a quiet supply the lit output is still 4.6 mV/V, which is the sinks' conductance against the
inputs' common-mode ripple. In the worst sample the core tails dominate, at 0.36 MHz and again
at 8 to 11 MHz, because their current still moves 21 %/V at DC and about 90 %/V at 20 MHz
(core_block), against the plan's 10 %/V. The gate drive moves 0.08 V/V at typical and 0.54 V/V at
fast_hot, but with the core's offset cut to 0.8 mV sigma its path is under 0.1 mV/V.

Attempts with the servo
~~~~~~~~~~~~~~~~~~~~~~~

Each row gives the psrr deck's worst figure, schematic with the T-network and the CMFB
extracted, nominal at the worst corner and in the worst of 20 samples at typical.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change, and the share it followed from
     - Worst corner
     - Worst sample
   * - 1
     - dc servo with one shared tail and plain sinks, first-cut core
     - 17.9 dB (slow_cold)
     - 16.1 dB
   * - 2
     - self-cascoded sinks and split tails (servo share), then the revised core with own wells,
       filtered L = 0.5 um tails and a 3.7 times smaller offset (wells, tails, offset shares)
     - 37.5 dB (slow)
     - 33.8 dB
   * - 3
     - 5.4 pF instead of 2.4 pF on the core tails' gate and 8/8 um servo tails (core and servo
       tail shares)
     - 38.6 dB (slow)
     - 34.6 dB

Mismatch at every corner
~~~~~~~~~~~~~~~~~~~~~~~~

Once the mismatch run was held at every corner, the design of commit 6a5a027 read 26.85 dB in its
worst sample at slow_cold (sample 15, lit at the crest, 0.28 MHz) and 33.8 dB at slow (sample 17).
The probes below rerun the 20 samples of the psrr deck with one block, or one branch inside the
dc servo, fed from an ideal quiet copy of vdd in a scratch copy of the signoff run folders. A
branch on the quiet copy keeps its own VSG, because its gate is driven from a controlled source
that follows the quiet copy at the real gate's VSG. Quieting a source alone, with the gate still
on vdd, makes every case far worse and says nothing. The core, CMFB and T-networks are extracted
and the core's units merged, as in CI. Figures are the worst of the 20 samples.

.. list-table::
   :header-rows: 1

   * - On a quiet supply
     - slow_cold
     - slow
   * - nothing
     - 26.85 dB (45.4 mV/V), sample 15, 0.28 MHz
     - 33.80 dB (20.4 mV/V), sample 17, 0.25 MHz
   * - dc_servo
     - 34.78 dB (18.3 mV/V), sample 14, 15.9 MHz
     - 37.44 dB (13.4 mV/V), sample 14, 15.9 MHz
   * - core_amp
     - 26.64 dB
     -
   * - dc_servo and core_amp
     - 44.22 dB (6.2 mV/V), sample 14, 0.18 MHz
     -
   * - servo steering tails alone
     - 34.00 dB (20.0 mV/V), sample 14, 14.2 MHz (38.95 dB nominal)
     - 35.04 dB, sample 17
   * - servo pedestals alone
     - 26.82 dB
     -
   * - servo integrator tail and hold switch alone
     - 26.83 dB
     -
   * - servo vcr source alone
     - 26.79 dB
     -

The steering tails are the path at slow_cold. At its operating point (sample 15, lit at the crest)
the tails have 0.274 and 0.235 V across them against a VDSAT of 0.258 V, so one is in triode. Their
output conductances are 1.21 and 3.01 uS, and the 1.8 uS between them puts 1.8 uA per volt of
supply straight into the difference of the sinks. The light makes the difference, because the
unbalanced steering pair puts its two sources 36 mV apart. With the servo quiet, the worst sample
moves to 15.9 MHz, where the core is next.

The attempts on the servo, each judged by the worst of 20 samples at slow_cold first:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change, and what it followed from
     - Result
   * - 4
     - the steering tails at a quarter of the density (32/8 um) on their own diode, fed from ib
       through an NMOS mirror, for saturation at 0.25 V
     - 30.2 dB at slow_cold. The tails' conductances fell to 0.24 and 0.36 uS, but the NMOS
       mirror under the new diode has its drain on a node that follows vdd, and its 10 %/V then
       moved both tails (the tails and that diode quiet: 35.4 dB). Not adopted.
   * - 5
     - vcr halved (100 kOhm rhigh), which gives the tails the headroom directly
     - 34.57 dB at slow_cold, but 30.77 dB at fast_hot and 33.26 dB at slow. At fast_hot vcr fell to
       0.1 V, the integrator's output device left saturation (rail margin -60 mV) and the held
       output offset grew, which the fast_hot gate ripple (0.54 V/V) turns into output. Not adopted.
   * - 6
     - vcr held to vdd above 60 kHz by 8 pF, so the tails see no change of VSD, and the pair at
       L = 4 um
     - 33.93 dB at slow_cold, now dark at the crest: vint follows vcr through the 8 pF only to
       0.4 % against its own parasitics, and the pair turns the difference into 110 nA/V. Not
       adopted.
   * - 7
     - vcr from a 220 kOhm rppd instead of the 200 kOhm rhigh (adopted), with estimated wire loads
       on every net of the servo
     - slow_cold 34.55 dB, slow 33.68 dB (sample 17), typical 36.25 dB, fast 37.43 dB, fast_hot
       36.01 dB. Integrator rail margin 74.5 mV nominal and 64.2 mV in the worst sample, both at
       fast_hot (28.4 and 18.5 mV before).

Attempt 7 met the specification's 34 dB in 99 of the 100 samples. The one miss was sample 17 at
slow, 33.68 dB at 0.25 MHz, lit at the crest. The probes of that sample placed what was left on the
VSG of ib, which every mirror of the servo shares:

.. list-table::
   :header-rows: 1

   * - Sample 17 at slow, attempt 7
     - Worst
   * - as built
     - 33.68 dB
   * - dc_servo on the quiet copy
     - 37.66 dB
   * - every PMOS branch on the quiet copy, gates following ib's own VSG
     - 34.97 dB
   * - the same with the diode and its capacitor on the quiet copy too
     - 37.66 dB
   * - the steering tails' gates on a copy of ib without its ripple, sources on vdd
     - 34.93 dB
   * - the servo's diode fed from an ideal 9.7 uA instead of the bias block's output
     - 35.66 dB
   * - the bias block on the quiet copy
     - 33.55 dB

So the bias block's own supply is not the path, but the current that it sinks from ib is. ib sits
one VSG below vdd, so the bias block's cascoded output sees the whole ripple, and at slow the
output's lower device had 0.153 V against a VDSAT of 0.169 V. In triode its 10 uS of output
conductance let 0.42 uA per volt (4.3 %/V) through the cascode, which the tails then carried into
the steering pair as common-mode ripple. Every block's bias current followed the supply in the same
way. Widening the lower devices four times left them saturated but did not move the figure,
because they are then still near VDSAT. Cascoding the half-width branch that makes the cascode
bias cut the ripple on vbc five times, but its loop has a second stable state at zero current and
seven of the 40 runs at slow and slow_cold lost their operating point, so it was not adopted.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change, and what it followed from
     - Result
   * - 8
     - the bias block's cascode-bias resistor from 24 to 37 kOhm (rppd 70 um), so the lower devices
       of every output sit near 0.2 V, 35 to 85 mV into saturation at every corner (adopted); the
       LO driver's output cascode keeps 39 mV at slow
     - ripple on the servo's 10 uA 0.27 uA/V at slow. Worst of 20 samples: slow 34.34 dB (sample
       17), slow_cold 34.56 dB (sample 14, 15.9 MHz), typical 36.07 dB, fast 37.08 dB, fast_hot
       36.00 dB (sample 17, 11.25 MHz). Every one of the 100 samples meets 34 dB.

With attempt 8 the specification's row was met, with 0.34 dB to spare at slow. The same probes on
that design, each block on the quiet copy in turn, worst of 20 samples:

.. list-table::
   :header-rows: 1

   * - On a quiet supply (attempt 8)
     - slow
     - slow_cold
     - fast_hot
   * - nothing
     - 34.34 dB, sample 17, 0.25 MHz
     - 34.56 dB, sample 14, 15.9 MHz
     - 36.00 dB, sample 17, 11.3 MHz
   * - dc_servo
     - 37.29 dB
     - 34.97 dB
     - 35.92 dB
   * - core_amp
     - 37.41 dB
     - 41.54 dB
     - 34.32 dB (the gate ripple rises to 0.59 V/V)
   * - lo_driver
     - 34.62 dB
     - 34.58 dB
     - 38.16 dB
   * - dc_servo and core_amp
     - 41.06 dB
     - 43.63 dB
     -

At slow the servo and the core now carry equal shares, at slow_cold the core is the path, and at
fast_hot the LO driver's gate ripple (0.54 V/V against the own row's 0.02 V/V). The slow_cold
sample is worst at 15.9 MHz, where the core tails' gate follows their quiet common source through
the gate-drain capacitance of 2.55 mm of tail width. Their gate is held to vdd by the MIM xcf, so
its share falls with the capacitance (scratch runs of that sample: 34.56 dB at 5.4 pF, 35.6 dB at
two times, 36.8 dB at four times, 38.2 dB at ten times).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change, and what it followed from
     - Result
   * - 9
     - xcf from 5.4 pF to 22 pF, three 70 um MIM units because one MIM may not exceed 5625 um2,
       and xrf from 85 to 21 kOhm so that the filter keeps its 0.35 MHz corner (adopted). With
       22 pF behind 85 kOhm the tails' bias lagged the supply ramp and no corner settled within
       8 us.
     - worst of 20 samples: typical 36.95 dB, slow 36.19 dB, fast 37.78 dB, slow_cold 36.58 dB,
       fast_hot 35.91 dB. Start-up 3.96 us at slow_cold (4.7 us before). core_amp passes DRC and
       LVS with the three units.

The specification's 34 dB now holds in every sample at every corner, with 1.9 dB to spare at
fast_hot, where the LO driver's gate ripple is the path. The plan's 40 dB is not reached in the
worst sample at any corner, and the servo's share stays above the plan's 1 mV/V at slow. Adding
the three MIM instances changed the order of the mismatch draws, so the samples of attempt 9 are
not the samples of attempt 8.

Start-up with the IF tone
-------------------------

settle_us now also covers the IF tone's amplitude within 1 dB of its final value, taken over each
10 MHz period. Over the first cut's 4 us run the tone was still rising by 0.2 dB a period at the end,
at slow and slow_cold too, so the measurement refused those runs. The tone follows the output
common mode, which settles with the vcm filter and the CMFB loop over 3 to 4 us at slow_cold, and
the servo plays no part: with the servo held from power-up the tone rose the same way (scratch
run at typical, schematic). The start-up run now lasts 8 us at a 100 ps step, and reads 3.7, 4.2,
4.5 and 2.6 us at typical, slow, slow_cold and fast_hot on the schematic (scratch runs of the same
deck), against the specification's 5 us. On the extracted core the CI run of commit 3d67736 read
3.5, 4.0, 2.7, 4.3 and 2.4 us at typical, slow, fast, slow_cold and fast_hot.

Start-up against its settled state
----------------------------------

The start-up run ended at 8 us and took its final values from its own end, while the servo takes
10 to 15 us to remove the photodiode's DC. Meanwhile the IF tone grows from 22.5 to 23.3 mV and the
output common mode from 280.9 to 282.2 mV at slow_cold, so the figure depended on where the run
stopped (4.1 us cut at 7 us, 4.3 us at 8 us, 4.7 us from 14 us on). The deck now runs twice. The
first run starts from the operating point, where the servo has already removed the DC, and lasts
1.5 us with the LO and the tone running. The last three IF periods of that run give the final
common mode, gate-drive swing and tone amplitude, and the measurement refuses a run whose last three
periods differ from the three before them by more than a quarter of each tolerance. The second
run is the supply ramp from 0 V over 8 us, read against those values.

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_us
     - Common mode
     - Final common mode
     - Final IF tone
   * - typical
     - 2.80 us
     - 2.75 us
     - 307.3 mV
     - 16.91 mV
   * - slow
     - 3.56 us
     - 3.56 us
     - 286.0 mV
     - 18.48 mV
   * - fast
     - 2.10 us
     - 1.90 us
     - 330.2 mV
     - 13.26 mV
   * - slow_cold
     - 3.96 us
     - 3.96 us
     - 282.3 mV
     - 23.32 mV
   * - fast_hot
     - 2.10 us
     - 1.72 us
     - 297.7 mV
     - 9.11 mV

These come from the clean-clone ``.ci/run`` of commit 90a916a (core, CMFB and T-networks
extracted, the rest schematic). A scratch copy of the deck with the ramp run extended to 16 us
reads the same 3.96 us at slow_cold on that design, with the same common-mode time (3.9615 us),
so the figure no longer depends on where the run stops. On the design before the core's larger
gate capacitor (commit fe702d9) the new deck read 4.7 us at slow_cold, the figure that a 16 us
run of the old deck had given, and its 16 us copy read 4.7 us as well. The start-up became faster with the core's 22 pF gate capacitor behind 21 kOhm
(attempt 9 of the supply-rejection attempts), and slow_cold now keeps 1.0 us against the
specification's 5 us. At slow and slow_cold the common mode is the latest of the three times,
elsewhere the IF tone, which follows the common mode while the vcm filter settles.

Core amplifier revision
-----------------------

Every input pair now sits in its own n-well on its common source, which takes the body effect out
of the supply path and leaves 0.35 V across the first tail at typical instead of 0.31 V. The tails
went from L = 0.2 um to 0.5 um with a reference diode of the same density, and their common gate
bp is fed from the diode through 85 kOhm and held to vdd by a 5.4 pF MIM. The bleed reference and
bleeders went to L = 0.5 um. A0 is 68 at typical, 48 at fast_hot and 84 at slow_cold, the stage
poles are 0.76 to 1.8 GHz, and the core draws 5.45 mA (core_block, schematic).

The offset was taken apart by 40-sample runs with mismatch on one device group at a time.

.. list-table::
   :header-rows: 1

   * - Group
     - First cut
     - Revision
   * - first-stage pair
     - 2.59 mV (85 %)
     - 0.88 mV (61 %)
   * - first-stage bleeders
     - 0.83 mV (9 %)
     - 0.54 mV (22 %)
   * - second-stage pair
     - 0.59 mV (4 %)
     - 0.38 mV (11 %)
   * - first-stage loads
     - 0.30 mV (1 %)
     - 0.14 mV (1.5 %)
   * - all groups
     - 3.15 mV
     - 0.87 mV

The kit draws one length error (2 nm sigma) for each instance whatever its size, and that error
dominated the pair's offset. The first pair is therefore ten separate 15/0.15 um units a side and
the second four 25/0.13 um units, and the layout draws them as separate units. The IF offset went
from 34.5 mV to 1.11 mV sigma (extracted core, `make signoff` on commit 876de72), most of that
from the dc servo.

Failures on the way: low-voltage cascode tails cut the DC ripple to 4 to 9 %/V at typical, fast
and fast_hot, but sat in triode with 0.04 to 0.11 V at slow and slow_cold and were not adopted. A
50 um single-finger PMOS for the bleed reference gave 0.58 V of threshold and only 2 uA, so every
device is split into fingers of 5 um or less. A bleed reference at L = 2 um over-drove the
bleeders, the stage outputs fell to 0.18 V and A0 collapsed.

The tails still move 16 to 40 %/V of supply at DC and 76 to 97 %/V up to 20 MHz (core_block),
against the plan's 10 %/V. At DC this is their output conductance with about 0.35 V across them.
Above about 1 MHz it is their gate-drain capacitance, which sees the quiet common-source node
while the gate follows vdd through the MIM. Doubling the MIM gained about 0.3 dB in the worst
mismatch sample of that design. With 22 pF (attempt 9 of the supply-rejection attempts) the tails
move 50 to 68 %/V up to 20 MHz and still 17 to 41 %/V at DC (``make core-tails`` on the
schematic, doc/runs/core_block.rst). The row core_tail_ripple stays open.

Layout
------

layout/draw.py draws tnet, cmfb and core_amp on the kit's PCells. The four T-network resistors are
split into equal units in one row, A B C D B A A B D C B A between dummies on vss, so that every
resistor is common-centroid. R1p and R1n sit at different distances from the centre, so a curved
gradient can still unbalance them, and a two-row array would match better. The extracted R2 and R1
read 1.1 % and 1.6 % above the schematic, because every extra unit adds two contact heads. The
CMFB's sense pair is A B B A between dummies and its 425 kOhm filter resistor is ten units. The
core's pairs are A B B A between dummies, each pair in its own well, the loads D A B B A D and the
first and second stage bleeders A B B A. The tails are 50 units of ten 5 um fingers in one well.

Magic writes every finger as its own transistor, 731 in the core against 47 devices in the
schematic. layout/merge_fingers.py shares the fingers on each set of terminals out among the
schematic's instances on the same terminals, in the order of both netlists, and writes each
instance's fingers as one device with ng set to their count, so the extraction has the schematic's
47 units and its 4 dummies (51 devices). Each unit keeps one mismatch draw, as in the schematic.
Each drawn finger of the pairs and bleeders had its own draw before, which averaged the length
error over more draws and read a smaller offset than the schematic. A count that differs from the
schematic's, or a device on terminals that the schematic lacks, stops the merge. Before every
simulation signoff still compares the merged netlist with the schematic in netgen ("Circuits match
uniquely" in the runs of the verification budget below) and with Magic's capacitance. The conversion deck at typical took 463
CPU seconds on the netlist with only the tails merged and 277 on the merged units, and read 10,641
and 10,691 Ohm.

The core's own row first also held the open-loop output common mode with cmc fixed within 75 mV of
vdd/4, which the schematic already missed at fast (74.5 mV, 77.1 mV extracted). That figure has no
requirement, because the CMFB closes around it, so the row holds A0 alone.

Real-number model
-----------------

model/susfmtia_model.sv is the differential half circuit of the channel at a 1 ps step. The bench's
photodiode (2 pF behind 50 Ohm) drives the input node, which carries the core's and the servo's
input capacitance and the servo's sink conductance. R2 joins it to the T node, which has its own
capacitance and the triode shunt g(t) = G0 + BETA VA cos(w_LO t) to tmid, and R1 with C1 across it
returns to the core output. The core is A0 (1 + A1 s + A2 s^2) / (1 + B1 s + ... + B5 s^5) with a
tanh limit VL at its output, the IF buffer a second-order low-pass with its own limit. The servo
integrates the differential output against its offset, steers its sink current through a tanh of
range I_RANGE, and stops while test_en is high. Supply ripple enters by the gate drive (K_GATE,
V/V) and by the servo's differential sink current (K_SERVO, per ampere and volt). The core's pair
wells and tails are mismatch paths and are not in the model, so its supply rejection is that of the
nominal channel. The injector is the specification's unit times the code, chopped by rfclk.

Each figure comes from a block run at the corner (benches/model/, through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, so the core, CMFB and T-networks are their extracted netlists):

.. list-table::
   :header-rows: 1

   * - Block run
     - Parameters
   * - lo_drive (transient, bench LO, both T-networks as load)
     - VA, the mean, trough and crest of V(vg) - V(tmid)
   * - lo_ripple (AC on vdd, LO held at each extreme)
     - K_GATE, the worst gate-drive ripple up to 20 MHz
   * - tnet_z (open-circuit impedances at the trough, mean and crest)
     - R1, R2, C1, C_T, the shunt conductance at each level
   * - core_open (AC and DC sweep, T-networks, CMFB and IF buffer as load)
     - A0, A1, A2, B1 to B5, VL, the core's input capacitance
   * - core_noise (.noise, loop closed, gate at its mean)
     - I_NOISE at 100 MHz
   * - ifbuf (AC and DC sweep into the samplers)
     - GBUF, FBUF, QBUF, VLBUF
   * - servo, servo_supply (DC sweeps, AC)
     - G_STEER, I_RANGE, GM_INT, C_INT, G_SINK, V_OS, sink capacitance, K_SERVO

G0 and BETA are taken from the gate drive's own waveform passed through the conductance measured at
its trough, mean and crest. The first model took G0 at the mean gate voltage and read 11.37 kOhm at
typical against 10.64 kOhm on the transistors (0.58 dB). The drive is nearly square (VA is 1.22
times its half swing), so it spends its time near the extremes and the mean conductance is 5 %
above the conductance at the mean voltage. A probe of the conversion deck (scratch run, not kept)
read VA 97.01 mV and a mean of 460.8 mV, against 97.03 mV and 459.4 mV from the block run, and
the same 100 MHz output at the core within 0.5 %, while the 10 MHz product at the core output was
6.8 % above the transistors'. With G0 from the waveform the model read 11.14 kOhm. The core's gain
falls from 67.7 at DC to 61 at 100 MHz through a doublet near 55 MHz, which a four-pole fit missed
by 5.6 % at 100 MHz; the fit with two zeros and five poles is within 3.5 % down to a gain magnitude of 0.1 and
1.3 % at 100 MHz, and the model then read 10.95 kOhm (0.25 dB).

The model bench at every corner (``signoff sim signoff/susfmtia.toml model`` on commit 566c50d,
core, CMFB and T-networks extracted, the rest schematic) and the iip3 bench (same commit) read:

.. list-table::
   :header-rows: 1

   * - Corner
     - VA (mV)
     - Model (kOhm)
     - Transistors (kOhm)
     - Error (dB)
     - Model rejection (dB)
     - Transistor psrr (dB)
     - IIP3 (uA)
   * - typical
     - 97.0
     - 10.95
     - 10.64
     - 0.25
     - 38.1
     - 40.2
     - 60.4
   * - slow
     - 107.4
     - 11.87
     - 11.65
     - 0.16
     - 35.0
     - 38.6
     - 48.9
   * - fast
     - 98.5
     - 8.64
     - 8.34
     - 0.31
     - 40.3
     - 42.8
     - 69.7
   * - slow_cold
     - 72.5
     - 14.93
     - 14.69
     - 0.14
     - 32.3
     - 36.6
     - 41.3
   * - fast_hot
     - 135.8
     - 5.86
     - 5.76
     - 0.16
     - 39.7
     - 44.5
     - 77.6

The model reads 2 to 4 % high at every corner. Its supply rejection is 2 to 5 dB below the
transistors', because it applies the worst gate-drive ripple and the worst servo supply
coefficient between DC and 20 MHz at a single 1 MHz test frequency. The model's compression at
the rated input comes from the core's output limit, and its P1dB with an equal DC (8.2 to 11.7 uA)
is set by the servo's range, about 7.5 uA, beyond which the photodiode's DC flows through R_F.
No transistor two-tone run was made: the 2.5 us window needs tens of minutes a level on the
extracted core.

The servo's integrator starts at the current that nulls the photodiode's DC, because a model run
from zero would need tens of microseconds. The slow settling of the rest of the servo's offset
still leaked into the two-tone DFT as a floor near 1 uV, falling with frequency, which hid IM3
below 1 uA a tone. The two-tone figures are therefore taken by one least-squares fit of all the
tones with a quadratic baseline.

Verilator rounds $realtime to the time unit inside an expression ($realtime * 1e-9 read 1e-9 at
1.5 ns), so the testbenches count their own 1 ps steps. With that, Icarus and Verilator give the
same conversion gain to the last digit.

Sequencer and production test
-----------------------------

rtl/sequencer.sv drives the channel's test pins from three tester pins. Every output is a
flip-flop of its own, so the analog pins never see a decoder glitch, and every flip-flop is
cleared by rst_n without a clock, because no test clock runs in normal use.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - test_clk
     - input
     - test clock, 50 MHz or less
   * - rst_n
     - input
     - asynchronous reset, active low, asserted at power-up
   * - key_in
     - input
     - key bits, taken on rising edges of test_clk
   * - test_en
     - output
     - enables the injector and holds the dc servo
   * - amp1, amp0
     - output
     - injector code
   * - done
     - output
     - high from the end of the third step until the next reset

After reset is released, the first 16 bits taken from key_in are the key, C5A3 (hex), most
significant bit first. The first bit that differs locks the sequencer out until the next reset,
so a wrong key, a partial key and a key interrupted by a reset never start test mode. The tester
must change key_in and release rst_n away from the rising edges of test_clk; the flow constrains
both at half a period after the rising edge.

The edge that takes the last key bit starts the first step, and each step lasts exactly 50
test-clock cycles (STEP_CYCLES).

.. list-table::
   :header-rows: 1

   * - Step
     - amp1 amp0
     - Injected current, peak
     - Fundamental
     - Length at 50 MHz
   * - 1
     - 01
     - 1.25 uA
     - 0.80 uA
     - 1 us
   * - 2
     - 10
     - 2.5 uA
     - 1.6 uA
     - 1 us
   * - 3
     - 11
     - 3.75 uA
     - 2.4 uA
     - 1 us

After the third step test_en and the code return low and done is raised. In each step the tester
runs its 100 MHz RF clock and the 90 MHz LO and reads the 10 MHz amplitude of ifp - ifn over whole
IF periods in the second half of the step, where the core loop has settled. Divided by the
step's fundamental it gives the test-mode conversion gain, and the three steps must stand 1:2:3.
done tells the tester that the sequence is over.

Verification
~~~~~~~~~~~~

tb/run.sh runs the self-checking bench (tb/sequencer_tb.sv) around the real-number model in Icarus
and in Verilator, and the reset test (tb/sequencer_reset_tb.sv) in Icarus. The bench checks the
right key, six wrong keys (one bit wrong at either end and in the middle, all zeros, all ones and
the complement), each followed by the right key, two partial keys, a key interrupted by a reset,
the step order and the length of every step in cycles, done, and a reset in every state, which
must return the outputs low before any clock edge. It also takes the model's IF amplitude by a
DFT over four IF periods (tb/tone.sv) in the second half of each step. The reset test holds rst_n
low from time 0 with the clock stopped.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - bench failures, Icarus and Verilator
     - 0
     - 0
   * - unknown outputs in the reset test
     - 0
     - 0
   * - model IF amplitude, steps 1, 2, 3
     - 1:2:3 within 5 %
     - 8.656, 17.070, 25.001 mV (1 : 1.972 : 2.888)
   * - model IF amplitude with test_en low
     - a tenth of step 1
     - 0.0002 mV before the key, 0.014 mV after done

These come from `signoff sim signoff/susfmtia.toml sequencer` on commit e10189c, with the model,
and tb/run.sh gave the same figures on commit 382f5f0 with the model's later revision.
Icarus takes about 8 minutes for the bench's 17 us, because the model steps at 1 ps, and Verilator
6 seconds after an 18-second build. With tests/faults/sequencer_done_early.patch applied to a
copy, the same script printed failures = 4.

The stock flow (flow/run.sh, `make flow`) places and routes the sequencer on sg13g2_stdcell in a
120 um square die with an 80 um core, at the slow and fast corners with a 5 % derate. Synthesis
gives 117 cells, 16 of them flip-flops, in 1,814 um2. flow/slack.tcl then loads the routed design
with its parasitics and reports each corner alone.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - detailed routing violations
     - 0
     - 0
   * - worst slack at slow, setup and hold
     - 0 ns
     - 0.42 ns, hold (setup 8.36 ns)
   * - worst slack at fast, setup and hold
     - 0 ns
     - 0.18 ns, hold (setup 9.36 ns)

These come from `signoff sim signoff/susfmtia.toml flow` on commit 6cf4886, which took 1.9
minutes. Both worst slacks are hold checks at the done flip-flop, and setup has over 8 ns to spare.

Test mode in the channel
~~~~~~~~~~~~~~~~~~~~~~~~

The testmode deck runs the sequencer in Icarus through d_cosim (build/cosim/sequencer.vvp, which
make builds before any signoff run). The deck plays the tester: it drives rst_n, key_in and a
50 MHz test_clk with 200 ps edges through adc_bridges, and a dac_bridge drives test_en, amp0 and
amp1 through the 1 kOhm resistors of benches/fixture.inc. The other decks keep their fixed drivers
in benches/test_pins.inc.

.. list-table::
   :header-rows: 1

   * - Time
     - Event
   * - 0 to 285 ns
     - rst_n low, external 1.6 uA tone with no dc on inp, so the servo rests at its dark
       correction
   * - 290 to 590 ns
     - key bits set on the falling edges, taken on the rising edges from 300 to 600 ns
   * - 300 to 600 ns
     - external gain window, three IF periods
   * - 600 ns
     - last key bit taken, test_en and code 01 rise (600.3 ns at the bridge) and hold the servo
       at its dark correction, the external tone is cancelled and the RF clock starts
   * - 1.6 us
     - code 10
   * - 2.0 to 2.3 us
     - test-mode gain window, three IF periods
   * - 2.31 us
     - end of the run (last_step = 2)
   * - 2.6 us, 3.0 to 3.3 us
     - code 11 and its window, run only with last_step = 3 (`make rated`)

Note that the ivlng shim takes its time step from the Verilog time unit, so the RTL carries a
timescale of 1 ns. Without it the Verilog side never advanced and test_en stayed low with no
message. ngspice prints "XSPICE time is behind vtime" once, at the rise of test_en, where it accepted
a step 0.9 ps before the sequencer's output time, which is below the Verilog resolution of 1 ps.

Loop probes, the test-mode hold and the triode threshold
--------------------------------------------------------

The loop, cmloop and servo_loop decks each run two AC analyses at the same break, one with the
voltage injection and one with a current injected into the load side, and benches/measure.py
combines them as T = (Tv Ti - 1) / (Tv + Ti + 2). Ti is the core's current into the break
against the current that goes on into the load. Near crossover the core's output impedance is
not small against its load (R1 with its 0.3 pF, the CMFB's sense network and the IF buffer), so
the voltage injection alone read 10 to 11 deg high at the trough and 4 to 12 deg high elsewhere. The servo's sense input is a gate behind
200 kOhm, so its two readings agree. The figures below come from the clean-clone ``.ci/run`` of
commit 20ea48b, with the core, CMFB and T-networks extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - Core loop, trough (voltage only)
     - Core loop, crest (voltage only)
     - Common-mode loop (voltage only)
   * - typical
     - 67.4 deg (78.2)
     - 131.6 deg (135.7)
     - 72.3 deg (81.5)
   * - slow
     - 62.1 deg (72.8)
     - 117.6 deg (126.2)
     - 80.0 deg (88.4)
   * - fast
     - 73.3 deg (83.9)
     - 136.3 deg (144.1)
     - 67.9 deg (77.5)
   * - slow_cold
     - 56.1 deg (65.9)
     - 98.3 deg (110.8)
     - 75.8 deg (84.3)
   * - fast_hot
     - 77.7 deg (88.2)
     - 132.9 deg (143.8)
     - 76.8 deg (86.1)

The core loop keeps 6.1 deg over the specification's 50 deg at slow_cold at the trough, and the
plan's 55 deg with 1.1 deg to spare. The servo loop reads 71.2 deg at worst (slow_cold, crest).

In the testmode deck the external tone now carries no DC. The operating point then has the
servo settled on the dark current alone, and test_en holds that correction, as in production
test, where the tester runs dark. Each test step's DC (0.63 uA at code 01, 1.25 uA at code 10)
then flows through the T-networks. The gain error reads 0.23, 0.83, 0.28, 1.00 and 0.44 % at
typical, slow, fast, slow_cold and fast_hot, against 0.19, 0.30, 0.40, 0.17 and 0.22 % with the
lit hold in the CI run of 9da2283. slow_cold, where R_F is highest, moves most, and keeps 9 % of
margin. At the third step (3.75 uA peak, 1.88 uA of DC through the T-networks) ``make rated`` on
commit 662693c reads 1.04 % at typical and 3.13 % at slow_cold, where the lit hold read 0.07 and
0.03 %. The test gain falls there (14,275 against 14,735 Ohm at slow_cold), because the step's DC
through R_F shifts the core outputs and takes headroom from the third stage, as the design review
foresaw. The row is held at the second step, and the third step's 3 % is recorded here and in
doc/runs/rated.rst.

lodrive takes the threshold from a copy of M1 in the bench whose gate and source follow vg and
tmid through unity-gain controlled sources, which load neither node, with 5 mV from drain to
source. The kit's threshold does not move with the gate voltage at that VDS (a scratch
transient with the gate swinging 0.1 V read the same value throughout), so it is read once at
the operating point. M1's own threshold is 13 to 17 mV above the saturated replica's, and the
triode margin falls by as much.

.. list-table::
   :header-rows: 1

   * - Corner
     - M1 threshold
     - Replica threshold
     - Triode margin
   * - typical
     - 317.7 mV
     - 302.7 mV
     - 56.7 mV
   * - slow
     - 336.3 mV
     - 319.5 mV
     - 47.7 mV
   * - fast
     - 288.8 mV
     - 275.5 mV
     - 66.8 mV
   * - slow_cold
     - 380.5 mV
     - 364.2 mV
     - 22.3 mV
   * - fast_hot
     - 240.8 mV
     - 227.3 mV
     - 70.0 mV

At the ff, 0 C, wcs, 1.26 V crossing the triode margin reads 16.4 mV and the gate headroom
457.6 mV (``make crossings`` on commit 53ea3a0, doc/runs/crossings.rst).

Quadrature mode
---------------

The figures in this section come from signoff sim runs of the schematic blocks with the core,
CMFB and T-networks extracted, on the working tree of the quadrature change (the quad, quad_steps,
servo_hold, quad_window, injector_dc and lo_sweep benches), unless a run is named.

LO phase cell
~~~~~~~~~~~~~

lo_phase holds seven static master-slave flip-flops of 18 devices on one complementary clock
(ck, ckb) from a NAND gate of lo4x and quad_en, and 174 devices in all. quad_en low clears every
flip-flop and shuts both clock gates, so no node moves while lo4x and rfclk run. While the load
count (e1 to e3) is short of three edges, q0 takes rfclk through its own gate, and q1 follows q0.
After that the pair runs as a Johnson counter, whose pattern continues rfclk's exactly when
rfclk is four lo4x periods with 50 % duty. The select takes q0 or q1 by ph0 and inverts by ph1,
the retiming flip-flop takes the select AND the synchronised quad_hold, and lo_iq leaves through
a 2/4 um buffer into the level shift of lo_driver.

The first cut had eight flip-flops of 24 devices, each with its own clock inverters, and a
separate sampler of rfclk (288 devices). Every channel deck then carried it: the conversion deck
took 41.7 s at typical against 30.4 s with the present cell, and the quad_steps block run took
7.75 CPU minutes for 1.56 us. That run solved about 50 time points a nanosecond, set by the
400 MHz edges, at 1.18 ms of device evaluation each against 0.2 ms for lo_driver alone, so the
cost follows the device count and the simulated time, and both were cut.

A design failure on the way: with a load of two edges and the enable chain leaving reset two
gate delays after the counter, the first pass of quad_steps at typical sat 90 deg from the
second and third. quad_en rose at 12.3 ns inside a high half-period of lo4x, and the short clock
pulse that the gate let through reached the load count and q0 while rfclk's own gate was still
shut, so q1 inherited a cleared q0 at the last load edge. The load now runs for three edges, so
the two edges that set q0 and q1 are always whole ones.

A scratch block run of the cell alone swept quad_en's rise over one lo4x period in 50 ps steps
at fast and slow, and every timing gave the right phase for all four codes, after a second rise
and after quad_hold fell and rose again. Because the hold flip-flop samples quad_hold without
regard to the count, the first lo_iq pulse after quad_hold rises can be shorter than 5 ns; it
falls inside the first window's settling.

``make quad-window`` (doc/runs/quad_window.rst) sweeps the offset of lo4x's rising edge after
rfclk's over one lo4x period in 0.1 ns steps at every corner. lo_iq's phase steps by one lo4x
period where the sampling edge crosses rfclk's edge: between 0.05 and 0.15 ns (fast), 0.15 and
0.25 ns (typical, fast_hot) and 0.25 and 0.35 ns (slow, slow_cold). The datasheet's window keeps
lo4x's rising edge from 0.45 to 2.45 ns after rfclk's, and the benches use 1.25 ns.

LO driver in the quadrature mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

quad_en swaps the lo pin for lo_iq at the limiter's input through two transmission gates. The
level shift is a divider of rhigh from lo_iq, vss and a switched vdd in conductances of 4, 1 and
3, so the input swings between 3/8 and 7/8 of vdd around ref at 5/8, far beyond what switches
the limiter, and draws nothing in the heterodyne mode. VA_peak in the quadrature mode (quad_steps)
against the heterodyne mode's running drive (lo_sweep):

.. list-table::
   :header-rows: 1

   * - Corner
     - Heterodyne VA_peak (mV)
     - Quadrature VA_peak (mV)
   * - typical
     - 81.0
     - 81.0
   * - slow
     - 90.8
     - 91.2
   * - fast
     - 81.9
     - 81.7
   * - slow_cold
     - 60.1
     - 60.3
   * - fast_hot
     - 124.1
     - 122.8

Held servo
~~~~~~~~~~

servo_hold holds the servo at 20 ns, adds the photodiode current that gives 10 mV at the core
outputs (scaled at each corner from a first 1 us run), and reads the outputs' change from the mean
over 1.0 to 1.2 us to that over 11.0 to 11.2 us. The first microsecond is the channel's own
response to the step. Attempts at fast_hot, each following from the node that moved:

.. list-table::
   :header-rows: 1

   * - Hold
     - Drift over 10 us at fast_hot
     - What moved
   * - Tail switch only (landed)
     - 20.9 %
     - the pair kept integrating on the open switch's leakage
   * - Integrator output opened from the capacitor and parked on vcr
     - 0.41 % (read from 0.2 us)
     - vcr, 14 mV over microseconds, as the load mirror's gate decayed as 1/t into it
   * - Sense pair's source and mirror gate pulled to vss as well
     - about 0.2 %
     - the steering gate's oxide leakage, 42 pA at 0.5 V in a scratch operating point, 2 uV/us on 8 pF
   * - Reference steering gate held on an equal capacitor
     - 0.16 %
     - the difference of the two gates' leakage, which follow their own VSG
   * - Steering pair 4/0.5 um instead of 8/1 um
     - 0.073 %
     - a quarter of the gate area, at the same W/L
   * - 1.2 pF on vcr to take the kick of the hold
     - 0.015 % (0.17 % at slow_cold)
     - at slow_cold vcr's own recovery, about 0.4 us, lay inside the reading
   * - Two switches in series, the node between them parked on vcr, the integrator's output
       pulled to vss, the pair and mirror left alone, no capacitor on vcr
     - 0.063 %
     - the difference of the gates' leakage; typical 0.011 %, slow 0.013 %, fast 0.039 %,
       slow_cold 0.023 %
   * - Final: the same with switches of the least gate area (supply rejection, below)
     - 0.068 %
     - typical 0.014 %, slow_cold 0.013 %, fast 0.040 %

The kick on vcr at the hold fell from 195 mV (parked integrator output) to the switches' own
charge once the integrator's charge went to vss instead.

A design failure on the way: with the series switches at 0.3/1 and 0.3/2 um, the nominal supply
rejection at slow fell from 38.58 to 36.37 dB (psrr, worst at 0.2 MHz, near the servo's
crossover). The switches' gates sit at vdd while the servo tracks, and their channel couples
vdd's ripple onto vheld, whose only other load is the integrator's current output. Scratch runs
at slow: 1 Ohm resistors in place of the two switches read 38.96 dB, the switches with their
gates tied to vdd 36.37 dB, the reference gate back on vcr 36.21 dB and the steering pair back
at 8/1 um 36.25 dB. The switches are now of the least gate area (0.15/0.13 um outside, where
leakage goes to the parked node, and 0.15/0.5 um next to the capacitor, and the same for the
reference gate's switch), which reads 38.42 dB at slow and 0.068 % of held drift at fast_hot. A
hold that left the integrator on its capacitor and clamped the sense pair's source to vcr
restored 38.92 dB but drifted 19.5 % at fast_hot, because the pair still conducts with its
source 60 mV below its gates. The steering range fell from 7.8 to
6.7 uA with the smaller pair (model parameters at typical), against the 2.4 uA rated DC, and
servo_rails, servo_loop and servo_startup hold (results table).

Quadrature channel runs
~~~~~~~~~~~~~~~~~~~~~~~

The quad deck starts from the operating point with the servo tracking and quad_en low, raises
quad_en at 3.3 ns and quad_hold at 20 ns, and gives each code a window of 180 ns, of which the
last ten periods of fRF are averaged. The windows settle to within 20 to 30 uV of a 30 mV step by
70 ns (a run with 200 ns windows read every 20 ns). The photodiode's phase lags by 90 deg more
from the fifth window on.

A bench failure on the way: the photodiode tone was written as a cosine from t = 0, so the
operating point saw 0.87 of its peak as DC and the servo's null took it. The windows then sat
on -88 mV of offset that settled for microseconds, and the amplitude ratio read 0.51 %. The tone
now starts at 1 ps. With the tone fixed, the first set still drifted by about -0.7 mV/us after
the hold (0.30 % in the ratio), which a scratch run that held the servo 300 ns after lo_iq
started traced to the hold and not to the LO driver: vcr's kick, then parked on the integrator's
own charge. In the clean-clone run of f0a5ff0, with the final hold and switches, the ratio reads
0.060 % at typical and 0.22 % at fast_hot, and the phase 0.005 and 0.083 deg.

A bench failure on the way: with lo_phase's clock gate on rfclk, the testmode deck at slow
stopped with "time reversal in Icarus Shim VPI" at 600.12 ns, where test_en rises and the RF
clock starts together. ngspice rejected a step after the sequencer had taken its time, on the
rfclk node, which had only the 50 Ohm source and a few femtofarads of gate. The same run with
the servo of the heterodyne design failed the same way. benches/fixture.inc now carries an
estimated 100 fF of routing on rfclk, which runs to the injector and lo_phase, and the testmode
deck at slow then reads 1.02 %, as before.

Budget levers taken with the quadrature mode, each compared at typical and at its row's worst
corner against reltol 1e-4 (scratch runs of the working tree):

.. list-table::
   :header-rows: 1

   * - Deck
     - Figure at reltol 1e-4
     - At reltol 1e-3
     - CPU
   * - quad, typical
     - K_q 11315 Ohm, phase 0.067 deg, ratio 0.079 %
     - 11330 Ohm, 0.049 deg, 0.085 %
     - about half
   * - quad, fast_hot
     - K_q 5921.9 Ohm, phase 0.148 deg, ratio 0.537 %
     - 5925.6 Ohm, 0.096 deg, 0.575 %
     -
   * - quad_steps, typical and slow_cold
     - 0.212 and 0.288 deg
     - 0.205 and 0.282 deg
     - a sixth less
   * - testmode, typical and slow
     - 0.267 and 1.030 %
     - 0.198 and 1.057 %
     - less, not timed apart from other runs

The quad deck at reltol 1e-3 and slow_cold stopped with "timestep too small" in the clean-clone
run of 106d673, where the photodiode's phase stepped at a window's start and its current jumped.
The step now falls 2.08 ns later, where both phases give the same current, and a scratch run of
that deck at slow_cold completes.

The model's K_q at typical (benches/model.py, the model with the gate drive a trapezoid between
the held extremes with ramps of T_EDGE, 1.56 ns from the lo_drive block run) reads 11386 Ohm
against 11315 Ohm from the transistors.

The injector's current lags rfclk's fundamental by 10.9 deg at typical, 12.3 at slow, 10.0 at
fast, 12.6 at slow_cold and 9.5 deg at fast_hot (injector_dc), 0.26 to 0.35 ns, which the
calibration of the channel's own phase takes out.

Verification budget
-------------------

CI must stay within 200 CPU minutes in all, with no simulation over 15 minutes, so that a
2-core machine finishes within 120 minutes. The clean-clone run of 9da2283 took 521 CPU minutes.
Each lever below was compared on the same deck, and kept only where every figure moved by less
than a tenth of its margin. Five of them were first compared away from their row's worst corner;
the second table gives those comparisons again at the worst corner. The figures come from
`signoff sim signoff/susfmtia.toml BENCH` and from reruns of the decks that it wrote, with the
core, CMFB and T-networks extracted, on this machine with up to eight runs at once. CPU seconds
are user time of one run.

.. list-table::
   :header-rows: 1

   * - Lever
     - Deck, corner
     - Before
     - After
     - CPU seconds
   * - core fingers merged into the schematic's units
     - conversion, typical, 20 ps
     - 10,641 Ohm
     - 10,691 Ohm
     - 463 to 277
   * - KLU in place of the sparse solver
     - conversion, typical, 20 ps
     - 10,691 Ohm
     - 10,691 Ohm
     - 277 to 176
   * -
     - conversion, fast_hot, 160 ps
     - 5,775.89 Ohm
     - 5,775.89 Ohm
     -
   * -
     - loop, slow_cold, trough
     - 56.14 deg
     - 56.14 deg
     -
   * -
     - testmode, typical, 40 ps
     - 0.2292 %
     - 0.2271 %
     - 813 to 450
   * -
     - startup, slow_cold, 7 us, 100 ps
     - 4.1 us (common mode 3.861 us)
     - 4.1 us (3.861 us)
     -
   * - saved nodes only
     - conversion, typical, 20 ps, KLU
     - 10,691 Ohm
     - 10,691 Ohm
     - 176 to 173
   * - conversion step 160 ps (against 80 ps)
     - conversion, typical
     - 10,689.1 Ohm
     - 10,679.7 Ohm
     - 43 to 24
   * -
     - conversion, fast_hot
     - 5,782.1 Ohm
     - 5,775.9 Ohm
     -
   * - start-up step 400 ps (against 200 ps), 8 us
     - startup, typical
     - 3.4 us (common mode 2.979 us)
     - 3.4 us (2.968 us)
     -
   * -
     - startup, slow_cold
     - 4.3 us (4.079 us)
     - 4.3 us (4.079 us)
     -
   * - start-up reltol 1e-3 (against 1e-4), 400 ps
     - startup, typical
     - 3.4 us (common mode 2.968 us)
     - 3.4 us (2.962 us)
     -
   * -
     - startup, slow_cold
     - 4.3 us (4.079 us)
     - 4.3 us (4.062 us)
     - about 340 to 222
   * - testmode step 40 ps (against 20 ps)
     - testmode, fast
     - 0.3015 %
     - 0.2794 %
     -
   * - supply step 160 ps (against 80 ps)
     - supply, typical
     - 6.98485 mA
     - 6.98485 mA
     -
   * - gate-drive transients at 40 ps (against 20 ps)
     - loop, slow_cold; noise, typical
     - 1.154 %, 1.653 % (CI run of 9da2283)
     - 1.127 %, 1.650 %
     - 160 to 47 (loop)
   * - lodrive 400 ns at 40 ps (against 500 ns at 20 ps)
     - lodrive, typical
     - gate 328.32 mV, triode with the replica's threshold 71.73 mV
     - 328.31 mV, 71.72 mV
     - 388 to 67
   * - LO driver block run 630 ns at 40 ps (against 700 ns at 20 ps)
     - model block run, typical
     - VA 97.030 mV
     - 97.027 mV
     - 53 to 27

The five levers at their row's worst corner, on the design of this revision (dc servo with vcr
from rppd; the start-up runs also with the raised cascode bias), each pair of runs on one netlist:

.. list-table::
   :header-rows: 1

   * - Lever
     - Deck, worst corner
     - Reference setting
     - Setting in CI
   * - KLU in place of the sparse solver
     - testmode, slow_cold, 40 ps
     - 0.97439 % (sparse)
     - 0.97439 %
   * - testmode step 40 ps
     - testmode, slow_cold
     - 20 ps and 30 ps both stop at 600 ns, where test_en rises, with "time reversal" in the
       Icarus shim, so no finer step gives a figure at slow_cold; the comparison at fast above
       stands
     - 0.9403 % (40 ps, with the raised cascode bias and the larger core capacitor)
   * - gate-drive transients at 40 ps
     - loop, fast_hot, both extremes
     - drive_error_pct 1.9949 (20 ps)
     - 1.9944
   * - lodrive 400 ns at 40 ps
     - lodrive, slow_cold
     - gate 294.56 mV, triode 22.314 mV (500 ns, 20 ps)
     - 294.55 mV, 22.298 mV
   * -
     - lodrive, slow
     - gate 256.88 mV, triode 47.748 mV
     - 256.87 mV, 47.746 mV
   * - core fingers merged into the schematic's units
     - conversion, fast_hot, 160 ps
     - 5,746.9 Ohm (every finger a device)
     - 5,773.0 Ohm (0.45 %, under a tenth of the 1,773 Ohm margin and of the model agreement's)
   * - start-up step 400 ps
     - startup, slow_cold, common-mode time
     - 4.6502 us (200 ps)
     - 4.6502 us
   * - start-up reltol 1e-3
     - startup, slow_cold, common-mode time
     - 4.6502 us (1e-4)
     - 4.6502 us

The start-up comparison is made on the common-mode time, because settle_us moves in whole IF
periods there (the 200 ps run read 4.65 us, its tone 4.6 us, where the 400 ps run read 4.7 us).

Some levers were tried and not taken. The testmode deck stopped with "Timestep too small" at
530 ns at 80 ps, with KLU and with the sparse solver alike, and at 60 ps it read 0.161 % against
0.227 % at 40 ps while taking longer (523 against 450 CPU seconds), because the kit's models then
need more Newton iterations a step. reltol 1e-3 cut the testmode run by 9 % only, so that deck
keeps 1e-4, which is what keeps the kit's MOS models from stopping elsewhere. Start-up was first cut to 7 us, which read 4.1 us at slow_cold against 4.3 us at 8 us. That
difference came from reading the final values at the run's own end while the servo still moved
the outputs, not from the step, and the deck now reads them from a settled run (see the start-up
section above). A
conversion step of 320 ps read 10,612.6 Ohm against 10,679.7 Ohm at 160 ps, 0.6 % and close to a
tenth of the model agreement's margin, so 160 ps was kept. The start-up run writes 89,600 points
at 100 ps, 49,600 at 200 ps, 36,400 at 400 ps and 31,900 at 400 ps with reltol 1e-3, so beyond
400 ps its own truncation error sets most steps.

The LO limiter fault still reruns conversion_gain at every corner. That row is the one that
the fault moves below a bound of the specification, and its run now takes under a minute. The
lo_driver block bench has no row whose bound follows from the specification, because VA moves
with beta R over the corners by design.

CPU by bench
~~~~~~~~~~~~

The clean-clone ``.ci/run`` of commit f0a5ff0 (empty HOME, ``make test`` on 8 cores, nothing else
running) took 23.6 minutes of wall time and 165.0 CPU minutes (163.0 user, 2.0 system), within
the budget of 200. Its longest single simulation was the testmode deck at fast, 6.9 CPU minutes.
The same benches before the quadrature mode took 63.6 CPU minutes in the run of 0298110 and
101.1 in that of 01b89b6. lo_phase adds 174 devices to every channel deck, and the channel decks
took from about the same (conversion) to 2.5 times (psrr) their former CPU; the quadrature
benches (quad, quad_steps, servo_hold) add 49.7 minutes. The run of 106d673, before testmode took reltol 1e-3, took 195.1 CPU
minutes, 50.8 of them in testmode. The table below was sampled from /proc every 2 s during the
run of f0a5ff0, by the working folder of each process; it holds 150.0 of the 165.0 minutes. The
rest is the measurement tests, drawing and extraction, the stock flow and processes shorter than
one sample.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes
     - Longest run
   * - testmode
     - 5
     - 33.5
     - 6.9 (fast)
   * - quad_steps, every corner, 20 samples at slow_cold and the planted select fault
     - 30
     - 29.5
     - 1.2 (slow_cold)
   * - startup, the settled run and the ramp run
     - 5
     - 21.8
     - 4.5 (slow_cold)
   * - quad
     - 5
     - 19.0
     - 4.1 (slow_cold)
   * - psrr, nominal and 20 samples at every corner
     - 105
     - 8.1
     - 0.2
   * - model (block runs, the model in Icarus and Verilator with its K_q, conversion and psrr decks)
     - 5
     - 6.2
     - 0.5 (typical)
   * - lodrive
     - 5
     - 5.9
     - 1.3 (slow_cold)
   * - loop
     - 10
     - 5.6
     - 0.6 (slow_cold, trough)
   * - conversion, with the limiter-load fault
     - 10
     - 4.7
     - 0.6 (slow_cold)
   * - servo_startup
     - 5
     - 3.0
     - 0.7 (slow)
   * - iip3 (block runs and the model's two-tone test)
     - 5
     - 2.0
     - 0.2 (fast)
   * - servo_rails, nominal and 20 samples at typical and fast_hot, with the sense fault
     - 50
     - 1.6
     - 0.1
   * - noise
     - 2
     - 1.4
     - 0.7
   * - servo_hold
     - 5
     - 1.2
     - 0.3 (slow_cold)
   * - servo_loop
     - 10
     - 0.6
     - 0.1
   * - lo_sat
     - 5
     - 0.5
     - 0.1
   * - every other bench
     - 
     - 0.9
     - 

The testmode deck is still the largest share. The make targets outside CI (gain-supply,
crossings, curves, quad-window) are not in this budget. On a 2-core machine the run needs about
83 minutes of CPU time on each core, inside the 120 minutes that CI allows, if that machine is
as fast as this one.

Simulator checks
----------------

A .noise run of a lone rhigh (14.9 kOhm) and rppd (2.6 kOhm) gave 15.7 and 6.6 nV/rtHz, their
thermal noise, so the kit's poly resistors make noise in .noise and the noise row can be trusted
on that count.
