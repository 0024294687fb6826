susfmtia differential supply rejection, dc to 20 mhz
.include ../cells/susfmtia.spice
.include fixture.inc
.include quad_idle.inc
.include test_pins.inc
.param ramp=0 supply_ac=1 dark=15.5n ipd_dc=0 ipd_ac=0 ipd_rf=0 ipd_phase=0
.param clk_on=0 clk_delay=0 ten=0 ten_at=1n code0=0 code1=0

xdut inp inn lo iref rfclk test_en amp0 amp1 lo4x quad_en ph1 ph0 quad_hold ifp ifn vdd 0 susfmtia

* lo held through 50 ohm at each extreme in turn; the injector is present and off
vlo los lox dc {vdd*5/8}
vlox lox 0 dc -0.4
rlo los lo 50

* dark and at the rated 2.4 ua dc, each at the trough and the crest of the gate drive
.control
foreach light dark lit
  foreach level trough crest
    ac dec 20 10 20e6
    let gain = mag(v(ifp) - v(ifn))
    let gate = mag(v(xdut.xch.vg) - v(xdut.xch.tmid))
    wrdata psrr_{$light}_{$level}.txt gain gate
    alter vlox dc = 0.4
  end
  alter ipd dc = 2.4155u
  alter vlox dc = -0.4
end
.endc
.end
