.subckt lo_driver lo lo_iq quad_en tmid vg ib vdd vss

* constant-gm core
* Both mirrors are low-voltage cascodes. Without them the core current moves about 40 %/V with vdd
* through the output conductance of mp1 and mn2. Every current source and cascode keeps at least
* 20 mV of VDS - VDSAT at every corner (lo_sat bench); the pmos mirror runs near 0.15 V of
* overdrive so that its VSG leaves room for the nmos cascodes below npg at fast_hot.
xmn1 ncgx ncg vss vss sg13_lv_nmos w=1.7u l=1u          ; sets beta, about 13 ua at typical
xmnc1 ncg vbn ncgx vss sg13_lv_nmos w=32u l=1u ng=4     ; cascode, wide for low vdsat
xmn2 npgx ncg nrs vss sg13_lv_nmos w=6.8u l=1u ng=4     ; k = 4
xmnc2 npg vbn npgx vss sg13_lv_nmos w=64u l=1u ng=8    ; wide, low vgs lifts npgx for mn2
xrs1 nrs nrs1 vss rhigh w=1u l=1.8u                    ; three units, 8.5 kohm
xrs2 nrs1 nrs2 vss rhigh w=1u l=1.8u
xrs3 nrs2 vss vss rhigh w=1u l=1.8u
xmp1 ncgp npg vdd vdd sg13_lv_pmos w=32u l=2u ng=4      ; long for mirror accuracy, wide for 0.15 v vov
xmpc1 ncg vbp ncgp vdd sg13_lv_pmos w=64u l=1u ng=4    ; wide, low vsg keeps mp1 in saturation
xmp2 npgp npg vdd vdd sg13_lv_pmos w=32u l=2u ng=4
xmpc2 npg vbp npgp vdd sg13_lv_pmos w=64u l=1u ng=4

* cascode bias
xmbn vbn npg vdd vdd sg13_lv_pmos w=32u l=2u ng=4      ; core copy
xrbn vbn vbnd vss rhigh w=0.5u l=1.3u                  ; 4.5 kohm, splits the room of mn1 and mnc1 at fast_hot
xmbnd vbnd vbnd vss vss sg13_lv_nmos w=1.7u l=1u       ; as xmn1
xmbp vbp ncg vss vss sg13_lv_nmos w=1.7u l=1u          ; core copy
xrbp vbpd vbp vss rhigh w=0.5u l=3.6u                  ; 11 kohm, splits the room of mp2 and mpc2
xmbpd vbpd vbpd vdd vdd sg13_lv_pmos w=32u l=2u ng=4   ; as xmp2

* start-up
xmsu1 nstart vss vdd vdd sg13_lv_pmos w=0.5u l=10u     ; weak pull-up, about 2 ua
xmsu2 nstart ncg vss vss sg13_lv_nmos w=1u l=0.5u      ; holds nstart near 0 once live
xmsu3 npg nstart ncg vss sg13_lv_nmos w=1u l=0.5u      ; off when live, vgs below 0

* limiter reference at 5/8 vdd
* The ref gate and the lo pin take separate dividers of the same ratio, so a lo pin held at dc
* cannot pull the ref gate. The 5/8 point keeps the tail above 0.25 V while ref conducts.
xrdivhigh1 vdd refhigh1 vss rhigh w=0.5u l=7.6u         ; eight 22.5 kohm units, 6.5 ua
xrdivhigh2 refhigh1 refhigh2 vss rhigh w=0.5u l=7.6u
xrdivhigh3 refhigh2 ref vss rhigh w=0.5u l=7.6u
xrdivlow1 ref reflow1 vss rhigh w=0.5u l=7.6u
xrdivlow2 reflow1 reflow2 vss rhigh w=0.5u l=7.6u
xrdivlow3 reflow2 reflow3 vss rhigh w=0.5u l=7.6u
xrdivlow4 reflow3 reflow4 vss rhigh w=0.5u l=7.6u
xrdivlow5 reflow4 vss vss rhigh w=0.5u l=7.6u
xcref ref vss cap_cmim w=30u l=30u                     ; 1.35 pf, ref ripple under 10 mv

