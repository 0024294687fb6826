.subckt tnet in out vg s vss

* t-network resistors, drawn wide for matching
xr2 in t vss rhigh w=2u l=8.4u
xr1 t out vss rhigh w=2u l=21.4u

* r1 bypass: holds k1 at 10 MHz but lowers the feedback impedance at 100 MHz
xc1 out t cap_cmim w=14u l=14u

* triode shunt, long so that vth stays low and beta barely moves over corners
xm1 t vg s vss sg13_lv_nmos w=6u l=0.5u ng=2

* wire loads
xw1 t vss cparasitic c=8f
xw2 in vss cparasitic c=5f
xw3 vg vss cparasitic c=10f
.ends
