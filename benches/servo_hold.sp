susfmtia held dc servo drift with 10 mv at the core outputs
.include ../cells/susfmtia.spice
.include fixture.inc
.include test_pins.inc
.param ramp=0 supply_ac=0 dark=15.5n ipd_dc=1.6u ipd_ac=0 ipd_rf=0 ipd_phase=0
.param clk_on=0 clk_delay=1 ten=0 ten_at=1n code0=0 code1=0
.param hold_at=20n step_at=40n step=0.5u

xdut inp inn lo iref rfclk test_en amp0 amp1 lo4x quad_en ph1 ph0 quad_hold ifp ifn vdd 0 susfmtia

* lo idle behind its coupling capacitor
vlo los 0 dc 0
rlo los loc 50
clo loc lo 10p

* quadrature pins, the servo held from hold_at
rlo4x lo4x 0 1k
rqen quad_en 0 1k
rph1 ph1 0 1k
rph0 ph0 0 1k
vqhold qholdx 0 pwl(0 0 {hold_at} 0 {hold_at+200p} {vdd})
rqhold qholdx quad_hold 1k

* extra photodiode dc once held
istep 0 pd pwl(0 0 {step_at} 0 {step_at+10n} {step})

* The operating point is the servo's settled state. A first short run finds the step that
* gives 10 mV at the core outputs at this corner, and the second holds it for 10 us.
.save v(xdut.outp) v(xdut.outn)
.control
set num_threads=1
tran 5n 1u 0 5n
let held = v(xdut.outp) - v(xdut.outn)
meas tran first avg held from=800n to=1000n
let scaled = 0.5u * 10m / first
let step_ua = scaled * 1e6
echo "step_ua = $&step_ua"
alterparam step = $&scaled
reset
tran 5n 11.3u 0 5n
wrdata servo_hold.txt v(xdut.outp)-v(xdut.outn)
.endc
.end
