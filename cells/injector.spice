.subckt injector out outd rfclk en a0 a1 ib vdd vss
r0 vdd vss 1e9
.ends
