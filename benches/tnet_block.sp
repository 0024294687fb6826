* tnet alone: feedback resistance of both halves with M1 off, against the kit's resistors at the schematic's sizes

.param vcm={vdd/4} vstep=0.05

xdut inp outn inn outp vg s vss tnet
vvss vss 0 0
vvg vg 0 0
vs s 0 {vcm}
vinp inp 0 {vcm+vstep}
voutn outn 0 {vcm}
vinn inn 0 {vcm+vstep}
voutp outp 0 {vcm}

* reference: R2 and R1 as the schematic gives them
xr2 inr tr vss rhigh w=2u l=9.8u
xr1 tr outr vss rhigh w=2u l=21.4u
vinr inr 0 {vcm+vstep}
voutr outr 0 {vcm}

.control
set num_threads=1
op
let rp = -0.05 / i(vinp) / 1000
let rn = -0.05 / i(vinn) / 1000
let rr = -0.05 / i(vinr) / 1000
let errp = 100 * (rp - rr) / rr
let errn = 100 * (rn - rr) / rr
let mismatch = 200 * abs(rp - rn) / (rp + rn)
echo "r_kohm = $&rp"
echo "r_kohm = $&rn"
echo "r_error_pct = $&errp"
echo "r_error_pct = $&errn"
echo "mismatch_pct = $&mismatch"
.endc

.end