* lo bias at 5/8 vdd
xrlohigh1 vdd lohigh1 vss rhigh w=0.5u l=16.2u         ; 48 kohm units, 90 kohm seen from lo
xrlohigh2 lohigh1 lohigh2 vss rhigh w=0.5u l=16.2u     ; corner with 10 pf far below 90 mhz
xrlohigh3 lohigh2 lo vss rhigh w=0.5u l=16.2u
xrlolow1 lo lolow1 vss rhigh w=0.5u l=16.2u
xrlolow2 lolow1 lolow2 vss rhigh w=0.5u l=16.2u
xrlolow3 lolow2 lolow3 vss rhigh w=0.5u l=16.2u
xrlolow4 lolow3 lolow4 vss rhigh w=0.5u l=16.2u
xrlolow5 lolow4 vss vss rhigh w=0.5u l=16.2u

* lo select
* quad_en high swaps the lo pin for lo_iq, shifted to 3/8 and 7/8 of vdd. The shift is a divider
* of the same rhigh as ref, so both levels stay a quarter of vdd either side of it.
xmqi1 quad_enb quad_en vss vss sg13_lv_nmos w=0.3u l=0.13u ; small logic
xmqi2 quad_enb quad_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmsel1 lo quad_enb lin vss sg13_lv_nmos w=2u l=0.13u     ; about 1 kohm into the 50 ff gate
xmsel2 lo quad_en lin vdd sg13_lv_pmos w=4u l=0.13u
xmsel3 shift quad_en lin vss sg13_lv_nmos w=2u l=0.13u
xmsel4 shift quad_enb lin vdd sg13_lv_pmos w=4u l=0.13u
xrshift1 lo_iq shift vss rhigh w=1u l=6u                ; 9 kohm, 4 : 1 : 3 in conductance
xrshift2 shift vss vss rhigh w=1u l=24u                 ; 36 kohm
xrshift3 shift shifthigh vss rhigh w=1u l=8u            ; 12 kohm
xmshift shifthigh quad_enb vdd vdd sg13_lv_pmos w=4u l=0.13u ; opens the divider in the heterodyne mode

* limiter
xmptd ntdp npg vdd vdd sg13_lv_pmos w=32u l=2u ng=4     ; copy of the core current
xmptdc ntd vbp ntdp vdd sg13_lv_pmos w=32u l=0.5u ng=2 ; cascode, wide so mptd keeps its room
xmntd ntd ntd ntdmid vss sg13_lv_nmos w=32u l=1u ng=4   ; reference for the tail pair below
xmntdbase ntdmid ntd vss vss sg13_lv_nmos w=16u l=3u ng=2 ; as one finger pair of the tail base
xcntd ntd vss cap_cmim w=40u l=40u                     ; 2.4 pf, tail swing kicks the gate under 2 mv

* The tail is a self-cascode because its current must not move with the tail node. The tail
* swings 0.25 V between the two lo states, and any current step shifts top and so the trough.
* Its base is wide enough that tailmid stays near 0.1 to 0.2 V and the upper part keeps
* 24 mV of saturation at the trough at fast_hot, where the tail sits 0.3 V above vss. The upper
* part is 1 um long: at 0.5 um the wide base let the tail current step between the two lo
* states, and the held crest of the drive sat 12 mV below the running one at slow_cold.
xmtail tail ntd tailmid vss sg13_lv_nmos w=192u l=1u ng=24 ; 6x, 78 ua at typical, cascode part
xmtailbase tailmid ntd vss vss sg13_lv_nmos w=96u l=3u ng=12 ; long base, 6x the reference's
xmlo vgdummy lin tail vss sg13_lv_nmos w=16u l=0.3u ng=4 ; small, the off gate couples little lo
xmref vg ref tail vss sg13_lv_nmos w=16u l=0.3u ng=4
xrla top vg vss rhigh w=1u l=1.4u                      ; 2.2 kohm, i*r about 170 mv
xrlb top vgdummy vss rhigh w=1u l=1.4u

