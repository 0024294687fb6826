susfmtia test-mode gain against external injection
.include ../cells/susfmtia.spice
.include fixture.inc
.param ramp=0 supply_ac=0 dark=15.5n ipd_dc=0 ipd_ac=0 ipd_rf=0 ipd_phase=0
.param clk_on=1 clk_delay=600n ten=1 ten_at=600n code0=0 code1=1
.param lo_amp=0.4

* injector outputs brought out through an ammeter, which is a bench measurement element
xdut inp inn lo iref rfclk test_en amp0 amp1 ifp ifn outp outn outp outn injp inn outp outn vdd 0 susfmtia_open
vinj injp inp dc 0

* external 1.6 ua tone with 1.6 ua dc until 600 ns; the second tone cancels the first from there,
* and the dc steps off, while the tester raises test_en and starts the rf clock
iext_dc 0 pd pwl(0 1.6u 600n 1.6u 620n 0)
iext_rf 0 pd sin(0 1.6u 100e6)
iext_off 0 pd sin(0 1.6u 100e6 600n 0 180)

vlo los 0 dc 0 sin(0 {lo_amp} 90e6)
rlo los loc 50
clo loc lo 10p

.tran 20p 1300n 0 20p
.control
run
wrdata testmode.txt v(ifp)-v(ifn) i(vinj)
.endc
.end
