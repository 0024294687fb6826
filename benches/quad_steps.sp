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

* sequence: quad_en low for quad_off, three passes of the four codes, the second after a
* fresh quad_en rise 13.7 ns later in the lo4x cycle, the third after an acquire
ven enx 0 pwl(0 0 30.3n 0 30.4n {vdd} 520n {vdd} 520.1n 0 533.7n 0 533.8n {vdd})
ren enx quad_en 1k
vhold holdx 0 pwl(0 0 40n 0 40.1n {vdd} 1023.7n {vdd} 1023.8n 0 1073.7n 0 1073.8n {vdd})
rhold holdx quad_hold 1k
vph1 ph1x 0 pwl(0 0 280n 0 280.1n {vdd} 543.7n {vdd} 543.8n 0 783.7n 0 783.8n {vdd} 1073.7n {vdd} 1073.8n 0 1313.7n 0 1313.8n {vdd})
rph1 ph1x ph1 1k
vph0 ph0x 0 pwl(0 0 160n 0 160.1n {vdd} 280n {vdd} 280.1n 0 400n 0 400.1n {vdd} 543.7n {vdd} 543.8n 0 663.7n 0 663.8n {vdd} 783.7n {vdd} 783.8n 0 903.7n 0 903.8n {vdd} 1073.7n {vdd} 1073.8n 0 1193.7n 0 1193.8n {vdd} 1313.7n {vdd} 1313.8n 0 1433.7n 0 1433.8n {vdd})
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

.save v(vg) v(tmid) v(rfclk) i(vphase)
.tran 20p 1.556u 0 20p
.control
set num_threads=1
run
meas tran idle avg i(vphase) from=5n to=25n
meas tran active avg i(vphase) from=60n to=160n
let quad_off_ua = -idle * 1e6
let quad_idd_ua = -active * 1e6
echo "quad_off_ua = $&quad_off_ua"
echo "quad_idd_ua = $&quad_idd_ua"
wrdata quad_steps.txt v(vg)-v(tmid) v(rfclk)
.endc
.end
