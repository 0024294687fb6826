susfmtia dc servo loop gain at the lo extremes
.include ../cells/susfmtia.spice
.include fixture.inc
.include quad_idle.inc
.include test_pins.inc
.param ramp=0 supply_ac=0 dark=15.5n ipd_dc=1.6u ipd_ac=0 ipd_rf=0 ipd_phase=0
.param clk_on=0 clk_delay=0 ten=0 ten_at=1n code0=0 code1=0
.param lo_extreme=-1

* core loop closed, servo loop opened at its sense inputs
xdut inp inn lo iref rfclk test_en amp0 amp1 lo4x quad_en ph1 ph0 quad_hold ifp ifn outp outn outp outn inp inn senp senn vdd 0 susfmtia_open

* loop probe, zero at dc: a voltage and a current injection, run one at a time
vprp senp outp dc 0 ac 0.5
vprn senn outn dc 0 ac 0.5 180
izp 0 senp dc 0 ac 0
izn 0 senn dc 0 ac 0 180

* lo held through 50 ohm beyond its on-chip bias, as in the core loop deck
vlo los lox dc {vdd*5/8}
vlox lox 0 dc {lo_extreme*0.4}
rlo los lo 50

.control
set num_threads=1
op
let gate = 1000 * (v(xdut.vg) - v(xdut.tmid))
echo "gate_drive_mv = $&gate"
ac dec 40 10 100e6
let loop = -(v(outp) - v(outn)) / (v(senp) - v(senn))
wrdata servo_loop_v.txt loop
alter vprp acmag = 0
alter vprn acmag = 0
alter izp acmag = 0.5
alter izn acmag = 0.5
ac dec 40 10 100e6
let core = i(vprn) - i(vprp)
let loop = -core / (1 + core)
wrdata servo_loop_i.txt loop
.endc
.end
