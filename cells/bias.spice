.subckt bias iref ibcore ibcmfb iblo ibbuf ibinj ibsrv vdd vss

* reference
xm0 x0 iref vss vss sg13_lv_nmos w=10u l=2u ng=2 ; wide for weak inversion, so iref sits near 0.3 v and little leaks into the source impedance
xc0 iref vbc x0 vss sg13_lv_nmos w=10u l=1u ng=2 ; wide to stay saturated with 0.15 v across it

* outputs
* every output is cascoded because a 2 um device alone still moves over 15 % between 0.3 v and vdd
xm1 x1 iref vss vss sg13_lv_nmos w=10u l=2u ng=2 ; copy of xm0
xc1 ibcore vbc x1 vss sg13_lv_nmos w=10u l=1u ng=2 ; copy of xc0
xm2 x2 iref vss vss sg13_lv_nmos w=10u l=2u ng=2
xc2 ibcmfb vbc x2 vss sg13_lv_nmos w=10u l=1u ng=2
xm3 x3 iref vss vss sg13_lv_nmos w=10u l=2u ng=2
xc3 iblo vbc x3 vss sg13_lv_nmos w=10u l=1u ng=2
xm4 x4 iref vss vss sg13_lv_nmos w=10u l=2u ng=2
xc4 ibbuf vbc x4 vss sg13_lv_nmos w=10u l=1u ng=2
xm5 x5 iref vss vss sg13_lv_nmos w=10u l=2u ng=2
xc5 ibinj vbc x5 vss sg13_lv_nmos w=10u l=1u ng=2
xm8 x8 iref vss vss sg13_lv_nmos w=10u l=2u ng=2
xc8 ibsrv vbc x8 vss sg13_lv_nmos w=10u l=1u ng=2

* cascode bias
* The resistor under a half-width copy of the cascode holds the bottom drains near 0.2 v. At
* 0.14 v they sat in triode at slow, and every block's current then moved 4 % per volt of supply
* (ibsrv, 0.25 mhz). The lo driver's cascode keeps 40 mV of saturation at slow.
xm6 pa iref vss vss sg13_lv_nmos w=5u l=2u ; half width for 5 ua
xp6 pa pa vdd vdd sg13_lv_pmos w=4u l=2u ; long, accuracy here is not critical
xp7 vbc pa vdd vdd sg13_lv_pmos w=4u l=2u ; copy of xp6
xd7 vbc vbc rs vss sg13_lv_nmos w=5u l=1u ; cascode density at 5 ua
xr7 rs vss vss rppd w=0.5u l=70u ; about 37 kohm

* routes to the blocks
xw1 ibcore vss cparasitic c=20f
xw2 ibcmfb vss cparasitic c=20f
xw3 iblo vss cparasitic c=20f
xw4 ibbuf vss cparasitic c=20f
xw5 ibinj vss cparasitic c=20f
xw6 ibsrv vss cparasitic c=20f
.ends