* dummy gate load
xmdummya vss vgdummy vss vss sg13_lv_nmos w=6u l=0.5u  ; as the two shunt gates
xmdummyb vss vgdummy vss vss sg13_lv_nmos w=6u l=0.5u
xcdummy vgdummy vss cparasitic c=20f                   ; as the vg wiring

* level shift and replica
* The top source is trimmed a little below 2x tail so the trough sits at vth + 70 mV. The crest
* of vg is node top, which leaves only 0.2 V for the top source at fast_hot and 1.14 V, so the
* source is one wide pmos without a cascode, on its own diode: its 0.17 V of VDSAT stays about
* 35 mV inside that room. gm times the impedance at top turns every millivolt of error in its
* VSG into about six at vg, so its gate must follow vdd closely. Two things pull it off: the
* diode's current, a copy of the core current, which carries the core's own supply ripple
* (largest near 2 MHz), and the 0.37 pF of gate-drain overlap to top, which is quiet against
* vdd (largest near 10 MHz). The copy takes the core's gate through a 0.9 MHz low-pass, and the
* gate is held to vdd by 5.4 pF of mim and 8 pF of gate oxide.
xrtf ncg ncgf vss rhigh w=0.5u l=50u                   ; 140 kohm, no dc current
xctf ncgf vss cap_cmim w=30u l=30u                     ; 1.35 pf, corner near 0.9 mhz
xmtn ntgx ncgf vss vss sg13_lv_nmos w=1.7u l=1u         ; core copy into the top source's diode
xmtnc ntg vbn ntgx vss sg13_lv_nmos w=32u l=1u ng=4     ; cascode, as xmnc1
xmtd ntg ntg vdd vdd sg13_lv_pmos w=80u l=2u ng=8       ; diode, 10 um fingers as xmtop
xmtop top ntg vdd vdd sg13_lv_pmos w=940u l=2u ng=94   ; 11.75x the diode, about 2x tail
xcntg ntg vdd cap_cmim w=60u l=60u                     ; 5.4 pf
xmcntg vdd ntg vdd vdd sg13_lv_pmos w=90u l=10u ng=9   ; gate-oxide capacitor, 8 pf at typical
xctop top vss cap_cmim w=60u l=60u                     ; 5.3 pf, absorbs switching current and top-source ripple above 3 mhz
xrt top rgate vss rhigh w=1u l=1.4u                    ; equal to the loads
xreplica rgate rgate rsource vss sg13_lv_nmos w=24u l=0.5u ng=4 ; four shunt fingers, vov about 70 mv

* tmid buffer
* The amplifier drives the sink gate, not rsource, so it carries no replica current.
xmbias ib ib vdd vdd sg13_lv_pmos w=4u l=2u
xmotatail otatail ib vdd vdd sg13_lv_pmos w=4u l=2u    ; 10 ua
xmina otamirror rsource otatail otatail sg13_lv_pmos w=8u l=1u ; own well, input down to 0.25 v
xminb sinkgate tmid otatail otatail sg13_lv_pmos w=8u l=1u
xmmira otamirror otamirror vss vss sg13_lv_nmos w=1u l=1u
xmmirb sinkgate otamirror vss vss sg13_lv_nmos w=1u l=1u
xmsink rsource sinkgate vss vss sg13_lv_nmos w=20u l=1u ng=10 ; 160 ua at fast_hot with 0.25 v
xcmiller sinkgate rsource cap_cmim w=14u l=14u         ; 0.3 pf, sets the loop bandwidth
xcout rsource vss cap_cmim w=20u l=20u                 ; 0.6 pf against lo kicks

* supply decoupling
* The pmos gates are held to vdd so their vsg stays still when vdd ripples; vbp sets the room of
* every mirror pmos under its cascode.
* npg keeps 0.6 pF because more holds the core off at slow_cold start-up.
xcnpg npg vdd cap_cmim w=20u l=20u                     ; 0.6 pf
xcvbp vbp vdd cap_cmim w=40u l=40u                     ; 2.4 pf
.ends
