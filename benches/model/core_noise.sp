core amplifier for the model: input current noise with the loop closed by both t-networks
.param vgs=0.3

vsup vdd 0 {vdd}
xcore inp inn outp outn cmc ibcore vdd 0 core_amp
xcmfb outp outn cmc vcm ibcmfb vdd 0 cmfb
xbuf outp outn ifp ifn ibbuf vdd 0 if_buffer
xcsp ifp 0 cap_cmim w=36.5u l=36.5u
xcsn ifn 0 cap_cmim w=36.5u l=36.5u
iref vdd iref dc 10u
riref iref 0 1meg
ciref iref 0 0.5p
xbias iref ibcore ibcmfb iblo ibbuf ibinj ibsrv vdd 0 bias
vspare1 vdd iblo dc 0
vspare2 vdd ibinj dc 0
vspare3 vdd ibsrv dc 0

* photodiode and dummy, 2 pf behind 50 ohm
ipd 0 pd dc 0 ac 1
cpd pd 0 2p
rpd pd inp 50
cdm dm 0 2p
rdm dm inn 50

xt inp outn inn outp vg tmid 0 tnet
evg vg vgx tmid 0 1
vgate vgx 0 dc {vgs}

* kept on the sparse solver, because klu has no noise analysis
.options sparse

.control
set num_threads=1
noise v(outp, outn) ipd lin 1 100e6 100e6
let input_noise = inoise_spectrum
echo "input_noise = $&input_noise"
.endc
.end
