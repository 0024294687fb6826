.subckt tnet inp outn inn outp vg s vss

* Both halves sit in one cell, so that their resistors can be interdigitated.
* p half, inp to tp to outn
xr2p inp tp vss rhigh w=2u l=9.8u             ; 7 kohm, k1 goes with r2 while the 100 mhz feedback falls less
xr1p tp outn vss rhigh w=2u l=21.4u           ; 15 kohm
xm1p tp vg s vss sg13_lv_nmos w=6u l=0.5u ng=2 ; beta about 4.4 ma/v2, long so that vth is low and steady

* n half, inn to tn to outp
xr2n inn tn vss rhigh w=2u l=9.8u
xr1n tn outp vss rhigh w=2u l=21.4u
xm1n tn vg s vss sg13_lv_nmos w=6u l=0.5u ng=2

* r1 bypass
* The mixing product is a current at 10 mhz through r1, so the capacitor keeps k1 and only
* lowers the feedback impedance at 100 mhz, where the photodiode shunts the input.
xc1p outn tp cap_cmim w=14u l=14u             ; 0.3 pf
xc1n outp tn cap_cmim w=14u l=14u

.ends
