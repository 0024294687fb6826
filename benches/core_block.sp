core amplifier block: open-loop gain, stage poles, tail supply ripple, input offset
.include ../cells/core_amp.spice
.include ../cells/cmfb.spice
.include ../cells/tnet.spice
.include ../cells/if_buffer.spice
.include ../cells/bias.spice
.param gate=0.36

vsup vdd 0 dc {vdd} ac 0
vcore vdd vddcore dc 0
xcore inp inn outp outn cmc ibcore vddcore 0 core_amp

* reference current with its source impedance, and the bias block
iref vdd iref dc 10u
riref iref 0 1meg
ciref iref 0 0.5p
xbias iref ibcore ibcmfb iblo ibbuf ibinj ibsrv vdd 0 bias
vspare1 vdd iblo dc 0
vspare2 vdd ibinj dc 0

* photodiode and dummy, 2 pf behind 50 ohm
ipd 0 pd dc 0 ac 1
cpd pd 0 2p
rpd pd inp 50
cdm dm 0 2p
rdm dm inn 50

* real load: both t-networks with the gate drive held at the trough, cmfb and if buffer
xt inp outn inn outp vg tmid 0 tnet
evg vg vgx tmid 0 1
vgate vgx 0 dc {gate}
xcmfb outp outn cmc vcm ibcmfb vdd 0 cmfb
xbuf outp outn ifp ifn ibbuf vdd 0 if_buffer
xcsp ifp 0 cap_cmim w=36.5u l=36.5u
xcsn ifn 0 cap_cmim w=36.5u l=36.5u

.control
set num_threads=1
op
let idd_ma = 1000 * i(vcore)
let vin_dc = v(inp) - v(inn)
let vout_dc = v(outp) - v(outn)
set vin_dc = $&vin_dc
set vout_dc = $&vout_dc
echo "idd_ma = $&idd_ma"

* small-signal terms of each tail
* ngspice saves no device current in an ac run, so the tail current is rebuilt from gm and gds
* and the ac voltages across the device. Its own junction and overlap currents are left out.
let ids = abs(@n.xcore.xmt1.nsg13_lv_pmos[ids])
let gm = @n.xcore.xmt1.nsg13_lv_pmos[gm]
let gds = @n.xcore.xmt1.nsg13_lv_pmos[gds]
set ids1 = $&ids
set gm1 = $&gm
set gds1 = $&gds
let ids = abs(@n.xcore.xmt2.nsg13_lv_pmos[ids])
let gm = @n.xcore.xmt2.nsg13_lv_pmos[gm]
let gds = @n.xcore.xmt2.nsg13_lv_pmos[gds]
set ids2 = $&ids
set gm2 = $&gm
set gds2 = $&gds
let ids = abs(@n.xcore.xmt3.nsg13_lv_pmos[ids])
let gm = @n.xcore.xmt3.nsg13_lv_pmos[gm]
let gds = @n.xcore.xmt3.nsg13_lv_pmos[gds]
set ids3 = $&ids
set gm3 = $&gm
set gds3 = $&gds

* differential gain and stage poles, photodiode current as the excitation
ac dec 40 1k 20g
let input = v(inp) - v(inn)
let first = v(xcore.o1p) - v(xcore.o1n)
let second = v(xcore.o2p) - v(xcore.o2n)
let output = v(outp) - v(outn)
let gain = output / input
let a0 = real(gain[0])
echo "a0 = $&a0"
let stage1 = mag(first / input) / mag(first[0] / input[0])
let stage2 = mag(second / first) / mag(second[0] / first[0])
let stage3 = mag(output / second) / mag(output[0] / second[0])
let gain_mag = mag(gain)
meas ac pole1_hz when stage1 = 0.70711 fall = 1
meas ac pole2_hz when stage2 = 0.70711 fall = 1
meas ac pole3_hz when stage3 = 0.70711 fall = 1
meas ac unity_hz when gain_mag = 1 fall = 1
let pole1_mhz = pole1_hz / 1e6
let pole2_mhz = pole2_hz / 1e6
let pole3_mhz = pole3_hz / 1e6
let unity_mhz = unity_hz / 1e6
echo "pole1_mhz = $&pole1_mhz"
echo "pole2_mhz = $&pole2_mhz"
echo "pole3_mhz = $&pole3_mhz"
echo "unity_mhz = $&unity_mhz"

* offset referred to the input, with the gain of this sample
* The t-networks close the loop at dc, so the output term is taken off the input difference.
let offset = 1000 * ($vin_dc - $vout_dc / a0)
echo "input_offset_mv = $&offset"

* tail current per volt of supply, dc to 20 mhz
alter @ipd[acmag] = 0
alter @vsup[acmag] = 1
ac dec 20 1k 20e6
let ripple1 = 100 * mag($gm1 * (v(vddcore) - v(xcore.bp)) + $gds1 * (v(vddcore) - v(xcore.s1))) / $ids1
let ripple2 = 100 * mag($gm2 * (v(vddcore) - v(xcore.bp)) + $gds2 * (v(vddcore) - v(xcore.s2))) / $ids2
let ripple3 = 100 * mag($gm3 * (v(vddcore) - v(xcore.bp)) + $gds3 * (v(vddcore) - v(xcore.s3))) / $ids3
let peak1 = vecmax(ripple1)
let peak2 = vecmax(ripple2)
let peak3 = vecmax(ripple3)
let worst = peak1
let worst = worst + (peak2 gt worst) * (peak2 - worst)
let worst = worst + (peak3 gt worst) * (peak3 - worst)
let worst_dc = ripple1[0]
let worst_dc = worst_dc + (ripple2[0] gt worst_dc) * (ripple2[0] - worst_dc)
let worst_dc = worst_dc + (ripple3[0] gt worst_dc) * (ripple3[0] - worst_dc)
echo "tail_ripple_dc_pct_per_v = $&worst_dc"
echo "tail_ripple_pct_per_v = $&worst"
.endc
.end
