.include core_amp.spice
.include cmfb.spice
.include tnet.spice
.include lo_driver.spice
.include if_buffer.spice
.include injector.spice
.include bias.spice
.include dc_servo.spice
.include lo_phase.spice

* channel with the core loop opened at the amplifier outputs (ampp, ampn drive fbp, fbn)
* and the injector outputs brought out (injp, injn feed inp, inn)
.subckt susfmtia_open inp inn lo iref rfclk test_en amp0 amp1 lo4x quad_en ph1 ph0 quad_hold ifp ifn ampp ampn fbp fbn injp injn senp senn vdd vss
xcore inp inn ampp ampn cmc ibcore vdd vss core_amp
xcmfb fbp fbn cmc vcm ibcmfb vdd vss cmfb
xt inp fbn inn fbp vg tmid vss tnet
xlo lo lo_iq quad_en tmid vg iblo vdd vss lo_driver
xph lo4x rfclk quad_en quad_hold ph1 ph0 lo_iq vdd vss lo_phase
xbuf fbp fbn ifp ifn ibbuf vdd vss if_buffer
xinj injp injn rfclk test_en amp0 amp1 ibinj vdd vss injector
xsrv senp senn inp inn test_en quad_hold ibsrv vdd vss dc_servo
xbias iref ibcore ibcmfb iblo ibbuf ibinj ibsrv vdd vss bias
.ends

.subckt susfmtia inp inn lo iref rfclk test_en amp0 amp1 lo4x quad_en ph1 ph0 quad_hold ifp ifn vdd vss
xch inp inn lo iref rfclk test_en amp0 amp1 lo4x quad_en ph1 ph0 quad_hold ifp ifn outp outn outp outn inp inn outp outn vdd vss susfmtia_open
.ends
