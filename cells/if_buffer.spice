.subckt if_buffer inp inn outp outn ib vdd vss

* bias mirror
* 10 ua diode, 5 um fingers like the sources for a clean 1:60 ratio
xmbias ib ib vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
* 600 ua per side, wide so that vdsat stays below the 0.24 v left at the slow corners
xmsrcp outp ib vdd vdd sg13_lv_pmos w=600u l=0.5u ng=120
xmsrcn outn ib vdd vdd sg13_lv_pmos w=600u l=0.5u ng=120

* filter, positive side
* 5.85 kohm keeps the core load above 5 kohm at 100 mhz in the low resistor corner
xr1p inp midp vss rppd w=1u l=22.5u
* 8 kohm with 1.25 pf and 0.5 pf puts the pole pair near 29 mhz at a q of about 0.75
xr2p midp gatep vss rppd w=1u l=30.8u
* 1.25 pf returned to the follower output, bottom plate on the low impedance side
xc1p midp outp cap_cmim w=28.8u l=28.8u
* 0.5 pf to ground
xc2p gatep vss cap_cmim w=18.2u l=18.2u

* filter, negative side
xr1n inn midn vss rppd w=1u l=22.5u
xr2n midn gaten vss rppd w=1u l=30.8u
xc1n midn outn cap_cmim w=28.8u l=28.8u
xc2n gaten vss cap_cmim w=18.2u l=18.2u

* followers, each in its own well
* 110/0.3 gives a vsg near 0.57 v at 600 ua, which centres the output in 0.75 to 0.95 v over the corners
xmfolp vss gatep outp outp sg13_lv_pmos w=110u l=0.3u ng=22
xmfoln vss gaten outn outn sg13_lv_pmos w=110u l=0.3u ng=22

* wire loads
xw1 midp vss cparasitic c=5f
xw2 midn vss cparasitic c=5f
xw3 gatep vss cparasitic c=5f
xw4 gaten vss cparasitic c=5f
* route to the samplers
xw5 outp vss cparasitic c=30f
xw6 outn vss cparasitic c=30f
.ends
