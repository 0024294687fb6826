.subckt core_amp inp inn outp outn cmc ib vdd vss

* bias reference, 10 uA in from the bias block
xmref ib ib vdd vdd sg13_lv_pmos w=1u l=0.2u
xmnb nb ib vdd vdd sg13_lv_pmos w=10u l=0.2u
xmnd nb nb vss vss sg13_lv_nmos w=4u l=0.25u

* first stage, 2 mA: wide pair for gm and input noise
xmt1 s1 ib vdd vdd sg13_lv_pmos w=200u l=0.2u ng=20
xm1a o1n inp s1 vdd sg13_lv_pmos w=120u l=0.13u ng=24
xm1b o1p inn s1 vdd sg13_lv_pmos w=120u l=0.13u ng=24
xr1a o1n vss vss rppd w=2u l=5.4u
xr1b o1p vss vss rppd w=2u l=5.4u
xmb1a o1n nb vss vss sg13_lv_nmos w=20u l=0.25u ng=4
xmb1b o1p nb vss vss sg13_lv_nmos w=20u l=0.25u ng=4

* second stage, 1.5 mA
xmt2 s2 ib vdd vdd sg13_lv_pmos w=150u l=0.2u ng=15
xm2a o2n o1p s2 vdd sg13_lv_pmos w=100u l=0.13u ng=20
xm2b o2p o1n s2 vdd sg13_lv_pmos w=100u l=0.13u ng=20
xr2a o2n vss vss rppd w=2u l=7.2u
xr2b o2p vss vss rppd w=2u l=7.2u
xmb2a o2n nb vss vss sg13_lv_nmos w=15u l=0.25u ng=3
xmb2b o2p nb vss vss sg13_lv_nmos w=15u l=0.25u ng=3

* third stage, 1.6 mA fixed plus up to 0.8 mA steered by cmc
xmt3 s3 ib vdd vdd sg13_lv_pmos w=160u l=0.2u ng=16
xmc3 s3 cmc vdd vdd sg13_lv_pmos w=40u l=0.2u ng=4
xm3a outp o2n s3 vdd sg13_lv_pmos w=120u l=0.13u ng=24
xm3b outn o2p s3 vdd sg13_lv_pmos w=120u l=0.13u ng=24
xr3a outp vss vss rppd w=2.4u l=4.4u
xr3b outn vss vss rppd w=2.4u l=4.4u
xmb3a outp nb vss vss sg13_lv_nmos w=16u l=0.25u ng=4
xmb3b outn nb vss vss sg13_lv_nmos w=16u l=0.25u ng=4

* wire loads
xw1 o1n vss cparasitic c=15f
xw2 o1p vss cparasitic c=15f
xw3 o2n vss cparasitic c=15f
xw4 o2p vss cparasitic c=15f
xw5 outp vss cparasitic c=20f
xw6 outn vss cparasitic c=20f
.ends
