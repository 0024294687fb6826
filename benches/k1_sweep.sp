susfmtia conversion gain against the gate drive amplitude, 100 mhz to 10 mhz at 1.6 ua
.include ../cells/susfmtia.spice
.include fixture.inc
.include quad_idle.inc
.param ramp=0 supply_ac=0 dark=15.5n ipd_ac=0 ipd_rf=1.6u ipd_phase=0
.param ipd_dc={ipd_rf}
.param clk_on=0 clk_delay=0 ten=0 ten_at=1n code0=0 code1=0
.param lo_amp=0.4
.param tail_step=0

xdut inp inn lo iref rfclk test_en amp0 amp1 lo4x quad_en ph1 ph0 quad_hold ifp ifn vdd 0 susfmtia

* lo through a coupling capacitor and 50 ohm
vlo los 0 dc 0 sin(0 {lo_amp} 90e6)
rlo los loc 50
clo loc lo 10p

* gate drive amplitude knob, a characterisation source of this bench and no part of the cell
* tail_step is drawn from the limiter's tail node and returned to node top, so the limiter pair
* carries 78 uA + tail_step while the replica current, and with it the crest, stays put. A further
* 0.36 tail_step from vdd into top raises top by half the change in swing, which holds the mean of
* V(vg) - V(tmid) within 3 mV from -50 to +40 uA (lo_driver alone at typical). A plain source on
* the tail moves the replica current instead and shifts that mean by over 100 mV at 30 uA.
iswing xdut.xch.xlo.tail xdut.xch.xlo.top {tail_step}
ilevel vdd xdut.xch.xlo.top {0.36*tail_step}

.control
* vth of the shunt devices, read from the driver's replica
op
let vth_mv = 1000 * @n.xdut.xch.xlo.xreplica.nsg13_lv_nmos[vth]
echo "replica_vth_mv = $&vth_mv"

tran 20p 600n 0 20p
let gate = v(xdut.xch.vg) - v(xdut.xch.tmid)
meas tran trough min gate from=300n to=600n
let trough_mv = trough * 1000
echo "trough_mv = $&trough_mv"
wrdata k1_sweep.txt v(ifp)-v(ifn) gate
.endc
.end
