# susfmtia

susfmtia is a frequency-mixing transimpedance front end for a frequency-domain near-infrared
spectroscopy chip, on IHP SG13G2 with sg13_lv devices from one 1.2 V supply (1.14 to 1.26 V,
0 to 70 C). It takes the 100 MHz modulated current of an avalanche photodiode and mixes it with
a 90 MHz LO inside the T-feedback networks of a fully differential transimpedance amplifier, so
the 10 MHz difference tone appears as a differential voltage at the input of a 2 pF ADC sampler.

Each T-network is R2 from the input to node t and R1 from t to the opposite output, with a
deep-triode NMOS (M1) shunting t. The LO drives the gate of M1, so the feedback resistance
R_F(t) = R2 + R1 (1 + gds1(t) R2) carries the term R1 R2 beta VA cos(wLO t), and the product
with the photocurrent appears at the output with k1 = 1/2 R1 R2 beta VA (Yun, Sthalekar and
Joyner, "CMOS Integrated Avalanche Photodiodes and Frequency-Mixing Optical Sensor Front End for
Portable NIR Spectroscopy Instruments", section III).

The datasheet, doc/datasheet.rst, gives the pins, operating conditions, production test, results
and characteristic curves.

## Block diagram

```
 photodiode --50R-- inp --+------------------------+
 (2 pF, 15.5 nA)          |  tnet p: R2 - t - R1   |--> outn
 dummy 2 pF --50R-- inn --|  tnet n: R2 - t - R1   |--> outp
                          |  M1 sources joined: tmid
                          v                        |
                       core_amp ----- outp/outn -----> if_buffer --> ifp/ifn --> 2 pF samplers
                          ^ cmc                    |
                          +-------- cmfb <---------+
 LO 90 MHz --C--50R-- lo --> lo_driver --> vg (both M1 gates), senses tmid
 IREF 10 uA --------- iref -> bias --> 10 uA to every block
 RF clock --50R---- rfclk -> injector --> inp, with an identical idle output on inn
 lo4x, rfclk, ph1 ph0 -> lo_phase --> lo_iq into lo_driver when quad_en is high
 outp/outn --> dc_servo --> sinks the photodiode's dc from inp, matched branch on inn
```

| Cell | Ports | Function |
|---|---|---|
| core_amp | inp inn outp outn cmc ib vdd vss | three PMOS-input differential stages with rppd loads and NMOS bleed sinks, each pair in its own well (drawn) |
| cmfb | outp outn cmc vcm ib vdd vss | holds the output common mode at vdd/4 from a low-passed rhigh divider (drawn) |
| tnet | inp outn inn outp vg s vss | both halves: R2 and R1 (rhigh), M1 (6/0.5 um), MIM across R1 (drawn) |
| lo_driver | lo lo_iq quad_en tmid vg ib vdd vss | limiter on a constant-gm bias, level shift from a replica of M1 that follows tmid; quad_en swaps lo for lo_iq |
| lo_phase | lo4x rfclk quad_en quad_hold ph1 ph0 lo_iq vdd vss | quadrature LO: counter on lo4x aligned to rfclk, 4:1 select, retiming flip-flop |
| if_buffer | inp inn outp outn ib vdd vss | Sallen-Key low-pass and PMOS source followers |
| injector | out outd rfclk en a0 a1 ib vdd vss | test-mode current of 1/8, 2/8 or 3/8 of IREF chopped by the RF clock |
| dc_servo | outp outn inp inn test_en quad_hold ib vdd vss | integrator on the core outputs steering self-cascoded sinks on inp and inn, with 4 uA pedestals; test_en or quad_hold holds it |
| bias | iref ibcore ibcmfb iblo ibbuf ibinj ibsrv vdd vss | cascoded NMOS mirror of the 10 uA reference |

The top cell is `susfmtia inp inn lo iref rfclk test_en amp0 amp1 lo4x quad_en ph1 ph0 quad_hold ifp ifn vdd vss`
in cells/susfmtia.spice. The quadrature pins (lo4x, quad_en, ph1, ph0, quad_hold) are held low in the
heterodyne mode; the datasheet gives the quadrature mode and its sequence. The injector code is a1 a0 = 01, 10, 11 for 1.25, 2.5 and 3.75 uA peak,
with test_en asserted.

## Test mode

In production test the injector replaces the photodiode, so a tester can measure the conversion
gain without light. It mirrors IREF and is chopped by the tester's RF clock on rfclk.

| test_en | amp1 | amp0 | Injected current, peak | 100 MHz fundamental |
|---|---|---|---|---|
| 0 | x | x | none | none |
| 1 | 0 | 0 | none | none |
| 1 | 0 | 1 | 1.25 uA | 0.80 uA |
| 1 | 1 | 0 | 2.5 uA | 1.6 uA |
| 1 | 1 | 1 | 3.75 uA | 2.4 uA |

The test-mode gain is referred to the fundamental of the injector's measured current. test_en
also holds the dc servo at the correction that it had settled to in the dark, as in production
test, so the injector's DC flows through the T-networks and each step settles at the core loop's
speed.

The sequencer (rtl/sequencer.sv) drives these pins from the tester's test_clk, rst_n and key_in.
Its asynchronous reset holds test_en low from power-up without a clock. After reset, the first
16 bits taken on rising edges of test_clk must be the key C5A3 (hex), most significant bit first.
The sequencer then holds codes 01, 10 and 11 for 50 test-clock cycles each (1 us at 50 MHz) and
raises done. A wrong bit locks it out until the next reset. The design notes give its timing,
its benches and its pass through the stock flow.

## Results

The core amplifier, its CMFB and both T-networks are drawn (layout/draw.py) and every channel row
runs on their extracted netlists, the core's with its fingers merged into the schematic's units
(layout/merge_fingers.py). lo_driver, lo_phase, if_buffer, injector, dc_servo and bias run as schematics.
signoff prints "on the schematic" for a row whenever at least one block of its runs came from a
schematic, so every channel row reads so although the three drawn blocks ran extracted. No run
of the channel with every block on its schematic was made for this table, so each row has its
extracted figure alone. The figures come from one run of `.ci/run` on a clean clone of commit
f0a5ff0 with an empty HOME (23.6 minutes on 8 cores, 165.0 CPU minutes, longest single run the
testmode deck at fast with 6.9 CPU minutes): SIGNOFF PASS for core_amp, cmfb and tnet, and SIGNOFF OPEN for susfmtia, whose one open
item is the own row gate_supply_ripple, on the pending list. The four planted faults of the
channel and the layout fault of tnet were caught. The worst corner is named, and the margin is
the distance to the limit in the row's unit and in percent of the limit; the datasheet
(doc/results.rst) gives every row at every corner.

| Row | Limit | Worst | Where | Margin | Status |
|---|---|---|---|---|---|
| conversion gain at 0.4 V peak of LO, typical | 4 kOhm min | 10.43 kOhm | typical | 6.43 kOhm (161 %) | met |
| conversion gain at 0.4 V peak of LO, every corner | 4 kOhm min | 5.61 kOhm | fast_hot | 1.61 kOhm (40 %) | met |
| core loop phase margin, both LO extremes | 50 deg min | 55.2 deg | slow_cold, trough | 5.2 deg (10 %) | met |
| common-mode loop phase margin | 50 deg min | 67.9 deg | fast | 17.9 deg (36 %) | met |
| start-up, CM, LO swing and IF tone, from the end of a 1 us supply ramp to 5 mV, 5 % and 1 dB of the settled state | 5 us max | 3.96 us | slow_cold | 1.04 us (21 %) | met |
| gate headroom below vdd | 0 mV min | 217 mV | fast_hot | 217 mV | met |
| triode margin, from M1's own threshold | 0 mV min | 18.6 mV | slow_cold | 18.6 mV | met |
| supply rejection, DC to 20 MHz | 34 dB min | 38.4 dB | slow | 4.4 dB (13 %) | met |
| supply rejection, 20 mismatch samples at every corner | 34 dB min | 35.1 dB | slow, sample 17 | 1.1 dB (3 %) | met |
| test-mode gain error, sequencer through d_cosim, dark hold | 10 % max | 1.12 % | slow_cold | 8.88 % (89 %) | met |
| input noise at 100 MHz (.noise estimate) | 8 pA/rtHz max | 4.85 pA/rtHz | typical, crest | 3.15 pA/rtHz (39 %) | met (stretch 5 met) |
| supply current, test mode off | 12 mA max | 6.99 mA | typical | 5.01 mA (42 %) | met |
| IIP3, model | 5 uA min | 43.2 uA | slow_cold | 38.2 uA (765 %) | met (stretch 10 met) |
| model against transistors, conversion gain | 1 dB max | 0.29 dB | fast | 0.71 dB (71 %) | met |
| sequencer bench failures, Icarus and Verilator | 0 max | 0 | | 0 | met |
| sequencer reset test, unknown outputs | 0 max | 0 | | 0 | met |
| routed sequencer, violations | 0 max | 0 | | 0 | met |
| sequencer slack, slow, 5% derate | 0 ns min | 0.42 ns | | 0.42 ns | met |
| sequencer slack, fast, 5% derate | 0 ns min | 0.18 ns | | 0.18 ns | met |
| IF output offset, untrimmed | reported | 1.59 mV sigma | 20 samples | | reported |
| own: held gate-drive extremes, loop bench | 10 % max | 2.80 % | slow_cold | 7.20 % (72 %) | met |
| own: held gate-drive extremes, noise bench | 10 % max | 1.18 % | typical | 8.82 % (88 %) | met |
| own: gate-drive supply ripple, DC to 20 MHz | 0.02 V/V max | 0.152 V/V | fast_hot | -0.132 V/V (-662 %) | unmet, pending |
| own: LO driver's least VDS - VDSAT | 20 mV min | 22.1 mV | fast_hot | 2.1 mV (10 %) | met |
| own: dc servo loop phase margin | 60 deg min | 72.2 deg | slow_cold, crest | 12.2 deg (20 %) | met |
| own: dc servo start-up to 1 % | 50 us max | 13.6 us | slow | 36.4 us (73 %) | met |
| own: servo integrator saturation margin | 20 mV min | 73.4 mV | fast_hot | 53.4 mV (267 %) | met |
| own: the same, 20 mismatch samples at typical and fast_hot | 20 mV min | 42.7 mV | fast_hot, sample 6 | 22.7 mV (113 %) | met |
| own: quadrature conversion gain K_q at 1.6 uA | 4 kOhm min | 5.95 kOhm | fast_hot | 1.95 kOhm (49 %) | met |
| own: quadrature phase of two photodiode phases, against 90 deg | 1 deg max | 0.083 deg | fast_hot | 0.92 deg (92 %) | met |
| own: quadrature amplitude ratio of the two | 1 % max | 0.22 % | fast_hot | 0.78 % (78 %) | met |
| own: LO phase steps against rfclk, three starts | 0.5 deg max | 0.28 deg | slow_cold | 0.22 deg (44 %) | met |
| own: the same, 20 mismatch samples at slow_cold | 0.5 deg max | 0.32 deg | slow_cold, sample 13 | 0.18 deg (36 %) | met |
| own: held servo drift over 10 us, 10 mV at the outputs | 0.1 % max | 0.068 % | fast_hot | 0.032 % (32 %) | met |
| own: lo_phase supply current, quad_en low | 1 uA max | 0.075 uA | fast_hot | 0.93 uA (92 %) | met |

The phase margins are the combined return ratio of a voltage and a current injection at the
break. The voltage injection alone reads about 10 deg more at the trough. The supply rejection's
mismatch run reads 36.09, 35.10, 36.92, 36.63 and 37.47 dB in its worst sample at typical, slow,
fast, slow_cold and fast_hot. Each added device reorders the fixed-seed draws, so each figure is
the worst of its own 20. The LO driver keeps every current source and cascode in saturation at
every corner (design notes, "LO driver in saturation"), which took the gate ripple at fast_hot
from 0.55 to 0.15 V/V. The
plan's 40 dB is not reached in the worst sample at any corner. Start-up is read against a run
that starts from the settled operating point, because the servo still moves the outputs at the
end of the 8 us ramp run.

The conversion gain on the extracted core at 0.4 V peak of LO is 10.43, 11.37, 8.22, 14.07 and 5.61 kOhm at typical,
slow, fast, slow_cold and fast_hot. It rises with supply by 0.54 to 0.90 % per % (slow the most),
and 20 mV peak of supply ripple at 1 MHz puts sidebands of -40.7 to -44.5 dBc beside the IF tone
(`make gain-supply`, doc/runs/gain_supply.rst). At typical the gain rises with the gate drive
amplitude VA at 10.29 kOhm per 100 mV from 32 to 148 mV, but bends by 7 % over that span, so the
straight line misses by up to 4.5 % (`make k1-sweep` on commit a3fb769, extracted, with only the
tail fingers merged, not rerun since).
The real-number model (model/susfmtia_model.sv), with parameters from block runs at each corner,
reads 1 to 4 % above the transistors' conversion gain at every corner (0.10 to 0.29 dB), and its
two-tone test gives IIP3 of 43.2 (slow_cold) to 71.0 uA (fast). In the quadrature mode its K_q
lies within 2 % of the transistors' at every corner (11.39 against 11.34 kOhm at typical). The IF output offset is the
differential DC at ifp and ifn in the dark, with no trim. The dc servo holds the core outputs near
its own offset, which is why the figure is far below the first cut's 34.5 mV. The conversion bench
also prints the DC at the IF output with the photodiode's DC present (if_dc_mv, 0.31 mV at
typical at 1.6 uA, extracted), and `make rated`
prints it at the rated 2.4 uA.

