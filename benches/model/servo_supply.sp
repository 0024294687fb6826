dc servo for the model: differential current per volt of supply, steered and balanced
.param force=0

xdut outp outn inp inn hold 0 ib vdd 0 dc_servo
vsup vdd 0 dc {vdd} ac 1
iib ib 0 10u
vhold hold 0 0

* inputs and sense at the common mode, which follows vdd/4
vq q 0 dc {vdd/4} ac 0.25
vinp inp q 0
vinn inn q 0
vsp outp q 0
vsn outn q 0

efx vfx 0 xdut.vcr 0 1
vforce xdut.vint vfx dc {force}

.control
set num_threads=1
op
let steered = i(vinn) - i(vinp)
echo "steered = $&steered"
ac dec 20 10 20e6
let lit = i(vinn) - i(vinp)
alter vforce dc = 0
ac dec 20 10 20e6
let change = vecmax(mag(ac1.lit - (i(vinn) - i(vinp))))
echo "supply_change = $&change"
.endc
.end
