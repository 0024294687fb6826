susfmtia quadrature lo phase steps against rfclk, lo_phase and lo_driver
.include ../cells/lo_phase.spice
.include ../cells/lo_driver.spice
.param lo4x_delay=1.25n

vsup vdd 0 {vdd}
vphase vddphase 0 {vdd}
iib ib 0 10u

* clocks through 50 ohm, lo4x coherent with rfclk
vclk clk 0 pulse(0 {vdd} 0 200p 200p 4.8n 10n)
rclk clk rfclk 50
vlo4x lo4xs 0 pulse(0 {vdd} {lo4x_delay} 100p 100p 1.15n 2.5n)
rlo4x lo4xs lo4x 50

* Three passes of the four codes: the first after quad_en rises, the second after quad_en falls
* and rises again 13.7 ns later in the lo4x cycle, the third after an acquire. Each pass gives its
* first code 40 ns and the others 20 ns, of which the last period is read.
ven enx 0 pwl(0 0 12.3n 0 12.4n {vdd} 115n {vdd} 115.1n 0 128.7n 0 128.8n {vdd})
ren enx quad_en 1k
vhold holdx 0 pwl(0 0 15n 0 15.1n {vdd} 228.7n {vdd} 228.8n 0 248.7n 0 248.8n {vdd})
rhold holdx quad_hold 1k
vph1 ph1x 0 pwl(0 0 75n 0 75.1n {vdd} 128.7n {vdd} 128.8n 0 188.7n 0 188.8n {vdd} 248.7n {vdd} 248.8n 0 308.7n 0 308.8n {vdd})
rph1 ph1x ph1 1k
vph0 ph0x 0 pwl(0 0 55n 0 55.1n {vdd} 75n {vdd} 75.1n 0 95n 0 95.1n {vdd} 128.7n {vdd} 128.8n 0 168.7n 0 168.8n {vdd} 188.7n {vdd} 188.8n 0 208.7n 0 208.8n {vdd} 248.7n {vdd} 248.8n 0 288.7n 0 288.8n {vdd} 308.7n {vdd} 308.8n 0 328.7n 0 328.8n {vdd})
rph0 ph0x ph0 1k

xphase lo4x rfclk quad_en quad_hold ph1 ph0 lo_iq vddphase 0 lo_phase
vlo lo 0 {vdd*5/8}
xdut lo lo_iq quad_en tmid vg ib vdd 0 lo_driver

* both feedback shunts and the gate wiring
xm1a ta vg tmid 0 sg13_lv_nmos w=6u l=0.5u
xm1b tb vg tmid 0 sg13_lv_nmos w=6u l=0.5u
rta thold ta 1.5k
rtb thold tb 1.5k
vthold thold 0 0.3
xcwire vg 0 cparasitic c=20f

* reltol 1e-3 moves step_error_deg by under 0.01 deg at typical and slow_cold and saves a sixth
.options reltol=1e-3

* quad_off: the worst of the operating point and one rfclk period with quad_en low
.save v(vg) v(tmid) v(rfclk) i(vphase)
.control
set num_threads=1
op
let static = abs(i(vphase))
set static = $&static
tran 20p 348.7n 0 20p
meas tran idle avg i(vphase) from=2n to=12n
meas tran active avg i(vphase) from=40n to=55n
let worst = vector(2)
let worst[0] = abs(idle)
let worst[1] = $static
let quad_off_ua = 1e6 * vecmax(worst)
let quad_idd_ua = -active * 1e6
echo "quad_off_ua = $&quad_off_ua"
echo "quad_idd_ua = $&quad_idd_ua"
wrdata quad_steps.txt v(vg)-v(tmid) v(rfclk)
.endc
.end
