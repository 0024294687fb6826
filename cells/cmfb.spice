.subckt cmfb outp outn cmc vcm ib vdd vss

* output common-mode sense, high enough not to load the core
xrs1 outp cms vss rhigh w=1u l=60u
xrs2 outn cms vss rhigh w=1u l=60u
* feedforward across the sense resistors
xcs1 outp cms cap_cmim w=7u l=7u
xcs2 outn cms cap_cmim w=7u l=7u

* vdd/4 reference, low-passed near 0.3 MHz so supply ripple reaches vcm common-mode only
xrd1 vdd vd1 vss rhigh w=1u l=60u
xrd2 vd1 vd2 vss rhigh w=1u l=60u
xrd3 vd2 vd3 vss rhigh w=1u l=60u
xrd4 vd3 vss vss rhigh w=1u l=60u
xrf vd3 vcm vss rhigh w=1u l=300u
xcf vcm vss cap_cmim w=28u l=28u

* error amplifier, 100 uA tail
xmref ib ib vdd vdd sg13_lv_pmos w=2u l=0.5u
xmt tail ib vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2
xma da cms tail vdd sg13_lv_pmos w=10u l=0.5u ng=2
xmb cmc vcm tail vdd sg13_lv_pmos w=10u l=0.5u ng=2
xmla da da vss vss sg13_lv_nmos w=4u l=0.5u
xmlb cmc da vss vss sg13_lv_nmos w=4u l=0.5u

* wire loads
xw1 cms vss cparasitic c=10f
xw2 cmc vss cparasitic c=10f
.ends
