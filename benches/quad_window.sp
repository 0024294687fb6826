susfmtia quadrature lo phase against the offset of lo4x from rfclk
.include ../cells/lo_phase.spice
.param lo4x_delay=1.25n

vphase vdd 0 {vdd}

* clocks through 50 ohm, lo4x rising lo4x_delay after rfclk
vclk clk 0 pulse(0 {vdd} 0 200p 200p 4.8n 10n)
rclk clk rfclk 50
vlo4x lo4xs 0 pulse(0 {vdd} {lo4x_delay} 100p 100p 1.15n 2.5n)
rlo4x lo4xs lo4x 50

* code 00 from one quad_en rise
ven enx 0 pwl(0 0 3.3n 0 3.4n {vdd})
ren enx quad_en 1k
vhold holdx 0 pwl(0 0 5n 0 5.1n {vdd})
rhold holdx quad_hold 1k
rph1 ph1 0 1k
rph0 ph0 0 1k

xphase lo4x rfclk quad_en quad_hold ph1 ph0 lo_iq vdd 0 lo_phase

* the level shift's load
rshift lo_iq shift 9k
cshift shift 0 100f
vshift shift0 0 {vdd*0.6}
rshift0 shift shift0 9k

.save v(lo_iq) v(rfclk)
.tran 20p 60n 0 20p
.control
set num_threads=1
run
wrdata quad_window.txt v(lo_iq) v(rfclk)
.endc
.end
