susfmtia triode gate headroom and triode margin at the rated input
.include ../cells/susfmtia.spice
.include fixture.inc
.include quad_idle.inc
.include test_pins.inc
.param ramp=0 supply_ac=0 dark=15.5n ipd_dc=2.4u ipd_ac=0 ipd_rf=2.4u ipd_phase=0
.param clk_on=0 clk_delay=0 ten=0 ten_at=1n code0=0 code1=0
.param lo_amp=0.4

xdut inp inn lo iref rfclk test_en amp0 amp1 lo4x quad_en ph1 ph0 quad_hold ifp ifn vdd 0 susfmtia

vlo los 0 dc 0 sin(0 {lo_amp} 90e6)
rlo los loc 50
clo loc lo 10p

* copy of the shunt device, biased as it is through buffers that load neither vg nor tmid,
* with 5 mv across it, because m1 sits near vds = 0 where the driver's saturated replica does not
egate gcopy 0 xdut.xch.vg 0 1
esource scopy 0 xdut.xch.tmid 0 1
vdrain dcopy scopy dc 5m
xm1copy dcopy gcopy scopy 0 sg13_lv_nmos w=6u l=0.5u ng=2

.control
op
let vth = @n.xm1copy.nsg13_lv_nmos[vth]
set vth = $&vth
let vth_mv = 1000 * vth
let replica_mv = 1000 * @n.xdut.xch.xlo.xreplica.nsg13_lv_nmos[vth]
echo "shunt_vth_mv = $&vth_mv"
echo "replica_vth_mv = $&replica_mv"

tran 40p 400n 0 40p
let threshold = 0 * time + $vth
wrdata lodrive.txt v(xdut.xch.vg) v(xdut.xch.xt.tp) v(xdut.xch.xt.tn) v(xdut.xch.tmid) v(vdd) threshold
.endc
.end
