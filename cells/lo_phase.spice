.subckt lo_phase_dff d ck ckb rst q qb vdd vss

* master, transparent with ck low
xm0 d ckb m1 vss sg13_lv_nmos w=0.3u l=0.13u
xm1 d ck m1 vdd sg13_lv_pmos w=0.6u l=0.13u
xm2 m2 m1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xm3 m2 m1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm4 mf m2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xm5 mf m2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm6 mf ck m1 vss sg13_lv_nmos w=0.3u l=0.13u
xm7 mf ckb m1 vdd sg13_lv_pmos w=0.6u l=0.13u

* slave, transparent with ck high, cleared by rst
xs0 m2 ck s1 vss sg13_lv_nmos w=0.3u l=0.13u
xs1 m2 ckb s1 vdd sg13_lv_pmos w=0.6u l=0.13u
xs2 q s1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xs3 q rst vss vss sg13_lv_nmos w=0.3u l=0.13u
xs4 q s1 sp vdd sg13_lv_pmos w=1.2u l=0.13u              ; doubled for the series pair
xs5 sp rst vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xs6 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u
xs7 qb q vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xs8 qb ckb s1 vss sg13_lv_nmos w=0.3u l=0.13u
xs9 qb ck s1 vdd sg13_lv_pmos w=0.6u l=0.13u
.ends

.subckt lo_phase lo4x rfclk quad_en quad_hold ph1 ph0 lo_iq vdd vss

* enable and resets
* quad_en can open the clock gate inside a high half-period of lo4x, and that short first pulse
* may reach some flip-flops and not others and samples rf as its gate opens. The load therefore
* runs for three edges, so the two that set q0 and q1 are always whole edges, and the enable
* chain leaves reset two gate delays after the counter.
xe0 rst quad_en vss vss sg13_lv_nmos w=0.3u l=0.13u
xe1 rst quad_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xe2 rstd rst vss vss sg13_lv_nmos w=0.3u l=0.13u
xe3 rstd rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xe4 rstl rstd vss vss sg13_lv_nmos w=0.3u l=0.13u
xe5 rstl rstd vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* clock gates
* quad_en sits next to the output in each stack, so a running clock only moves the inner node
* while the gate is shut.
xg0 ckb lo4x vdd vdd sg13_lv_pmos w=1.2u l=0.13u          ; drives every flip-flop's ckb
xg1 ckb quad_en vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xg2 ckb quad_en gn vss sg13_lv_nmos w=1.2u l=0.13u
xg3 gn lo4x vss vss sg13_lv_nmos w=1.2u l=0.13u
xg4 ck ckb vss vss sg13_lv_nmos w=0.6u l=0.13u
xg5 ck ckb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xg6 rfb rfclk vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xg7 rfb quad_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xg8 rfb quad_en rn vss sg13_lv_nmos w=0.6u l=0.13u
xg9 rn rfclk vss vss sg13_lv_nmos w=0.6u l=0.13u
xg10 rf rfb vss vss sg13_lv_nmos w=0.3u l=0.13u
xg11 rf rfb vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* load count, load high for the first three edges
xfe1 vdd ck ckb rstl e1 e1b vdd vss lo_phase_dff
xfe2 e1 ck ckb rstl e2 e2b vdd vss lo_phase_dff
xfe3 e2 ck ckb rstl e3 load vdd vss lo_phase_dff

* johnson counter, q0 taking rfclk while loading
xl0 rf load d0 vss sg13_lv_nmos w=0.3u l=0.13u
xl1 rf e3 d0 vdd sg13_lv_pmos w=0.6u l=0.13u
xl2 q1b e3 d0 vss sg13_lv_nmos w=0.3u l=0.13u
xl3 q1b load d0 vdd sg13_lv_pmos w=0.6u l=0.13u
xfq0 d0 ck ckb rst q0 q0b vdd vss lo_phase_dff
xfq1 q0 ck ckb rst q1 q1b vdd vss lo_phase_dff

* phase select, ph0 picks q1 over q0 and ph1 inverts
xp0 ph0b ph0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xp1 ph0b ph0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xp2 ph1b ph1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xp3 ph1b ph1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xp4 q0 ph0b true vss sg13_lv_nmos w=0.3u l=0.13u
xp5 q0 ph0 true vdd sg13_lv_pmos w=0.6u l=0.13u
xp6 q1 ph0 true vss sg13_lv_nmos w=0.3u l=0.13u
xp7 q1 ph0b true vdd sg13_lv_pmos w=0.6u l=0.13u
xp8 q0b ph0b comp vss sg13_lv_nmos w=0.3u l=0.13u
xp9 q0b ph0 comp vdd sg13_lv_pmos w=0.6u l=0.13u
xp10 q1b ph0 comp vss sg13_lv_nmos w=0.3u l=0.13u
xp11 q1b ph0b comp vdd sg13_lv_pmos w=0.6u l=0.13u
xp12 true ph1b sel vss sg13_lv_nmos w=0.3u l=0.13u
xp13 true ph1 sel vdd sg13_lv_pmos w=0.6u l=0.13u
xp14 comp ph1 sel vss sg13_lv_nmos w=0.3u l=0.13u
xp15 comp ph1b sel vdd sg13_lv_pmos w=0.6u l=0.13u

* hold and retiming
xfh quad_hold ck ckb rst hold holdb vdd vss lo_phase_dff
xr0 drb sel vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xr1 drb hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xr2 drb sel rs vss sg13_lv_nmos w=0.6u l=0.13u
xr3 rs hold vss vss sg13_lv_nmos w=0.6u l=0.13u
xr4 dr drb vss vss sg13_lv_nmos w=0.3u l=0.13u
xr5 dr drb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xfr dr ck ckb rst r rb vdd vss lo_phase_dff

* output buffer into the level shift
xo0 lo_iqb r vss vss sg13_lv_nmos w=0.6u l=0.13u
xo1 lo_iqb r vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xo2 lo_iq lo_iqb vss vss sg13_lv_nmos w=2u l=0.13u      ; about 1 kohm into the 9 kohm shift
xo3 lo_iq lo_iqb vdd vdd sg13_lv_pmos w=4u l=0.13u
.ends
