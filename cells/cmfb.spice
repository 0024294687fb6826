.subckt cmfb outp outn cmc vcm ib vdd vss

* output common-mode sense
xrs1 outp cms vss rhigh w=1u l=60u            ; 85 kohm, under 0.5% of the core's load
xrs2 outn cms vss rhigh w=1u l=60u
xcs1 outp cms cap_cmim w=7u l=7u              ; feedforward, cancels the sense pole
xcs2 outn cms cap_cmim w=7u l=7u

* vdd/4 reference
* the filter keeps supply ripple above 0.3 mhz off vcm, so it reaches the outputs as common mode only
xrd1 vdd vd1 vss rhigh w=1u l=60u             ; four equal units, 3.5 ua
xrd2 vd1 vd2 vss rhigh w=1u l=60u
xrd3 vd2 vd3 vss rhigh w=1u l=60u
xrd4 vd3 vss vss rhigh w=1u l=60u
xrf vd3 vcm vss rhigh w=1u l=300u             ; 425 kohm
xcf vcm vss cap_cmim w=28u l=28u              ; 1.2 pf, corner near 0.3 mhz

* error amplifier, 100 ua tail
xmref ib ib vdd vdd sg13_lv_pmos w=2u l=0.5u
xmt tail ib vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2      ; 10x
xma da cms tail vdd sg13_lv_pmos w=10u l=0.5u ng=2      ; pmos pair for inputs at 0.3 v
xmb cmc vcm tail vdd sg13_lv_pmos w=10u l=0.5u ng=2
xmla da da vss vss sg13_lv_nmos w=4u l=0.5u
xmlb cmc da vss vss sg13_lv_nmos w=4u l=0.5u           ; cmc rises with the output common mode

.ends
