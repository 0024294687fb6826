lo driver for the model: gate-drive ripple per volt of supply with the lo held at each extreme

xdut lo 0 0 tmid vg ib vdd 0 lo_driver
vsup vdd 0 dc {vdd} ac 1
iib ib 0 10u

* lo held through 50 ohm, trough first
vlo lohold lostep dc {vdd*5/8}
vlostep lostep 0 dc -0.4
rlo lohold lo 50

* t-networks at the output common mode, which follows vdd/4
vq q 0 dc {vdd/4} ac 0.25
xt q q q q vg tmid 0 tnet

.control
set num_threads=1
ac dec 20 10 20e6
let trough = mag(v(vg) - v(tmid))
let trough_worst = vecmax(trough)
set trough_worst = $&trough_worst
alter vlostep dc = 0.4
ac dec 20 10 20e6
let crest = mag(v(vg) - v(tmid))
let crest_worst = vecmax(crest)
echo "ripple_trough = $trough_worst"
echo "ripple_crest = $&crest_worst"
.endc
.end
