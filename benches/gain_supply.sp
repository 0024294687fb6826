susfmtia conversion gain against supply: the supply scaled from the corner's own, with sine ripple
.include ../cells/susfmtia.spice
.include fixture.inc
.include quad_idle.inc
.include test_pins.inc
.param ramp=0 supply_ac=0 dark=15.5n ipd_ac=0 ipd_rf=1.6u ipd_phase=0
.param ipd_dc={ipd_rf}
.param clk_on=0 clk_delay=0 ten=0 ten_at=1n code0=0 code1=0
.param lo_amp=0.4 max_step=160p
.param supply_scale=1 ripple=0 ripple_freq=1e6 stop=600n

* the channel alone runs from the scaled supply, with ripple of the given peak on it; the
* fixture's vdd feeds only ideal sources
vsupx vddx 0 dc {vdd*supply_scale} sin({vdd*supply_scale} {ripple} {ripple_freq})
xdut inp inn lo iref rfclk test_en amp0 amp1 lo4x quad_en ph1 ph0 quad_hold ifp ifn vddx 0 susfmtia

* lo through a coupling capacitor and 50 ohm
vlo los 0 dc 0 sin(0 {lo_amp} 90e6)
rlo los loc 50
clo loc lo 10p

* 300 ns to settle, then whole periods of the if tone; the am runs go to 2.3 us, whole periods
* of the ripple, the tone and both sidebands
.save v(ifp) v(ifn)
.tran {max_step} {stop} 0 {max_step}
.control
run
wrdata gain_supply.txt v(ifp)-v(ifn)
.endc
.end
