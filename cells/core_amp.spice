.subckt core_amp inp inn outp outn cmc ib vdd vss
r0 vdd vss 1e9
.ends
