.subckt core_amp inp inn outp outn cmc ib vdd vss

* bias
xmref ib ib vdd vdd sg13_lv_pmos w=5u l=0.5u             ; 10 ua diode, same length and density as the tails
* The tail gates are filtered from the diode and held to vdd by the capacitor, because the route
* capacitance on ib would otherwise put supply ripple on every tail above a few mhz.
xrf ib bp vss rhigh w=1u l=15u                           ; about 21 kohm, pole near 0.35 mhz with xcf, so the tails follow the supply ramp
* three units, because one mim may not exceed 5625 um2
xcf0 bp vdd cap_cmim w=70u l=70u                         ; 22 pf in all to vdd, against the tails' gate-drain coupling
xcf1 bp vdd cap_cmim w=70u l=70u
xcf2 bp vdd cap_cmim w=70u l=70u
xmnb nb bp vdd vdd sg13_lv_pmos w=50u l=0.5u ng=10       ; 100 ua into the sink reference
xmnd nb nb vss vss sg13_lv_nmos w=8u l=0.5u ng=2         ; sink reference, same length as the bleeders

* first stage, 2 mA
xmt1 s1 bp vdd vdd sg13_lv_pmos w=1000u l=0.5u ng=200    ; 200x, long for output resistance, wide for 0.2 v at slow
* ten units a side, because the kit draws one length error per instance and the pair offset is dominated by it
xm1a0 o1n inp s1 s1 sg13_lv_pmos w=15u l=0.15u ng=3      ; own well on the source, no body effect from vdd
xm1b0 o1p inn s1 s1 sg13_lv_pmos w=15u l=0.15u ng=3
xm1a1 o1n inp s1 s1 sg13_lv_pmos w=15u l=0.15u ng=3
xm1b1 o1p inn s1 s1 sg13_lv_pmos w=15u l=0.15u ng=3
xm1a2 o1n inp s1 s1 sg13_lv_pmos w=15u l=0.15u ng=3
xm1b2 o1p inn s1 s1 sg13_lv_pmos w=15u l=0.15u ng=3
xm1a3 o1n inp s1 s1 sg13_lv_pmos w=15u l=0.15u ng=3
xm1b3 o1p inn s1 s1 sg13_lv_pmos w=15u l=0.15u ng=3
xm1a4 o1n inp s1 s1 sg13_lv_pmos w=15u l=0.15u ng=3
xm1b4 o1p inn s1 s1 sg13_lv_pmos w=15u l=0.15u ng=3
xm1a5 o1n inp s1 s1 sg13_lv_pmos w=15u l=0.15u ng=3
xm1b5 o1p inn s1 s1 sg13_lv_pmos w=15u l=0.15u ng=3
xm1a6 o1n inp s1 s1 sg13_lv_pmos w=15u l=0.15u ng=3
xm1b6 o1p inn s1 s1 sg13_lv_pmos w=15u l=0.15u ng=3
xm1a7 o1n inp s1 s1 sg13_lv_pmos w=15u l=0.15u ng=3
xm1b7 o1p inn s1 s1 sg13_lv_pmos w=15u l=0.15u ng=3
xm1a8 o1n inp s1 s1 sg13_lv_pmos w=15u l=0.15u ng=3
xm1b8 o1p inn s1 s1 sg13_lv_pmos w=15u l=0.15u ng=3
xm1a9 o1n inp s1 s1 sg13_lv_pmos w=15u l=0.15u ng=3
xm1b9 o1p inn s1 s1 sg13_lv_pmos w=15u l=0.15u ng=3
xr1a o1n vss vss rppd w=4u l=9.2u                        ; wide for matching, short of 0.3 v to hold a0 near 66
xr1b o1p vss vss rppd w=4u l=9.2u
xmb1a0 o1n nb vss vss sg13_lv_nmos w=20u l=0.5u ng=4     ; bleeds half of each side, two long units for matching
xmb1b0 o1p nb vss vss sg13_lv_nmos w=20u l=0.5u ng=4
xmb1a1 o1n nb vss vss sg13_lv_nmos w=20u l=0.5u ng=4
xmb1b1 o1p nb vss vss sg13_lv_nmos w=20u l=0.5u ng=4

* second stage, 1.5 mA
xmt2 s2 bp vdd vdd sg13_lv_pmos w=750u l=0.5u ng=150     ; 150x
xm2a0 o2n o1p s2 s2 sg13_lv_pmos w=25u l=0.13u ng=5      ; four units a side against the length error
xm2b0 o2p o1n s2 s2 sg13_lv_pmos w=25u l=0.13u ng=5
xm2a1 o2n o1p s2 s2 sg13_lv_pmos w=25u l=0.13u ng=5
xm2b1 o2p o1n s2 s2 sg13_lv_pmos w=25u l=0.13u ng=5
xm2a2 o2n o1p s2 s2 sg13_lv_pmos w=25u l=0.13u ng=5
xm2b2 o2p o1n s2 s2 sg13_lv_pmos w=25u l=0.13u ng=5
xm2a3 o2n o1p s2 s2 sg13_lv_pmos w=25u l=0.13u ng=5
xm2b3 o2p o1n s2 s2 sg13_lv_pmos w=25u l=0.13u ng=5
xr2a o2n vss vss rppd w=2u l=5.8u                        ; lowered with the first stage's gain
xr2b o2p vss vss rppd w=2u l=5.8u
xmb2a0 o2n nb vss vss sg13_lv_nmos w=15u l=0.5u ng=3     ; bleeds half of each side
xmb2b0 o2p nb vss vss sg13_lv_nmos w=15u l=0.5u ng=3
xmb2a1 o2n nb vss vss sg13_lv_nmos w=15u l=0.5u ng=3
xmb2b1 o2p nb vss vss sg13_lv_nmos w=15u l=0.5u ng=3

* third stage, 1.6 mA fixed plus what cmc steers in
xmt3 s3 bp vdd vdd sg13_lv_pmos w=800u l=0.5u ng=160     ; 160x
xmc3 s3 cmc vdd vdd sg13_lv_pmos w=40u l=0.2u ng=4       ; common-mode control, about 0.4 ma at the nominal cmc
xm3a outp o2n s3 s3 sg13_lv_pmos w=120u l=0.13u ng=24    ; drives both t-networks and the if buffer
xm3b outn o2p s3 s3 sg13_lv_pmos w=120u l=0.13u ng=24
xr3a outp vss vss rppd w=2.4u l=4.4u                     ; vdd/4 at the nominal current
xr3b outn vss vss rppd w=2.4u l=4.4u
xmb3a outp nb vss vss sg13_lv_nmos w=32u l=0.5u ng=6     ; bleeds 0.4 ma of each side
xmb3b outn nb vss vss sg13_lv_nmos w=32u l=0.5u ng=6

.ends
