.subckt cmfb outp outn cmc vcm ib vdd vss
r0 vdd vss 1e9
.ends
