susfmtia output common-mode loop gain
.include ../cells/susfmtia.spice
.include fixture.inc
.include quad_idle.inc
.include test_pins.inc
.param ramp=0 supply_ac=0 dark=15.5n ipd_dc=1.6u ipd_ac=0 ipd_rf=0 ipd_phase=0
.param clk_on=0 clk_delay=0 ten=0 ten_at=1n code0=0 code1=0
.param lo_extreme=-1

xdut inp inn lo iref rfclk test_en amp0 amp1 lo4x quad_en ph1 ph0 quad_hold ifp ifn ampp ampn fbp fbn inp inn fbp fbn vdd 0 susfmtia_open

* common-mode loop probe, zero at dc: a voltage and a current injection, run one at a time
vprp fbp ampp dc 0 ac 0.5
vprn fbn ampn dc 0 ac 0.5
izp 0 fbp dc 0 ac 0
izn 0 fbn dc 0 ac 0

* lo held at the trough through 50 ohm
vlo los 0 dc {vdd*5/8+0.4*lo_extreme}
rlo los lo 50

.control
op
let cm = 1000 * (v(ampp) + v(ampn)) / 2
let vcm = 1000 * v(xdut.vcm)
echo "output_cm_mv = $&cm"
echo "vcm_mv = $&vcm"
ac dec 40 10k 10g
let loop = -(v(ampp) + v(ampn)) / (v(fbp) + v(fbn))
wrdata cmloop_v.txt loop
alter vprp acmag = 0
alter vprn acmag = 0
alter izp acmag = 0.5
alter izn acmag = 0.5
ac dec 40 10k 10g
let core = -i(vprp) - i(vprn)
let loop = -core / (1 + core)
wrdata cmloop_i.txt loop
.endc
.end
