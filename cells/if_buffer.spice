.subckt if_buffer inp inn outp outn ib vdd vss
r0 vdd vss 1e9
.ends
