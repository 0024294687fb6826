* cmfb alone: forced output common mode at which the error amplifier balances, against vdd/4

xdut outp outn cmc vcm ib vdd vss cmfb
vvdd vdd 0 {vdd}
vvss vss 0 0
iib ib 0 10u
vref ref 0 {vdd/4}
vcmo outp 0 0.3
vtie outn outp 0

.control
set num_threads=1
dc vcmo 0.1 0.5 1m
meas dc vbal find v(outp) when v(cmc)=v(xdut.da)
meas dc vtarget find v(ref) at=0.3
let error = 1000 * (vbal - vtarget)
echo "cm_error_mv = $&error"
let slope = deriv(v(cmc))
meas dc gain find slope when v(cmc)=v(xdut.da)
echo "cmc_gain_vv = $&gain"
.endc

.end
