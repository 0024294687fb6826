susfmtia
========

susfmtia is a frequency-mixing transimpedance front end for a frequency-domain near-infrared
spectroscopy channel, built on IHP SG13G2 with sg13_lv devices and run from one 1.2 V supply. An
avalanche photodiode delivers a photocurrent modulated at 100 MHz. The front end mixes it with a
90 MHz local oscillator (LO) inside the feedback network of a fully differential transimpedance
amplifier, and delivers the 10 MHz difference tone as a differential voltage to a 2 pF ADC sampler
on each output. Mixing in the feedback network needs no separate mixer stage between the
amplifier and the sampler.

Principle of operation
----------------------

The core amplifier is closed by two T-networks, one for each side. Each T-network is R2 from the
input to an inner node t and R1 from t to the opposite output, with an NMOS device M1 in deep
triode from t to a common node tmid. The LO driver swings the gates of both M1 devices together,
so the conductance gds1(t) = beta (V(vg) - V(tmid) - VTH) follows the LO. The feedback resistance
seen by the input current is::

    R_F(t) = R2 + R1 (1 + gds1(t) R2)

and its part at the LO frequency is R1 R2 beta VA cos(wLO t), where VA is the 90 MHz amplitude of
V(vg) - V(tmid). The photocurrent at 100 MHz times this part gives an output at 10 MHz and at
190 MHz, and the difference tone has the conversion factor::

    k1 = 1/2 R1 R2 beta VA

