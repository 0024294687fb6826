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
```

| Cell | Ports | Function |
|---|---|---|
| core_amp | inp inn outp outn cmc ib vdd vss | three PMOS-input differential stages with rppd loads and NMOS bleed sinks |
| cmfb | outp outn cmc vcm ib vdd vss | holds the output common mode at vdd/4 from a low-passed rhigh divider |
| tnet | in out vg s vss | R2 and R1 (rhigh), M1 (6/0.5 um), MIM across R1 |
| lo_driver | lo tmid vg ib vdd vss | limiter on a constant-gm bias, level shift from a replica of M1 that follows tmid |
| if_buffer | inp inn outp outn ib vdd vss | Sallen-Key low-pass and PMOS source followers |
| injector | out outd rfclk en a0 a1 ib vdd vss | test-mode current of 1/8, 2/8 or 3/8 of IREF chopped by the RF clock |
| bias | iref ibcore ibcmfb iblo ibbuf ibinj vdd vss | cascoded NMOS mirror of the 10 uA reference |

The top cell is `susfmtia inp inn lo iref rfclk test_en amp0 amp1 ifp ifn vdd vss` in
cells/susfmtia.spice. The injector code is a1 a0 = 01, 10, 11 for 1.25, 2.5 and 3.75 uA peak,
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

The test-mode gain is referred to the fundamental of the injector's measured current. The
sequencer that will drive these pins is not built yet. It must hold test_en low from power-up by
an asynchronous reset that needs no clock, since no test clock runs in normal use, and it must
hold each of its three steps for a fixed number of test-clock cycles, at least 1 us at 50 MHz,
so that every step covers settling and several IF periods.

## Results

Every figure below comes from the schematic (no block is drawn yet), from one run of `.ci/run`
on a clean clone of commit 2261b7b (`signoff run signoff/susfmtia.toml`, verdict SIGNOFF OPEN).
The worst corner is named; the corners are those of signoff/corners.toml.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| conversion gain, typical | 4 kOhm min | 10.03 kOhm | typical | met |
| conversion gain, every corner | 4 kOhm min | 5.39 kOhm | fast_hot | met |
| core loop phase margin, both LO extremes | 50 deg min | 74.7 deg | slow_cold, trough | met |
| common-mode loop phase margin | 50 deg min | 82.9 deg | fast | met |
| start-up after a 1 us supply ramp | 5 us max | 2.37 us | slow_cold | met |
| gate headroom below vdd | 0 mV min | 262 mV | slow | met |
| triode margin | 0 mV min | 27 mV | slow_cold | met |
| supply rejection, DC to 20 MHz | 34 dB min | 9.7 dB | slow | open |
| supply rejection, 20 mismatch samples | 34 dB min | 12.8 dB | sample 13 | open |
| test-mode gain error | 10% max | 1.6% | slow_cold | met |
| input noise at 100 MHz (.noise estimate) | 8 pA/rtHz max | 4.63 pA/rtHz | typical, crest | met (stretch 5 met) |
| supply current, test mode off | 12 mA max | 6.40 mA | typical | met |
| IF output offset, untrimmed | reported | 34.5 mV sigma | 20 samples | reported |
| IIP3, model agreement, sequencer, flow | | not built yet | | open |

The conversion gain is 10.03, 10.65, 7.90, 13.56 and 5.39 kOhm at typical, slow, fast,
slow_cold and fast_hot. Supply rejection holds in the dark (below -60 dB) but not with
photocurrent, because the LO driver's gate drive follows the supply; the attempts and the path
found are in doc/notes.rst. The project's own rows (held gate-drive extremes against the running
swing, 2.4% worst, and gate ripple, 0.54 V/V at fast_hot against 0.02 V/V) are in
signoff/susfmtia.toml. Block runs outside CI are recorded in doc/runs.

## Use

The project needs `signoff`, the project's sign-off command, with ngspice 45 and the IHP SG13G2
PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; a
`SIGNOFF OPEN` verdict means that every failing item is on the pending list, signoff/pending,
which `make test` prints.

    make sim     # the channel at typical, printing the conversion gain
    make test    # the measurement code's tests, then signoff run on every configuration

Longer runs are make targets whose results are recorded in doc/runs: `make lo-sweep`,
`make ifbuf-sweep`, `make injector-sweep`, `make rated` (the rated 2.4 uA input and the
injector's third step) and `make crossings` (ss, 70 C, bcs, 1.14 V and ff, 0 C, wcs, 1.26 V).

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the hierarchy susfmtia.spice |
| benches/ | ngspice decks, the shared bench fixture and the measurement script |
| signoff/ | the configuration, the locked limits and corners, the pending list |
| doc/ | design notes, design review, recorded block runs |
| tests/ | tests of the measurement code and their cases |
