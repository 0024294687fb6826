susfmtia triode gate headroom and triode margin at the rated input
.include ../cells/susfmtia.spice
.include fixture.inc
.include test_pins.inc
.param ramp=0 supply_ac=0 dark=15.5n ipd_dc=2.4u ipd_ac=0 ipd_rf=2.4u ipd_phase=0
.param clk_on=0 clk_delay=0 ten=0 ten_at=1n code0=0 code1=0
.param lo_amp=0.4

xdut inp inn lo iref rfclk test_en amp0 amp1 ifp ifn vdd 0 susfmtia

vlo los 0 dc 0 sin(0 {lo_amp} 90e6)
rlo los loc 50
clo loc lo 10p

.control
* vth of the shunt device, read from the driver's replica, which has its length and source potential
op
let vth = @n.xdut.xch.xlo.xreplica.nsg13_lv_nmos[vth]
set vth = $&vth
let vth_mv = 1000 * vth
echo "replica_vth_mv = $&vth_mv"

tran 20p 500n 0 20p
let threshold = 0 * time + $vth
wrdata lodrive.txt v(xdut.xch.vg) v(xdut.xch.xt.tp) v(xdut.xch.xt.tn) v(xdut.xch.tmid) v(vdd) threshold
.endc
.end
