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

## Results

RESULTS

## Use

The project needs `signoff`, the project's sign-off command, with ngspice 45 and the IHP SG13G2
PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; a
`SIGNOFF OPEN` verdict means that every failing item is on the pending list, signoff/pending,
which `make test` prints.

    make sim     # the channel at typical, printing the conversion gain
    make test    # the measurement code's tests, then signoff run on every configuration

Longer block runs are make targets whose results are recorded in doc/: `make lo-sweep`,
`make ifbuf-sweep` and `make injector-sweep`.

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the hierarchy susfmtia.spice |
| benches/ | ngspice decks, the shared bench fixture and the measurement script |
| signoff/ | the configuration, the locked limits and corners, the pending list |
| doc/ | design notes, design review, recorded block runs |
| tests/ | tests of the measurement code and their cases |
