* supply, with an ac term for the rejection deck and a ramp from 0 for start-up
vsup vdd 0 dc {vdd} ac {supply_ac} pwl(0 {vdd*(1-ramp)} 1u {vdd})

* avalanche photodiode: dark current, bias current and 100 mhz tone
ipd 0 pd dc {dark+ipd_dc} ac {ipd_ac} sin({dark+ipd_dc} {ipd_rf} 100e6 0 0 {ipd_phase})
cpd pd 0 2p
rpd pd inp 50

* matched dummy on the other input
cdm dm 0 2p
rdm dm inn 50

* reference current, with the source's own impedance
iref vdd iref dc 10u pwl(0 {10u*(1-ramp)} 1u 10u)
riref iref 0 1meg
ciref iref 0 0.5p

* rf clock through 50 ohm, 200 ps edges, and its estimated routing to the injector and lo_phase
vclk clk 0 pulse(0 {vdd*clk_on} {clk_delay} 200p 200p 4.8n 10n)
rclk clk rfclk 50
crfclk rfclk 0 100f

* test pins through the logic driver's output resistance
rten ten test_en 1k
ra0 a0x amp0 1k
ra1 a1x amp1 1k

* adc samplers
xcsp ifp 0 cap_cmim w=36.5u l=36.5u
xcsn ifn 0 cap_cmim w=36.5u l=36.5u
