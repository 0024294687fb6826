.subckt tnet in out vg s vss

* t-network resistors, wide for matching
xr2 in t vss rhigh w=2u l=9.8u                ; 7 kohm, k1 goes with r2 while the 100 mhz feedback falls less
xr1 t out vss rhigh w=2u l=21.4u              ; 15 kohm

* r1 bypass
* the mixing product is a current at 10 mhz through r1, so the capacitor keeps k1 and only
* lowers the feedback impedance at 100 mhz, where the photodiode shunts the input
xc1 out t cap_cmim w=14u l=14u                ; 0.3 pf

* triode shunt
xm1 t vg s vss sg13_lv_nmos w=6u l=0.5u ng=2  ; beta about 4.4 ma/v2, long so that vth is low and steady

* wire loads
xw1 t vss cparasitic c=8f
xw2 in vss cparasitic c=5f
xw3 vg vss cparasitic c=10f
.ends
