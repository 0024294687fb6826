.subckt lo_driver lo tmid vg ib vdd vss

* constant-gm core
* Both mirrors are low-voltage cascodes. Without them the core current moves about 40 %/V with vdd
* through the output conductance of mp1 and mn2.
xmn1 ncgx ncg vss vss sg13_lv_nmos w=1.7u l=1u          ; sets beta, about 13 ua at typical
xmnc1 ncg vbn ncgx vss sg13_lv_nmos w=8u l=1u           ; cascode, weak inversion
xmn2 npgx ncg nrs vss sg13_lv_nmos w=6.8u l=1u ng=4     ; k = 4
xmnc2 npg vbn npgx vss sg13_lv_nmos w=32u l=1u ng=4    ; same density as xmnc1
xrs1 nrs nrs1 vss rhigh w=1u l=1.8u                    ; three units, 8.5 kohm
xrs2 nrs1 nrs2 vss rhigh w=1u l=1.8u
xrs3 nrs2 vss vss rhigh w=1u l=1.8u
xmp1 ncgp npg vdd vdd sg13_lv_pmos w=8u l=2u            ; long for mirror accuracy
xmpc1 ncg vbp ncgp vdd sg13_lv_pmos w=32u l=1u ng=2    ; wide, low vsg keeps mp1 in saturation
xmp2 npgp npg vdd vdd sg13_lv_pmos w=8u l=2u
xmpc2 npg vbp npgp vdd sg13_lv_pmos w=32u l=1u ng=2

* cascode bias
xmbn vbn npg vdd vdd sg13_lv_pmos w=8u l=2u            ; core copy
xrbn vbn vbnd vss rhigh w=0.5u l=2.6u                  ; 8 kohm, about 0.2 v across mn2
xmbnd vbnd vbnd vss vss sg13_lv_nmos w=1.7u l=1u       ; as xmn1
xmbp vbp ncg vss vss sg13_lv_nmos w=1.7u l=1u          ; core copy
xrbp vbpd vbp vss rhigh w=0.5u l=1.5u                  ; 5 kohm, kept small for the top cascode
xmbpd vbpd vbpd vdd vdd sg13_lv_pmos w=8u l=2u         ; as xmp2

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

* limiter
xmptd ntdp npg vdd vdd sg13_lv_pmos w=8u l=2u           ; copy of the core current
xmptdc ntd vbp ntdp vdd sg13_lv_pmos w=16u l=0.5u      ; cascode, ntd sits far below vdd
xmntd ntd ntd ntdmid vss sg13_lv_nmos w=16u l=0.5u ng=2 ; reference for the tail pair below
xmntdbase ntdmid ntd vss vss sg13_lv_nmos w=4u l=3u
xcntd ntd vss cap_cmim w=40u l=40u                     ; 2.4 pf, tail swing kicks the gate under 2 mv

* The tail is a self-cascode because its current must not move with the tail node. The tail
* swings 0.25 V between the two lo states, and any current step shifts top and so the trough.
xmtail tail ntd tailmid vss sg13_lv_nmos w=96u l=0.5u ng=12 ; 6x, 78 ua at typical, cascode part
xmtailbase tailmid ntd vss vss sg13_lv_nmos w=24u l=3u ng=6 ; long base, 0.12 to 0.25 v at tailmid
xmlo vgdummy lo tail vss sg13_lv_nmos w=16u l=0.3u ng=4 ; small, the off gate couples little lo
xmref vg ref tail vss sg13_lv_nmos w=16u l=0.3u ng=4
xrla top vg vss rhigh w=1u l=1.4u                      ; 2.2 kohm, i*r about 170 mv
xrlb top vgdummy vss rhigh w=1u l=1.4u

* dummy gate load
xmdummya vss vgdummy vss vss sg13_lv_nmos w=6u l=0.5u  ; as the two shunt gates
xmdummyb vss vgdummy vss vss sg13_lv_nmos w=6u l=0.5u
xcdummy vgdummy vss cparasitic c=20f                   ; as the vg wiring

* level shift and replica
* The top source is trimmed a little below 2x tail so the trough sits at vth + 70 mV.
xmtop topp npg vdd vdd sg13_lv_pmos w=94u l=2u ng=12   ; about 2x tail
xmtopc top vbp topp vdd sg13_lv_pmos w=192u l=0.5u ng=24 ; wide for the 0.3 v left at slow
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
* The pmos gates are held to vdd so their vsg stays still when vdd ripples. The top source has
* only 0.3 V and runs near triode, so a few percent of vbp error above 1 MHz moves top by 10 mV/V.
* npg keeps 0.6 pF because more holds the core off at slow_cold start-up.
xcnpg npg vdd cap_cmim w=20u l=20u                     ; 0.6 pf
xcvbp vbp vdd cap_cmim w=40u l=40u                     ; 2.4 pf
.ends
