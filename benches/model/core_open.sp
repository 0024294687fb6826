core amplifier for the model: open-loop gain, input capacitance and output limit under its real load
.param vgs=0.3

vsup vdd 0 {vdd}
xcore inpc innc outp outn cmc ibcore vdd 0 core_amp
xcmfb outp outn cmc vcm ibcmfb vdd 0 cmfb
xbuf outp outn ifp ifn ibbuf vdd 0 if_buffer
xcsp ifp 0 cap_cmim w=36.5u l=36.5u
xcsn ifn 0 cap_cmim w=36.5u l=36.5u

* reference current with its source impedance, and the bias block
iref vdd iref dc 10u
riref iref 0 1meg
ciref iref 0 0.5p
xbias iref ibcore ibcmfb iblo ibbuf ibinj ibsrv vdd 0 bias
vspare1 vdd iblo dc 0
vspare2 vdd ibinj dc 0
vspare3 vdd ibsrv dc 0

* inputs driven, so the t-networks load the outputs without closing the loop
vcmin cmin 0 dc {vdd/4}
vinp inp cmin dc 0 ac 0.5
vinn inn cmin dc 0 ac 0.5 180
vsip inp inpc 0
vsin inn innc 0
xt inp outn inn outp vg tmid 0 tnet
evg vg vgx tmid 0 1
vgate vgx 0 dc {vgs}

.control
set num_threads=1
op
let vos_guess = v(outp) - v(outn)
echo "out_dc = $&vos_guess"

ac dec 20 100k 20g
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let yin = i(vsip) / v(inp)
wrdata core_gain.txt real(gain) imag(gain) real(yin) imag(yin)

* output limit, one input swept about the common mode
dc vinp -0.04 0.04 0.5m
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata core_dc.txt vout
.endc
.end