The dc servo's loop crosses over at 33 to 130 kHz. The core tails' supply sensitivity stays open
(50 to 68 %/V up to 20 MHz against 10 %/V, `make core-tails`). The drawn blocks pass DRC and LVS
in their own configurations: core_amp (A0 49.7 to 83.4, 47,520 um2), cmfb (3,437 um2) and tnet
(1,437 um2). Block runs outside CI are recorded in doc/runs; the crossing runs
(doc/runs/crossings.rst) show that at ss, 70 C, bcs, 1.14 V, outside the judged corners, the LO
driver's tail and top source leave saturation by up to 57 mV.

## Use

The project needs `signoff`, the project's sign-off command, with ngspice 45 and the IHP SG13G2
PDK under `$PDK_ROOT`, Icarus Verilog 13 and Verilator 5 for the sequencer and the model, and
OpenROAD's stock flow under `$FLOW_HOME`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; a
`SIGNOFF OPEN` verdict means that every failing item is on the pending list, signoff/pending,
which `make test` prints.

    make sim     # the channel at typical, printing the conversion gain
    make test    # the measurement code's tests, then signoff run on every configuration
                 # 23.6 minutes on 8 cores and 165.0 CPU minutes in the last clean-clone run; not timed on 2 cores

Longer runs are make targets whose results are recorded in doc/runs: `make lo-sweep`,
`make ifbuf-sweep`, `make injector-sweep`, `make core-tails`, `make rated` (the rated 2.4 uA
input and the injector's third step), `make k1-sweep` (the conversion gain against VA at
typical, with its straight-line fit and doc/plots/k1_va.png) and `make crossings` (ss, 70 C,
bcs, 1.14 V and ff, 0 C, wcs, 1.26 V) and `make quad-window` (the quadrature LO's phase against
the offset of lo4x from rfclk at every corner). `make gds` builds the layouts from layout/draw.py into build/gds, `make extract`
writes the core's extraction with its fingers merged into the schematic's units, which the channel simulates, and
`make plots` draws doc/plots/layout_*.png from the built GDS. `make curves` runs the benches behind
the datasheet's curves on the extracted channel and draws them into doc/plots. `make flow` runs
the sequencer through the stock flow and prints its routing violations and worst slacks.
`make model-params` writes the model's committed default parameters (model/model_params.svh)
from the block runs at typical, `make two-tone` draws the model's two-tone test, and
`make results` writes doc/results.rst from the values that `make signoff` leaves.

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the hierarchy susfmtia.spice |
| model/ | the real-number model, its testbenches and its committed default parameters |
| rtl/ | the production-test sequencer |
| tb/ | the sequencer's benches, the d_cosim wrapper and their run script |
| flow/ | the stock flow's configuration, constraints, run script and report reader |
| benches/ | ngspice decks, the shared bench fixture, the measurement script, and the model's command bench with its block decks (benches/model) |
| layout/ | the layout script, the plot script and the finger merge of the core's extraction |
| signoff/ | the configurations, the locked limits and corners, the pending list |
| doc/ | datasheet, its results table and plot scripts, design notes, design review, recorded block runs |
| tests/ | tests of the measurement, merge and report code, their cases, and the planted faults |
