susfmtia test-mode gain against external injection
.include ../cells/susfmtia.spice
.include fixture.inc
.include quad_idle.inc
.param ramp=0 supply_ac=0 dark=15.5n ipd_dc=0 ipd_ac=0 ipd_rf=0 ipd_phase=0
.param clk_on=1 clk_delay=600n
.param lo_amp=0.4
.param last_step=2 max_step=40p

* injector outputs brought out through an ammeter, which is a bench measurement element
xdut inp inn lo iref rfclk test_en amp0 amp1 lo4x quad_en ph1 ph0 quad_hold ifp ifn outp outn outp outn injp inn outp outn vdd 0 susfmtia_open
vinj injp inp dc 0

* external 1.6 ua tone until 600 ns, where the second tone cancels it while the sequencer raises
* test_en and the tester starts the rf clock. The tone carries no dc, so the servo settles dark at
* the operating point and test_en holds the dark correction, as in production test.
iext_rf 0 pd sin(0 1.6u 100e6)
iext_off 0 pd sin(0 1.6u 100e6 600n 0 180)

vlo los 0 dc 0 sin(0 {lo_amp} 90e6)
rlo los loc 50
clo loc lo 10p

* tester: reset released at 285 ns, then key c5a3 msb first, set on falling edges of the 50 mhz
* test clock so that its last bit is taken by the rising edge at 600 ns
vrst rstx 0 pwl(0 0 285n 0 285.2n {vdd})
vtck tckx 0 pulse(0 {vdd} 20n 200p 200p 9.8n 20n)
vkey keyx 0 pwl(0 0 290n 0 290.2n {vdd} 330n {vdd} 330.2n 0 390n 0 390.2n {vdd} 410n {vdd} 410.2n 0
+ 430n 0 430.2n {vdd} 470n {vdd} 470.2n 0 490n 0 490.2n {vdd} 510n {vdd} 510.2n 0 570n 0 570.2n {vdd}
+ 610n {vdd} 610.2n 0)
* equal thresholds, so that no edge passes through unknown, which Verilog takes as a second rising edge
atester [tckx rstx keyx] [tck rst key] tester
.model tester adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* sequencer in icarus, whose pins drive the 1 kohm test-pin resistors of the fixture
asequencer [tck rst key] [tend a1d a0d done] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sequencer.vvp"] delay=10p
apins [tend a1d a0d] [ten a1x a0x] pins
.model pins dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)

* steps of 1 us from 600 ns, each window 400 ns into its step; last_step=3 runs on to code 11
.save v(ifp) v(ifn) i(vinj)
* reltol 1e-3 moves gain_error_pct by 0.03 at slow and 0.07 at typical, against a margin of 9 %
.options reltol=1e-3
.tran {max_step} {last_step*1u+310n} 0 {max_step}
.control
run
wrdata testmode.txt v(ifp)-v(ifn) i(vinj)
.endc
.end
