susfmtia quadrature mode, four lo phases at two photodiode phases
.include ../cells/susfmtia.spice
.include fixture.inc
.include test_pins.inc
.param ramp=0 supply_ac=0 dark=15.5n ipd_dc=1.6u ipd_ac=0 ipd_rf=0 ipd_phase=0
.param clk_on=1 clk_delay=0 ten=0 ten_at=1n code0=0 code1=0
.param quad_rf=1.6u phi=30 lo4x_delay=1.25n max_step=160p

xdut inp inn lo iref rfclk test_en amp0 amp1 lo4x quad_en ph1 ph0 quad_hold ifp ifn vdd 0 susfmtia

* lo pin idle behind its coupling capacitor
vlo los 0 dc 0
rlo los loc 50
clo loc lo 10p

* photodiode tone, lagging by phi and then by phi + 90 deg from the fifth window on
* The tone starts at 1 ps, so the operating point and the servo's null see the dc alone. The
* phase steps 2.08 ns into the fifth window, where both phases give the same current, because a
* step in the current stopped the run at slow_cold with reltol 1e-3.
bpd 0 pd i={quad_rf}*u(time - 1e-12)*cos(2*pi*100e6*time - pi/180*({phi} + 90*u(time - 742.083e-9)))

* lo4x through 50 ohm, coherent with rfclk
vlo4x lo4xs 0 pulse(0 {vdd} {lo4x_delay} 100p 100p 1.15n 2.5n)
rlo4x lo4xs lo4x 50

* The operating point is the acquired state with the servo tracking. quad_en rises before the
* hold, and each window of 180 ns holds one code, 00 10 01 11 and again at the second phase.
ven enx 0 pwl(0 0 3.3n 0 3.4n {vdd})
ren enx quad_en 1k
vhold holdx 0 pwl(0 0 20n 0 20.1n {vdd})
rhold holdx quad_hold 1k
vph1 ph1x 0 pwl(0 0 200n 0 200.1n {vdd} 380n {vdd} 380.1n 0 560n 0 560.1n {vdd} 740n {vdd} 740.1n 0 920n 0 920.1n {vdd} 1100n {vdd} 1100.1n 0 1280n 0 1280.1n {vdd})
rph1 ph1x ph1 1k
vph0 ph0x 0 pwl(0 0 380n 0 380.1n {vdd} 740n {vdd} 740.1n 0 1100n 0 1100.1n {vdd})
rph0 ph0x ph0 1k

* reltol 1e-3 halves the run and moves each figure by under a tenth of its margin at typical
* and fast_hot
.options reltol=1e-3

.save v(ifp) v(ifn)
.tran {max_step} 1460n 0 {max_step}
.control
set num_threads=1
run
wrdata quad.txt v(ifp)-v(ifn) v(ifp) v(ifn)
.endc
.end
