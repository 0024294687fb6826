.subckt bias iref ibcore ibcmfb iblo ibbuf ibinj vdd vss
r0 vdd vss 1e9
.ends
