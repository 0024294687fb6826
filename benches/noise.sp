susfmtia input current noise at 100 mhz at the lo extremes
.include ../cells/susfmtia.spice
.include fixture.inc
.include quad_idle.inc
.include test_pins.inc
.param ramp=0 supply_ac=0 dark=15.5n ipd_dc=1.6u ipd_ac=1 ipd_rf=0 ipd_phase=0
.param clk_on=0 clk_delay=0 ten=0 ten_at=1n code0=0 code1=0
.param lo_extreme=-1

xdut inp inn lo iref rfclk test_en amp0 amp1 lo4x quad_en ph1 ph0 quad_hold ifp ifn vdd 0 susfmtia

* lo held through 50 ohm as in the loop deck, and run at 0.4 v peak for the gate swing
vlo los lox dc {vdd*5/8} sin({vdd*5/8} 0.4 90e6)
vlox lox 0 dc {lo_extreme*0.4}
rlo los lo 50

* kept on the sparse solver, because klu has no noise analysis
.options sparse

* the clocked circuit's noise is an estimate: .noise at a held gate drive, referred to the
* photodiode current at the core outputs, ahead of the if filter
.control
op
let held = v(lox)
set held = $&held
let gate = 1000 * (v(xdut.xch.vg) - v(xdut.xch.tmid))
echo "gate_drive_mv = $&gate"
alter vlox dc = -0.4
op
let trough = 1000 * (v(xdut.xch.vg) - v(xdut.xch.tmid))
set trough = $&trough
alter vlox dc = 0.4
op
let crest = 1000 * (v(xdut.xch.vg) - v(xdut.xch.tmid))
set crest = $&crest

* gate swing with the lo running, beside the held extremes
alter vlox dc = 0
tran 40p 160n 0 40p
let held_trough = 0 * time + $trough / 1000
let held_crest = 0 * time + $crest / 1000
wrdata drive.txt v(xdut.xch.vg)-v(xdut.xch.tmid) held_trough held_crest
echo "drive_trough_mv = $trough"
echo "drive_crest_mv = $crest"

alter vlox dc = $held
noise v(xdut.outp, xdut.outn) ipd lin 1 100e6 100e6
let input_pa_rthz = 1e12 * inoise_spectrum
let output_nv_rthz = 1e9 * onoise_spectrum
echo "input_pa_rthz = $&input_pa_rthz"
echo "output_nv_rthz = $&output_nv_rthz"

* spectrum at the same held drive, for the datasheet
noise v(xdut.outp, xdut.outn) ipd dec 20 100k 1g
* a swept run leaves its integrated plot current, so step back to the spectrum
setplot previous
wrdata noise_spectrum.txt inoise_spectrum onoise_spectrum
.endc
.end
