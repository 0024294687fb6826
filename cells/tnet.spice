.subckt tnet in out vg s vss
r0 vdd vss 1e9
.ends
