susfmtia start-up from a supply ramp
.include ../cells/susfmtia.spice
.include fixture.inc
.include quad_idle.inc
.include test_pins.inc
.param ramp=1 supply_ac=0 dark=15.5n ipd_dc=1.6u ipd_ac=0 ipd_rf=1.6u ipd_phase=0
.param clk_on=0 clk_delay=0 ten=0 ten_at=1n code0=0 code1=0
.param lo_amp=0.4 max_step=400p

xdut inp inn lo iref rfclk test_en amp0 amp1 lo4x quad_en ph1 ph0 quad_hold ifp ifn vdd 0 susfmtia

vlo los 0 dc 0 sin(0 {lo_amp} 90e6)
rlo los loc 50
clo loc lo 10p

* reltol is eased for this deck alone, which moved its settling by under 20 ns and cut its
* run by a third
.options reltol=1e-3

* every node starts at 0 v and the supply and reference ramp from 0 in 1 us
.save v(xdut.outp) v(xdut.outn) v(xdut.xch.vg) v(xdut.xch.tmid) v(ifp) v(ifn)
.tran {max_step} 8u 0 {max_step} uic
.control
* settled reference: the servo has removed the photodiode's dc at the operating point, and a
* short run from there brings the lo swing and the if tone to their final values. Its step is
* fixed here, because max_step reaches only the ramp run below.
alterparam ramp=0
reset
tran 400p 1.5u 0 400p
wrdata startup_settled.txt (v(xdut.outp)+v(xdut.outn))/2 v(xdut.xch.vg)-v(xdut.xch.tmid) v(ifp)-v(ifn)
alterparam ramp=1
reset
run
wrdata startup.txt (v(xdut.outp)+v(xdut.outn))/2 v(xdut.xch.vg)-v(xdut.xch.tmid) v(ifp)-v(ifn)
.endc
.end
