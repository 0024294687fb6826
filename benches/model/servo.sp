dc servo for the model: steering, integrator, offset, sink conductance and supply coefficient
.param force=0 sense=0

xdut outp outn inp inn hold 0 ib vdd 0 dc_servo
vsup vdd 0 dc {vdd} ac 0
iib ib 0 10u
vhold hold 0 0

* inputs held at the common mode, which follows vdd/4, through ammeters
vq q 0 dc {vdd/4} ac 0
vinp inp q dc 0 ac 0
vinn inn q dc 0 ac 0
vsp outp q dc {sense} ac 0
vsn outn q dc 0 ac 0

* integrator output forced to the control reference plus force
efx vfx 0 xdut.vcr 0 1
vforce xdut.vint vfx dc {force} ac 0

.control
set num_threads=1

* steering: differential current taken from the inputs against the integrator output
dc vforce -0.4 0.4 5m
let take = i(vinn) - i(vinp)
wrdata servo_steer.txt take

* integrator transconductance, sense driven differentially, integrator output held
op
alter @vsp[acmag] = 0.5
alter @vsn[acmag] = 0.5
alter @vsn[acphase] = 180
ac lin 1 1e3 1e3
let gm = mag(i(vforce))
echo "gm_int = $&gm"

* integrator capacitance
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @vforce[acmag] = 1
ac lin 1 100e3 100e3
let cint = abs(imag(i(vforce))) / (2 * pi * 100e3)
echo "c_int = $&cint"

* sink conductance and capacitance at one input
alter @vforce[acmag] = 0
alter @vinp[acmag] = 1
ac lin 1 1e3 1e3
let gsink = abs(real(i(vinp)))
echo "g_sink = $&gsink"
ac lin 1 100e6 100e6
let csink = abs(imag(i(vinp))) / (2 * pi * 100e6)
echo "c_sink = $&csink"

* offset: sense difference at which the integrator current is zero
alter @vinp[acmag] = 0
dc vsp -0.005 0.005 0.1m
wrdata servo_offset.txt i(vforce)
.endc
.end