as derived by Yun, Sthalekar and Joyner ("CMOS Integrated Avalanche Photodiodes and
Frequency-Mixing Optical Sensor Front End for Portable NIR Spectroscopy Instruments", section III).
R1 is 15 kOhm, R2 is 7 kOhm and M1 is 6/0.5 um (beta about 4.4 mA/V2). VA is set by the LO
driver and is about 100 mV at typical. A 0.3 pF MIM capacitor across each R1 lowers the feedback
impedance at 100 MHz, where the 2 pF photodiode shunts the input, while R1 still sets k1 at the
IF. The IF buffer, a unity-gain Sallen-Key low-pass with a pole pair near 29 MHz, removes the RF,
LO and sum products ahead of the sampler.

The LO driver's limiter runs from a constant-gm bias built on the same rhigh resistors as the
T-network, so VA moves against beta R over the corners and partly cancels the spread of k1. A
replica of M1 in the LO driver follows tmid, so the gate drive is referred to the triode
device's own source. Every current source and cascode of the LO driver stays in saturation at
every corner down to 1.14 V (lo_driver_saturation, at least 20 mV of VDS - VDSAT); the crest of
the gate drive leaves only 0.22 V below vdd at fast_hot, so the source that feeds it is one wide
PMOS without a cascode.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Function
     - View in the results
   * - core_amp
     - Three PMOS-input differential stages with rppd loads and NMOS bleed sinks, each input pair
       in its own n-well
     - extracted
   * - cmfb
     - Holds the output common mode at vdd/4 from a low-passed rhigh divider
     - extracted
   * - tnet
     - Both T-networks (R2, R1, M1 and the MIM across R1), interdigitated in one cell
     - extracted
   * - lo_driver
     - Limiter on a constant-gm bias, level shift from a replica of M1 that follows tmid
     - schematic
   * - if_buffer
     - Sallen-Key low-pass and PMOS source followers into the samplers
     - schematic
   * - injector
     - Production-test current of 1/8, 2/8 or 3/8 of the reference, chopped by the RF clock, with
       an identical idle output on inn
     - schematic
   * - dc_servo
     - Integrator on the core outputs that sinks the photodiode's DC from the inputs
     - schematic
   * - lo_phase
     - Quadrature LO: a counter on lo4x aligned to rfclk, a 4:1 select and a retiming
       flip-flop
     - schematic
   * - bias
     - Cascoded NMOS mirror that hands a copy of the 10 uA reference to every block
     - schematic

Pins
----

The top cell is ``susfmtia inp inn lo iref rfclk test_en amp0 amp1 lo4x quad_en ph1 ph0 quad_hold ifp ifn vdd vss``.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - inp
     - input
     - analog current, near vdd/4
     - Photodiode anode through 50 Ohm
   * - inn
     - input
     - analog current, near vdd/4
     - Matched 2 pF dummy through 50 Ohm, so both inputs see the same source
   * - lo
     - input
     - 0.2 to 0.6 V peak at 90 MHz through a coupling capacitor, biased on chip at 5/8 vdd
       through 90 kOhm. Below 0.4 V peak the limiter does not switch fully, so VA and the
       conversion gain are lower (VA 9 % lower at 0.2 V peak at typical, ``make lo-sweep`` on
       commit ee32f22, schematic).
     - Local oscillator
   * - iref
     - input
     - 10 uA into the pin, which sits near 0.3 V
     - Bias reference for every block
   * - rfclk
     - input
     - 0 V to vdd square wave at 100 MHz with 50 % duty, through 50 Ohm
     - Chopping clock of the injector in production test, and the fRF reference of the
       quadrature mode
   * - test_en
     - input
     - CMOS logic, low in normal operation
     - Enables the injector and holds the dc servo
   * - amp0, amp1
     - input
     - CMOS logic
     - Injector code, amp1 the more significant bit
   * - lo4x
     - input
     - 0 V to vdd square wave at 400 MHz, coherent with rfclk, through 50 Ohm
     - Clock of the quadrature LO, running while quad_en is high
   * - quad_en
     - input
     - CMOS logic, low in the heterodyne mode
     - Selects the quadrature mode, aligns the LO phase to rfclk as it rises
   * - ph1, ph0
     - input
     - CMOS logic
     - LO delayed by 0, 90, 180 or 270 deg for codes 00, 01, 10, 11
   * - quad_hold
     - input
     - CMOS logic
     - Holds the dc servo and starts lo_iq
   * - ifp, ifn
     - output
     - differential 10 MHz IF, common mode 0.79 to 0.90 V
     - IF outputs, each into a 2 pF sampler
   * - vdd
     - supply
     - 1.14 to 1.26 V
     - Supply
   * - vss
     - supply
     - 0 V
     - Ground and substrate

Operating conditions
--------------------

Every figure in this document holds over the conditions below, at the five corners of the
specification.

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 1.14 to 1.26 V, 1.2 V nominal
   * - Temperature
     - 0 to 70 C
   * - Reference current into iref
     - 10 uA
   * - LO
     - 90 MHz, 0.4 V peak for the conversion gain, from a 50 Ohm source through 10 pF into lo
   * - RF modulation
     - 100 MHz
   * - Photocurrent at 100 MHz
     - 1.6 uA for the conversion gain, 2.4 uA rated, each with an equal DC
   * - Photodiode
     - 2 pF with 15.5 nA of dark current, through 50 Ohm
   * - Load
     - one 2 pF sampler on each IF output

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors, capacitors
   * - typical
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.14 V
     - 70 C
     - wcs
   * - fast
     - ff
     - 1.26 V
     - 0 C
     - bcs
   * - slow_cold
     - ss
     - 1.14 V
     - 0 C
     - wcs
   * - fast_hot
     - ff
     - 1.14 V
     - 70 C
     - bcs

The conversion gain is lowest at fast_hot, where the resistors and the loop gain are both low, and
the core loop's phase margin is least at the LO trough, where R_F is lowest.

DC servo
--------

The photodiode's DC would otherwise flow through R_F and sit at the core outputs, where it turns
supply ripple on the gate drive into signal. dc_servo senses the core outputs through 200 kOhm
into an integrator with a 0.1 uA tail and 8 pF, and the integrator steers 8 uA between two
self-cascoded sinks on inp and inn. Two 4 uA pedestals from vdd give back to each input what its
sink takes at rest, so no servo current flows through the T-networks in the dark. The sink gates
are filtered at about 2 MHz to keep the mirror noise off the inputs.

The steering pair's reference vcr comes from 1 uA into a 220 kOhm rppd and lies between 0.23
and 0.26 V at every corner, which leaves the steering tails in saturation at slow_cold and the
integrator 73 mV from its lower rail at fast_hot.

The servo loop has at least 72.2 deg of phase margin (slow_cold, LO crest) at every corner and
both LO extremes. After the supply ramp it settles to 1 % of a 1.6 uA photodiode DC within
13.6 us (slow), against 50 us allowed. Both figures come from the extracted core in the
clean-clone .ci/run of commit f0a5ff0, the margin from the combined
return ratio of a voltage and a current injection. The integrator's capacitor returns to the
steering pair's reference, so the servo powers up at zero correction and plays no part in the
channel's own start-up, in which the output common mode, the LO swing and the IF tone settle
within 3.96 us of the end of a 1 us supply ramp (slow_cold), to 5 mV, 5 % and 1 dB of the
settled state, read against a run that starts from the settled operating point (startup bench,
extracted core, same run).

The servo is held while test_en or quad_hold is high. The hold opens the integrator's tail,
pulls the integrator's output to vss and opens it from the capacitor through two switches in
series whose middle node is parked on vcr, and the reference steering gate is held on an equal
capacitor, so the two gates' oxide leakage moves both together. Held with 10 mV at the core
outputs, the outputs change by at most 0.068 % over 10 us (servo_hold_drift, fast_hot). In test
mode its integrator keeps the charge that it settled to
in the dark before the test, the injector's DC flows through the T-networks and each test step settles at the core loop's speed rather than the
servo's.

Quadrature mode
---------------

The quadrature mode gives the amplitude and phase of the tissue response at DC from the same
channel, for a slow ADC. The LO runs at the modulation frequency fRF = 100 MHz in one of four
phases theta, and the differential output settles to

    V(theta) = V_off + K_q I_RF cos(phi - theta)

where I_RF is the photocurrent's amplitude at fRF, phi is its lag behind the fundamental of
rfclk, theta is the LO's delay set by ph1 ph0, and V_off holds every term that does not depend
on theta. I = V(0) - V(180) and Q = V(90) - V(270) are free of V_off, so
A = sqrt(I^2 + Q^2) / (2 K_q) and phi = atan2(Q, I) less the channel's own phase at fRF. Both pass
through one path, so they have no gain imbalance.

lo_phase counts edges of lo4x. While quad_en is low it is cleared and its clock gates are shut.
When quad_en rises, its counter takes rfclk for its first three edges and then runs on its own,
so the LO phase keeps one relation to rfclk after any rise of quad_en. The select by ph1 ph0
leaves through one retiming flip-flop on lo4x, so the phase steps are whole periods of lo4x
whatever the select paths' delays and the duty cycle of lo4x. While quad_hold is low, lo_iq is
held low. In the quadrature mode lo_driver's limiter takes lo_iq, shifted to 3/8 and 7/8 of vdd,
in place of the lo pin, and is fully switched by it. VA_peak is that of the heterodyne mode
within 1.3 mV at every corner, so the gate headroom and triode margin hold, and VA, the
fundamental of the nearly square drive, is about 1.25 times VA_peak.

.. list-table::
   :header-rows: 1

   * - Step
     - Pins
     - Duration
   * - Acquire
     - quad_en high, lo4x running, quad_hold low; lo_iq static, gate drive at its trough,
       servo tracking
     - 50 us after any change of light
   * - Hold
     - quad_hold high; the servo holds at once and lo_iq starts one to two lo4x periods later
     -
   * - Four windows
     - ph1 ph0 = 00, 10, 01, 11 in turn
     - 70 ns of settling to 0.1 % of the step, then at least 10 periods of fRF averaged
   * - Release
     - quad_hold low
     -

lo4x must run for as long as quad_en is high, and a stop of lo4x needs a new rise of quad_en.
rfclk is sampled on the rising edges of lo4x while the counter loads, so its edges must keep out
of the sampling window: lo4x's rising edge must fall 0.45 to 2.45 ns after rfclk's rising edge
(``make quad-window``, schematic, which finds the sampling instant between 0.05 and 0.35 ns
across the corners). The testbenches use 1.25 ns.

The channel's own phase at fRF is calibrated in test mode at the temperature and supply of use,
because the channel's phase and K_q move with both. lo4x runs coherent with rfclk, the injector
replaces the photodiode, and the recovered phase less the injector's own lag gives
the channel's phase. The injector's current lags rfclk's fundamental by 9.5 to 12.6 deg
(0.26 to 0.35 ns) over the corners (injector_dc, schematic), and its block run prints that lag as
iout_lag_deg at each corner.

The IF low-pass passes the DC and attenuates the LO feedthrough at fRF and the sum product at
2 fRF. The ripple left over the averaged windows is given below for every corner, at most
3.1 mV peak-to-peak on ifp - ifn and 1.6 mV on each of ifp and ifn (fast). Each window averages
whole periods of fRF, so the ripple does not enter the levels.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Bound
     - Worst (corner)
   * - quad_gain
     - K_q from the four windows at 1.6 uA
     - 4 kOhm or more
     - 5.95 kOhm (fast_hot)
   * - quad_phase
     - recovered phase of two photodiode phases 90 deg apart, against 90 deg
     - within 1 deg
     - 0.083 deg (fast_hot)
   * - quad_amplitude_ratio
     - ratio of their amplitudes, against 1
     - within 1 %
     - 0.22 % (fast_hot)
   * - quad_steps
     - phase of VA at fRF for each code against rfclk, against its multiple of 90 deg, over
       three starts (a first rise of quad_en, a second rise 13.7 ns later in the lo4x cycle, an
       acquire)
     - within 0.5 deg
     - 0.28 deg (slow_cold), 0.32 deg in 20 mismatch samples there
   * - servo_hold_drift
     - change of the core outputs' differential DC over 10 us held, with 10 mV at the outputs
     - 0.1 % or less
     - 0.068 % (fast_hot)
   * - quad_off
     - lo_phase supply current with quad_en low, lo4x and rfclk running
     - under 1 uA
     - 0.075 uA (fast_hot)

The worst figures come from the clean-clone ``.ci/run`` of commit f0a5ff0, with the core, CMFB
and T-networks extracted, and the results table gives them at every corner. The model bench
prints the real-number model's K_q, with the gate drive a trapezoid between the held extremes,
at every corner beside the transistors':

.. list-table::
   :header-rows: 1

   * - Corner
     - K_q, transistors (kOhm)
     - K_q, model (kOhm)
     - Ripple on ifp - ifn, peak-to-peak (mV)
   * - typical
     - 11.34
     - 11.39
     - 1.58
   * - slow
     - 12.91
     - 12.77
     - 0.69
   * - fast
     - 8.63
     - 8.76
     - 3.10
   * - slow_cold
     - 16.13
     - 16.31
     - 0.89
   * - fast_hot
     - 5.95
     - 5.88
     - 2.39

The ripple on each of ifp and ifn is half that on their difference. lo_phase draws 38 to 49 uA
while running (quad_steps, schematic).

.. figure:: plots/quadrature.png

   V(theta) over the eight windows at typical, from ``signoff sim signoff/susfmtia.toml quad --corner typical`` in ``make curves``

Production test
---------------

The conversion gain can be tested without light. In test mode the injector replaces the
photodiode. It mirrors the reference current and is chopped by the tester's 100 MHz clock on
rfclk, so it delivers a square-wave current into inp whose fundamental stands in for the
photocurrent.

The sequencer (rtl/sequencer.sv) is logic beside the IP that drives test_en, amp1 and amp0 from
three tester pins. Every output is a flip-flop of its own and is cleared by rst_n without a clock,
so test_en stays low from power-up although no test clock runs in normal use.

.. list-table:: Sequencer pins
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - test_clk
     - input
     - Test clock, 50 MHz or less
   * - rst_n
     - input
     - Asynchronous reset, active low, asserted at power-up
   * - key_in
     - input
     - Key bits, taken on rising edges of test_clk
   * - test_en, amp1, amp0
     - output
     - To the IP's pins of the same names
   * - done
     - output
     - High from the end of the third step until the next reset

The sequence is:

1. The tester releases rst_n and shifts the 16-bit key C5A3 (hex) into key_in, most significant
   bit first, one bit a rising edge of test_clk. key_in and rst_n must change away from the
   rising edges (the flow constrains both at half a period after the edge).
2. The edge that takes the last key bit raises test_en with the first code. Each of the three
   codes below is held exactly 50 test-clock cycles (1 us at 50 MHz).
3. After the third step test_en and the code return low and done is raised.

The first key bit that differs locks the sequencer out until the next reset, so a wrong key, a
partial key and a key interrupted by a reset never start test mode.

.. list-table:: Injector steps
   :header-rows: 1

   * - Step
     - amp1 amp0
     - Injected current, peak
     - 100 MHz fundamental
     - Duration
   * - 1
     - 01
     - 1.25 uA
     - 0.80 uA
     - 50 cycles
   * - 2
     - 10
     - 2.5 uA
     - 1.6 uA
     - 50 cycles
   * - 3
     - 11
     - 3.75 uA
     - 2.4 uA
     - 50 cycles

In each step the tester runs its 100 MHz RF clock on rfclk and the 90 MHz LO, and measures the
10 MHz amplitude of ifp - ifn over whole IF periods in the second half of the step, after the core
loop has settled. That amplitude divided by the step's fundamental is the test-mode conversion
gain, and the three steps must stand 1:2:3. The testbench of the channel runs the sequencer
itself (in Icarus, through ngspice's d_cosim) and compares the second step with the gain under an
external 1.6 uA source at every corner (test-mode gain row in the results).

Layout
------

The core amplifier, the CMFB and the T-network cell are drawn and pass DRC and LVS on their own.
Every figure marked extracted below comes from their extracted netlists, with the other blocks
as schematics.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Matching
   * - core_amp
     - 47,520 um2
     - Input pairs A B B A between dummies, each pair in its own n-well, loads D A B B A D,
       first and second stage bleeders A B B A, tails of 50 units of ten 5 um fingers in one
       well, the tails' 22 pF gate capacitor as three 70 um MIM units
   * - cmfb
     - 3,437 um2
     - Sense pair A B B A between dummies, 425 kOhm filter resistor in ten units
   * - tnet
     - 1,437 um2
     - The four resistors in equal units in one row, A B C D B A A B D C B A between dummies on
       vss, so that each resistor is common-centroid

.. figure:: plots/layout_core_amp.png
   :width: 60%

   core_amp

.. figure:: plots/layout_cmfb.png
   :width: 40%

   cmfb

.. figure:: plots/layout_tnet.png
   :width: 40%

   tnet

The extracted R2 and R1 read 1.1 % and 1.6 % above the schematic values, because each unit adds
two contact heads. R1p and R1n sit at different distances from the centre of the row, so a curved
gradient can still unbalance them.

Results
-------

The table gives every row at every corner from the clean-clone ``.ci/run`` of commit f0a5ff0
(24 minutes on 8 cores, 165 CPU minutes), with its margin to the nearer limit, where signoff gave SIGNOFF PASS for core_amp, cmfb and
tnet and SIGNOFF OPEN for the channel. The channel's rows run with the core amplifier, the CMFB
and the T-networks extracted, the core's fingers merged into the schematic's units, and the
other blocks as schematics. The core_amp, cmfb and tnet rows come from those blocks alone,
extracted. IIP3 and the model's agreement come from the real-number model with parameters from
block runs at each corner. Each cell is the worst value at that corner over the LO extremes or
the mismatch samples that the row runs. The phase margins are those of the combined return
ratio, which reads 10 to 11 deg below a voltage injection alone at the LO trough.

.. include:: results.rst

The extracted mismatch run keeps one mismatch draw for each unit of the core, as the schematic
does.

Supply rejection holds 34 dB in every one of the 100 mismatch samples, with 1.1 dB to spare at
slow (sample 17, 35.1 dB), and the nominal channel keeps 4.4 dB at slow. Two of the project's
own figures remain open. The ripple on the triode gate drive is 0.15 V/V at fast_hot (0.55 V/V
before the LO driver's current sources were brought into saturation) against a budget of
0.02 V/V (psrr bench, extracted), and the core tails' current moves 50 to 68 %/V of supply up to
20 MHz against a budget of 10 %/V (``make core-tails``, schematic).

Characteristic curves
---------------------

Every curve below comes from one ``make curves`` on a clean clone of commit f0a5ff0, which ran
the benches with ``signoff sim`` on two cores and drew the plots from the runs' own output
files. The core
amplifier, the CMFB and the T-networks ran from their extracted netlists and the other blocks
from their schematics. The figures printed by these runs match the extracted figures in the
results above.

Conversion gain
~~~~~~~~~~~~~~~

.. figure:: plots/conversion_gain.png

   ``signoff sim signoff/susfmtia.toml conversion -j 2 --corner typical,slow,fast,slow_cold,fast_hot``

At 0.4 V peak of LO the gain is 10.43 kOhm at typical and spreads from 5.61 kOhm at fast_hot to
14.07 kOhm at slow_cold, 0.54 to 1.35 times the typical value. fast_hot keeps 1.61 kOhm above
the specification's 4 kOhm.

Gain against supply
~~~~~~~~~~~~~~~~~~~

``make gain-supply`` runs the conversion bench's channel from its own supply at 0.95, 1 and 1.05
times each corner's (doc/runs/gain_supply.rst, commit 55956da, core, CMFB and T-networks
extracted). The gain rises with supply by 0.63 % per % of supply at typical, 0.90 at slow (the
most), 0.54 at fast, 0.78 at slow_cold and 0.59 at fast_hot. These runs move the whole channel's
supply and do not separate the blocks' shares.

Supply ripple therefore modulates the IF tone. With 20 mV peak of sine ripple at 1 MHz on vdd
(am_sideband bench, same run), the sidebands at 9 and 11 MHz read -44.2 and -43.2 dBc at
typical, -41.2 and -40.7 dBc at slow and -44.5 and -44.1 dBc at fast_hot; m/2 from the
sensitivity above predicts -45.7, -42.1 and -45.7 dBc, and the difference between the two
sidebands shows some phase modulation beside the amplitude modulation. The ripple itself reaches the IF as
0.07 to 0.09 mV at 1 MHz. A sensor logic that puts 20 mV on the supply thus sets a floor near
-41 dBc beside the tone, which an ADC's window of whole periods of the ripple does not remove.

Core loop gain
~~~~~~~~~~~~~~

.. figure:: plots/loop_gain.png

   ``signoff sim signoff/susfmtia.toml loop -j 2 --corner typical,slow,fast,slow_cold,fast_hot
   --at lo_extreme=-1,1``, plotted at the corners of least margin and at fast_hot

The loop gain is the return ratio combined from a voltage and a current injection at the core
outputs. The margin is least at the LO trough, where R_F is lowest, with 55.2 deg at slow_cold
and 64.4 deg at slow, and the trough crossovers lie at 300 to 390 MHz. At the crest the margin is
93 to 136 deg. Above crossover the loop gain falls steadily to about -70 dB at 10 GHz, the end
of the sweep.

Supply rejection
~~~~~~~~~~~~~~~~

.. figure:: plots/supply_rejection.png

   ``signoff sim signoff/susfmtia.toml psrr -j 2 --corner typical,slow,fast,slow_cold,fast_hot
   --samples 0``, plotted at the worst corner

Rejection is the differential IF output per volt of supply ripple, referred to 0 dB at 1 V/V.
slow is the worst corner, with 38.4 dB at 0.20 MHz when lit (2.4 uA DC) at the LO crest,
above the servo's crossover and near the corner of the vcm filter. Dark, the rejection stays above 51 dB at every
corner, and lit at the crest is the worst case at every corner (39.9 to 43.2 dB elsewhere).

.. figure:: plots/supply_rejection_mismatch.png

   ``signoff sim signoff/susfmtia.toml psrr -j 2 --corner typical --samples 20``, fixed seeds

The band spans the 20 mismatch samples at typical, each taken as the worst of the four cases at
every frequency. The worst sample (17) reads 36.09 dB. Above 10 MHz the samples
spread again towards the band edge. The other corners' mismatch runs are in the results above.

Input current noise
~~~~~~~~~~~~~~~~~~~

.. figure:: plots/input_noise.png

   ``signoff sim signoff/susfmtia.toml noise -j 2 --corner typical --at lo_extreme=-1,1``

The noise is a .noise estimate with the gate drive held at each LO extreme, taken differentially
at the core outputs ahead of the IF filter and referred to the photodiode current. It falls to
2.4 pA/rtHz near 8 MHz and then rises about in proportion to frequency, to 4.81 and
4.85 pA/rtHz at 100 MHz (trough and crest) and 8 pA/rtHz near 200 MHz, so the specified point
sits on the rising slope.

k1 against VA
~~~~~~~~~~~~~

The conversion gain rises with the gate-drive amplitude VA as k1 = 1/2 R1 R2 beta VA predicts.
At typical it rises by 10.29 kOhm per 100 mV of VA from 32 to 148 mV (0.33 to 1.53 times the
nominal 97 mV), with an intercept of 0.49 kOhm (``make k1-sweep`` on commit a3fb769, extracted
core, CMFB and T-networks). The gain per millivolt of VA falls from 113 to 105 Ohm over that
span, so the straight line misses by up to 4.5 % at the smallest VA. Note that the trough of the
gate drive comes within 33 mV of the triode device's threshold at the largest VA. VA is moved in
this sweep by current sources of the testbench in the LO limiter (doc/runs/k1_sweep.rst).

.. figure:: plots/k1_va.png
   :width: 70%

   Conversion gain against VA at typical, with the straight-line fit.

Two-tone linearity
~~~~~~~~~~~~~~~~~~

IIP3 is taken from the real-number model with tones at 100 and 99.5 MHz, each with its share of
an equal DC, and the LO at 91 MHz. The IF tones fall at 9 and 8.5 MHz and the third-order
products at 9.5 and 8 MHz. IIP3 is where the slope-1 and slope-3 lines through the levels with a
slope-3 product meet. It is 62.2 uA a tone at typical and 43.2 uA at slow_cold, the lowest of the
five corners, against 5 uA required (iip3 bench in the CI run of commit f0a5ff0, model parameters from the
extracted core, CMFB and T-networks and the other blocks' schematics).

.. figure:: plots/two_tone.png
   :width: 70%

   Model two-tone test at typical (``make two-tone``).

With an equal DC, the model's 1 dB compression point with one tone lies at 8.2 to 11.7 uA. It is
set by the servo's range of about 7.5 uA: above it the photodiode's DC flows through R_F and
drives the core outputs towards their limit.

Model
-----

model/susfmtia_model.sv is a real-number model of the channel for records too long for
transistor runs. It runs in Icarus Verilog and Verilator at a 1 ps step with the same results.
Its parameters are measured at each corner by block runs of the LO driver, the T-network, the core
amplifier, the IF buffer and the dc servo (benches/model), never fitted to the channel's
conversion gain.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Function
   * - ipd
     - real, A
     - Photodiode current into inp (the bench's 2 pF and 50 Ohm are part of the model)
   * - vdd
     - real, V
     - Supply, whose ripple reaches the output through the gate drive and the servo
   * - rfclk, test_en, amp0, amp1
     - logic
     - Test pins, as on the top cell
   * - vif
     - real, V
     - Differential IF output, V(ifp) - V(ifn)

The model agrees with the transistors' conversion gain within 0.10 to 0.29 dB over the five
corners (model bench in the CI run of commit f0a5ff0), reading 1 to 4 % high at each. Its supply rejection,
taken with the worst coupling between DC and 20 MHz, is 2 to 6 dB below the transistors'. The
core's mismatch paths (pair wells and tails) are not in the model, so it gives the nominal
channel's rejection only. Its input noise is white at the core's .noise figure at 100 MHz, with a
fixed seed.
