injector dc test

.include ../cells/bias.spice
.include ../cells/injector.spice

.param code=2 enable=1
.param clklo=0 clkhi=1 acout=1 acoutd=0

* supplies, the injector on its own source
vsup vdd 0 {vdd}
vinj vddi 0 {vdd}

* reference and bias
iref vdd iref 10u
rref iref 0 1meg
cref iref 0 0.5p
xbias iref ibcore ibcmfb iblo ibbuf ib ibsrv vdd 0 bias
vcore vdd ibcore 0
vsrv vdd ibsrv 0
vcmfb vdd ibcmfb 0
vlo vdd iblo 0
vbuf vdd ibbuf 0

* injector with its outputs at the virtual-ground level
xinj out outd rfclk en a0 a1 ib vddi 0 injector
vout out 0 dc 0.3 ac {acout}
voutd outd 0 dc 0.3 ac {acoutd}

* logic driver and clock
ven enx 0 {enable*vdd}
ren enx en 1k
va0 a0x 0 {vdd*(code-2*floor(code/2))}
ra0 a0x a0 1k
va1 a1x 0 {vdd*floor(code/2)}
ra1 a1x a1 1k
vclk clkx 0 pulse({clklo*vdd} {clkhi*vdd} 1n 200p 200p 4.8n 10n)
rclk clkx rfclk 50

.control
* each analysis opens a new plot, so results are kept as control variables
let tstart = 51e-9
let tstop = 211e-9

* bias outputs
op
let ibias = vector(4)
let ibias[0] = i(vcore)
let ibias[1] = i(vcmfb)
let ibias[2] = i(vlo)
let ibias[3] = i(vbuf)
let ibias_min_ua = vecmin(ibias)*1e6
let ibias_max_ua = vecmax(ibias)*1e6
let viref_v = v(iref)
let vib_v = v(ib)
set ibias_min_ua = $&ibias_min_ua
set ibias_max_ua = $&ibias_max_ua
set viref_v = $&viref_v
set vib_v = $&vib_v

* capacitance at 100 mhz, out then outd
ac lin 1 100meg 100meg
let cout_ff = abs(imag(i(vout)))/(2*pi*100e6)*1e15
set cout_ff = $&cout_ff
alterparam acout=0
alterparam acoutd=1
reset
ac lin 1 100meg 100meg
let coutd_ff = abs(imag(i(voutd)))/(2*pi*100e6)*1e15
set coutd_ff = $&coutd_ff

* out again with the clock held high, steering devices on
alterparam acout=1
alterparam acoutd=0
alterparam clklo=1
reset
ac lin 1 100meg 100meg
let cout_on = abs(imag(i(vout)))/(2*pi*100e6)*1e15
let cout_ff = $cout_ff
if cout_on > cout_ff
  set cout_ff = $&cout_on
end
alterparam acout=0
alterparam clklo=0
reset

* on, clock running
tran 10p 211n 0 20p
linearize i(vout) i(vinj) v(rfclk)
let t = time
let inout = i(vout)
let sel = (t ge tstart) and (t lt tstop)
let nsel = mean(sel)
* plateau of each high half-period, 0.5 ns clear of the clock edges and their feedthrough spikes
let phase = t - 1.1e-9 - 10e-9*floor((t - 1.1e-9)/10e-9)
let high = sel and (phase ge 0.5e-9) and (phase lt 4.5e-9)
let iout_peak_ua = mean(inout*high)/mean(high)*1e6
let idd_on_ma = -mean(i(vinj)*sel)/nsel*1e3
set iout_peak_ua = $&iout_peak_ua
set idd_on_ma = $&idd_on_ma
wrdata injector_on.txt inout v(rfclk)

* off, clock running
alterparam enable=0
reset
tran 10p 211n 0 20p
linearize i(vout) i(vinj)
let t = time
let inout = i(vout)
let sel = (t ge tstart) and (t lt tstop)
let nsel = mean(sel)
let ioff_run = abs(mean(inout*sel)/nsel)
let idd_run = -mean(i(vinj)*sel)/nsel
set ioff_run = $&ioff_run
set idd_run = $&idd_run

* off, clock idle high then low
alterparam clklo=1
reset
op
let ioff_high = abs(i(vout))
let idd_high = -i(vinj)
set ioff_high = $&ioff_high
set idd_high = $&idd_high
alterparam clklo=0
alterparam clkhi=0
reset
op
let ioff_low = abs(i(vout))
let idd_low = -i(vinj)

let worst = vector(3)
let worst[0] = $ioff_run
let worst[1] = $ioff_high
let worst[2] = ioff_low
let iout_off_na = vecmax(worst)*1e9
let worst[0] = $idd_run
let worst[1] = $idd_high
let worst[2] = idd_low
let idd_off_ua = vecmax(worst)*1e6

echo "iout_peak_ua = $iout_peak_ua"
echo "idd_on_ma = $idd_on_ma"
echo "iout_off_na = $&iout_off_na"
echo "idd_off_ua = $&idd_off_ua"
echo "cout_ff = $cout_ff"
echo "coutd_ff = $coutd_ff"
echo "ibias_min_ua = $ibias_min_ua"
echo "ibias_max_ua = $ibias_max_ua"
echo "viref_v = $viref_v"
echo "vib_v = $vib_v"
.endc

.end
