susfmtia dc servo start-up from a supply ramp with the lo idle
.include ../cells/susfmtia.spice
.include fixture.inc
.include quad_idle.inc
.include test_pins.inc
.param ramp=1 supply_ac=0 dark=15.5n ipd_dc=1.6u ipd_ac=0 ipd_rf=0 ipd_phase=0
.param clk_on=0 clk_delay=1 ten=0 ten_at=1n code0=0 code1=0

xdut inp inn lo iref rfclk test_en amp0 amp1 lo4x quad_en ph1 ph0 quad_hold ifp ifn vdd 0 susfmtia

* lo source idle behind its coupling capacitor
vlo los 0 dc 0
rlo los loc 50
clo loc lo 10p

* Every node starts at 0 v and the servo at zero correction, so the photodiode's dc
* first flows through the t-networks and is then taken up by the sinks. The idle rf
* clock starts after the run, so that its edges set no time steps.
.tran 10n 80u 0 10n uic
.control
set num_threads=1
run
wrdata servo_startup.txt v(xdut.outp)-v(xdut.outn)
.endc
.end
