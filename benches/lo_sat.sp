susfmtia lo driver current sources and cascodes in saturation, lo held at each extreme
.include ../cells/susfmtia.spice
.include fixture.inc
.include quad_idle.inc
.include test_pins.inc
.param ramp=0 supply_ac=0 dark=15.5n ipd_dc=0 ipd_ac=0 ipd_rf=0 ipd_phase=0
.param clk_on=0 clk_delay=0 ten=0 ten_at=1n code0=0 code1=0

xdut inp inn lo iref rfclk test_en amp0 amp1 lo4x quad_en ph1 ph0 quad_hold ifp ifn vdd 0 susfmtia

* lo held through 50 ohm 0.4 v beyond its on-chip bias of 5/8 vdd, so the limiter switches fully
vlo los lox dc {vdd*5/8}
vlox lox 0 dc -0.4
rlo los lo 50

* VDS - VDSAT of each current source and cascode, dark and at 2.4 uA, trough and crest.
* Self-cascode bases (xmtailbase, xmntdbase) run below saturation by design and are left out.
.control
set num_threads=1
set pdevs = ( xmp1 xmp2 xmpc1 xmpc2 xmbn xmptd xmptdc xmtop xmtd xmotatail )
set ndevs = ( xmn1 xmn2 xmnc1 xmnc2 xmbp xmtail xmsink xmtn xmtnc )
foreach dev $pdevs $ndevs
  let least_{$dev} = 1
end
foreach light 0 2.4155u
  alter ipd dc = $light
  foreach held -0.4 0.4
    alter vlox dc = $held
    op
    foreach dev $pdevs
      let m = abs(@n.xdut.xch.xlo.{$dev}.nsg13_lv_pmos[vds]) - abs(@n.xdut.xch.xlo.{$dev}.nsg13_lv_pmos[vdss])
      let least_{$dev} = least_{$dev} * (least_{$dev} le m) + m * (m lt least_{$dev})
    end
    foreach dev $ndevs
      let m = @n.xdut.xch.xlo.{$dev}.nsg13_lv_nmos[vds] - @n.xdut.xch.xlo.{$dev}.nsg13_lv_nmos[vdss]
      let least_{$dev} = least_{$dev} * (least_{$dev} le m) + m * (m lt least_{$dev})
    end
  end
end
let least = 1
foreach dev $pdevs $ndevs
  let mmv = 1000 * least_{$dev}
  echo "sat_{$dev}_mv = $&mmv"
  let least = least * (least le least_{$dev}) + least_{$dev} * (least_{$dev} lt least)
end
let lo_sat_margin_mv = 1000 * least
echo "lo_sat_margin_mv = $&lo_sat_margin_mv"
.endc
.end
