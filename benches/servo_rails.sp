susfmtia dc servo integrator headroom, dark and at the rated input
.include ../cells/susfmtia.spice
.include fixture.inc
.include quad_idle.inc
.include test_pins.inc
.param ramp=0 supply_ac=0 dark=15.5n ipd_dc=0 ipd_ac=0 ipd_rf=0 ipd_phase=0
.param clk_on=0 clk_delay=0 ten=0 ten_at=1n code0=0 code1=0

xdut inp inn lo iref rfclk test_en amp0 amp1 lo4x quad_en ph1 ph0 quad_hold ifp ifn vdd 0 susfmtia

vlo los 0 dc 0
rlo los loc 50
clo loc lo 10p

* the integrator is off its rails while both of its output devices are saturated
.control
set num_threads=1
let margin = 1
foreach light 0 2.4155u
  alter ipd dc = $light
  op
  let low = v(xdut.xch.xsrv.vint) - abs(@n.xdut.xch.xsrv.xmlb.nsg13_lv_nmos[vdss])
  let high = v(xdut.xch.xsrv.ots) - v(xdut.xch.xsrv.vint) - abs(@n.xdut.xch.xsrv.xmob.nsg13_lv_pmos[vdss])
  let vint = 1000 * v(xdut.xch.xsrv.vint)
  let correction = 1e6 * (@n.xdut.xch.xsrv.xmsp.nsg13_lv_nmos[ids] - @n.xdut.xch.xsrv.xmsn.nsg13_lv_nmos[ids])
  let held = 1000 * (v(xdut.outp) - v(xdut.outn))
  echo "vint_mv = $&vint"
  echo "sink_difference_ua = $&correction"
  echo "held_output_mv = $&held"
  if low < margin
    let margin = low
  end
  if high < margin
    let margin = high
  end
end
let rail_margin_mv = 1000 * margin
echo "rail_margin_mv = $&rail_margin_mv"
.endc
.end
