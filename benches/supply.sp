susfmtia supply current in operation, test mode off
.include ../cells/susfmtia.spice
.include fixture.inc
.include quad_idle.inc
.include test_pins.inc
.param ramp=0 supply_ac=0 dark=15.5n ipd_dc=1.6u ipd_ac=0 ipd_rf=1.6u ipd_phase=0
.param clk_on=0 clk_delay=0 ten=0 ten_at=1n code0=0 code1=0
.param lo_amp=0.4 max_step=160p

xdut inp inn lo iref rfclk test_en amp0 amp1 lo4x quad_en ph1 ph0 quad_hold ifp ifn vdd 0 susfmtia

vlo los 0 dc 0 sin(0 {lo_amp} 90e6)
rlo los loc 50
clo loc lo 10p

* the bench's own reference and photodiode sources also hang on vdd, so the chip's
* current is taken as vdd's total less the 10 ua reference source
.save i(vsup)
.tran {max_step} 300n 0 {max_step}
.control
run
meas tran idd avg i(vsup) from=100n to=300n
let idd_ma = -1000 * idd - 0.01
echo "idd_ma = $&idd_ma"
.endc
.end
