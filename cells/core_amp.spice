.subckt core_amp inp inn outp outn cmc ib vdd vss

* bias
xmref ib ib vdd vdd sg13_lv_pmos w=1u l=0.2u             ; 10 ua diode, same length as the tails
xmnb nb ib vdd vdd sg13_lv_pmos w=10u l=0.2u             ; 100 ua into the sink reference
xmnd nb nb vss vss sg13_lv_nmos w=4u l=0.25u             ; sink reference

* first stage, 2 mA
xmt1 s1 ib vdd vdd sg13_lv_pmos w=200u l=0.2u ng=20      ; 200x, wide for about 0.2 v across it at 1.14 v
xm1a o1n inp s1 vdd sg13_lv_pmos w=120u l=0.13u ng=24    ; gm/id near 9.4, and 3 nv/rthz at the input
xm1b o1p inn s1 vdd sg13_lv_pmos w=120u l=0.13u ng=24
xr1a o1n vss vss rppd w=2u l=5.4u                        ; 0.3 v at 0.5 ma, rppd tracks within 10% over corners
xr1b o1p vss vss rppd w=2u l=5.4u
xmb1a o1n nb vss vss sg13_lv_nmos w=20u l=0.25u ng=4     ; bleeds half of each side so the load can double
xmb1b o1p nb vss vss sg13_lv_nmos w=20u l=0.25u ng=4

* second stage, 1.5 mA
xmt2 s2 ib vdd vdd sg13_lv_pmos w=150u l=0.2u ng=15      ; 150x
xm2a o2n o1p s2 vdd sg13_lv_pmos w=100u l=0.13u ng=20    ; narrower to unload the first stage
xm2b o2p o1n s2 vdd sg13_lv_pmos w=100u l=0.13u ng=20
xr2a o2n vss vss rppd w=2u l=7.2u                        ; 0.3 v at 0.375 ma
xr2b o2p vss vss rppd w=2u l=7.2u
xmb2a o2n nb vss vss sg13_lv_nmos w=15u l=0.25u ng=3     ; bleeds half of each side
xmb2b o2p nb vss vss sg13_lv_nmos w=15u l=0.25u ng=3

* third stage, 1.6 mA fixed plus what cmc steers in
xmt3 s3 ib vdd vdd sg13_lv_pmos w=160u l=0.2u ng=16      ; 160x
xmc3 s3 cmc vdd vdd sg13_lv_pmos w=40u l=0.2u ng=4       ; common-mode control, about 0.4 ma at the nominal cmc
xm3a outp o2n s3 vdd sg13_lv_pmos w=120u l=0.13u ng=24   ; drives both t-networks and the if buffer
xm3b outn o2p s3 vdd sg13_lv_pmos w=120u l=0.13u ng=24
xr3a outp vss vss rppd w=2.4u l=4.4u                     ; vdd/4 at the nominal current
xr3b outn vss vss rppd w=2.4u l=4.4u
xmb3a outp nb vss vss sg13_lv_nmos w=16u l=0.25u ng=4    ; bleeds 0.4 ma of each side
xmb3b outn nb vss vss sg13_lv_nmos w=16u l=0.25u ng=4

* wire loads
xw1 o1n vss cparasitic c=15f
xw2 o1p vss cparasitic c=15f
xw3 o2n vss cparasitic c=15f
xw4 o2p vss cparasitic c=15f
xw5 outp vss cparasitic c=20f
xw6 outn vss cparasitic c=20f
.ends
