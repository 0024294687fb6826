susfmtia if output offset, dark photodiode
.include ../cells/susfmtia.spice
.include fixture.inc
.include quad_idle.inc
.include test_pins.inc
.param ramp=0 supply_ac=0 dark=15.5n ipd_dc=0 ipd_ac=0 ipd_rf=0 ipd_phase=0
.param clk_on=0 clk_delay=0 ten=0 ten_at=1n code0=0 code1=0

xdut inp inn lo iref rfclk test_en amp0 amp1 lo4x quad_en ph1 ph0 quad_hold ifp ifn vdd 0 susfmtia

* lo source idle behind its coupling capacitor, so lo rests at its on-chip bias
vlo los 0 dc 0
rlo los loc 50
clo loc lo 10p

.control
op
let offset = 1000 * (v(ifp) - v(ifn))
let cm = 1000 * (v(ifp) + v(ifn)) / 2
echo "if_offset_mv = $&offset"
echo "if_cm_mv = $&cm"
.endc
.end
