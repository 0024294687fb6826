susfmtia core amplifier alone, dc gain and output common mode with cmc held

* cmc as the cmfb sets it at typical
.param vin={vdd/4} vcmc=0.55

xdut inp inn outp outn cmc ib vdd vss core_amp
vvdd vdd 0 {vdd}
vvss vss 0 0
vcmc cmc 0 {vcmc}
iib ib 0 10u
vinp inp 0 dc {vin} ac 0.5
vinn inn 0 dc {vin} ac -0.5

.control
set num_threads=1
op
let vcm = (v(outp) + v(outn)) / 2
let cm_error = 1000 * (vcm - v(vdd) / 4)
echo "out_cm_v = $&vcm"
echo "out_cm_error_mv = $&cm_error"
ac lin 1 10 10
let a0 = real(v(outp) - v(outn))
echo "a0 = $&a0"
.endc

.end
