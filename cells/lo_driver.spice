.subckt lo_driver lo tmid vg ib vdd vss
r0 vdd vss 1e9
.ends
