susfmtia differential loop gain at the lo extremes
.include ../cells/susfmtia.spice
.include fixture.inc
.include quad_idle.inc
.include test_pins.inc
.param ramp=0 supply_ac=0 dark=15.5n ipd_dc=1.6u ipd_ac=0 ipd_rf=0 ipd_phase=0
.param clk_on=0 clk_delay=0 ten=0 ten_at=1n code0=0 code1=0
.param lo_extreme=-1

xdut inp inn lo iref rfclk test_en amp0 amp1 lo4x quad_en ph1 ph0 quad_hold ifp ifn ampp ampn fbp fbn inp inn fbp fbn vdd 0 susfmtia_open

* loop probe, zero at dc: a voltage and a current injection at the break, run one at a time
vprp fbp ampp dc 0 ac 0.5
vprn fbn ampn dc 0 ac 0.5 180
izp 0 fbp dc 0 ac 0
izn 0 fbn dc 0 ac 0 180

* lo held through 50 ohm 0.4 v beyond its on-chip bias of 5/8 vdd, so the limiter switches fully;
* the transient runs the lo at 0.4 v peak to find the gate drive's own swing
vlo los lox dc {vdd*5/8} sin({vdd*5/8} 0.4 90e6)
vlox lox 0 dc {lo_extreme*0.4}
rlo los lo 50

.control
* this run's extreme, then both extremes of the gate drive
op
let held = v(lox)
set held = $&held
let gate = 1000 * (v(xdut.vg) - v(xdut.tmid))
echo "gate_drive_mv = $&gate"
alter vlox dc = -0.4
op
let trough = 1000 * (v(xdut.vg) - v(xdut.tmid))
set trough = $&trough
alter vlox dc = 0.4
op
let crest = 1000 * (v(xdut.vg) - v(xdut.tmid))
set crest = $&crest

* gate swing with the lo running, beside the held extremes
alter vlox dc = 0
tran 40p 160n 0 40p
let held_trough = 0 * time + $trough / 1000
let held_crest = 0 * time + $crest / 1000
wrdata drive.txt v(xdut.vg)-v(xdut.tmid) held_trough held_crest
echo "drive_trough_mv = $trough"
echo "drive_crest_mv = $crest"

* return ratios at this run's extreme, voltage then current
alter vlox dc = $held
ac dec 40 100k 10g
let loop = -(v(ampp) - v(ampn)) / (v(fbp) - v(fbn))
wrdata loop_v.txt loop
alter vprp acmag = 0
alter vprn acmag = 0
alter izp acmag = 0.5
alter izn acmag = 0.5
ac dec 40 100k 10g
* the core's current into the break, against the current that goes on into its load
let core = i(vprn) - i(vprp)
let loop = -core / (1 + core)
wrdata loop_i.txt loop
.endc
.end
