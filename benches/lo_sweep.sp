lo driver gate drive versus lo amplitude
.include ../cells/lo_driver.spice
.param loamp=0.4

vsup vdd 0 {vdd}
iib ib 0 10u

* lo source
* The op points hold lo at vdd/2 + vstep through 50 ohm with rhold closed.
vlo losource lostep sin(0 {loamp} 90meg)
vstep lostep lomid 0
vmid lomid 0 {vdd/2}
rlo losource locouple 50
clo locouple lo 10p
rhold locouple lo 1e12

xdut lo 0 0 tmid vg ib vdd 0 lo_driver

* both feedback shunts and the gate wiring
xm1a ta vg tmid 0 sg13_lv_nmos w=6u l=0.5u
xm1b tb vg tmid 0 sg13_lv_nmos w=6u l=0.5u
rta thold ta 1.5k
rtb thold tb 1.5k
vthold thold 0 0.3
xcwire vg 0 cparasitic c=20f

.control
op
let vth_mv = @n.xdut.xreplica.nsg13_lv_nmos[vth] * 1000
echo "vth_mv = $&vth_mv"

* lo held at both extremes
alter rhold = 1m
alter vstep dc = -0.4
op
let hold_trough_mv = (v(vg) - v(tmid)) * 1000
set hold_trough_mv = $&hold_trough_mv
alter vstep dc = 0.4
op
let hold_crest_mv = (v(vg) - v(tmid)) * 1000
set hold_crest_mv = $&hold_crest_mv
echo "hold_trough_mv = $hold_trough_mv"
echo "hold_crest_mv = $hold_crest_mv"
alter vstep dc = 0
alter rhold = 1e12

tran 20p 700n
let vgate = v(vg) - v(tmid)
meas tran trough min vgate from=400n to=622.222n
meas tran crest max vgate from=400n to=622.222n
meas tran vgmax max v(vg) from=400n to=622.222n
meas tran vddavg avg v(vdd) from=400n to=622.222n
meas tran iddavg avg i(vsup) from=400n to=622.222n
let trough_mv = trough * 1000
let crest_mv = crest * 1000
let gate_margin_mv = (vddavg - vgmax) * 1000
let idd_ma = -iddavg * 1000
echo "trough_mv = $&trough_mv"
echo "crest_mv = $&crest_mv"
echo "gate_margin_mv = $&gate_margin_mv"
echo "idd_ma = $&idd_ma"

* 10 to 90 percent edges, each taken after the opposite mid crossing
let low = trough + 0.1 * (crest - trough)
let mid = trough + 0.5 * (crest - trough)
let high = trough + 0.9 * (crest - trough)
meas tran tdown when vgate=$&mid fall=1 td=500n
meas tran tup when vgate=$&mid rise=1 td=500n
meas tran rise trig vgate val=$&low rise=1 td=$&tdown targ vgate val=$&high rise=1 td=$&tdown
meas tran fall trig vgate val=$&high fall=1 td=$&tup targ vgate val=$&low fall=1 td=$&tup
let rise_ns = rise * 1e9
let fall_ns = fall * 1e9
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"

* held extremes beside the running drive, for the held-span check
let held_trough = 0 * time + $hold_trough_mv / 1000
let held_crest = 0 * time + $hold_crest_mv / 1000
wrdata lo_sweep.txt v(vg)-v(tmid) held_trough held_crest
.endc
.end
