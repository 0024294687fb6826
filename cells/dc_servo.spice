.subckt dc_servo outp outn inp inn test_en quad_hold ib vdd vss

* hold, in test mode or quadrature mode
xmtrack1 track test_en vss vss sg13_lv_nmos w=0.3u l=0.13u   ; small logic
xmtrack2 track quad_hold vss vss sg13_lv_nmos w=0.3u l=0.13u
xmtrack3 tracknode test_en vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; doubled for the series pair
xmtrack4 track quad_hold tracknode vdd sg13_lv_pmos w=1.2u l=0.13u
xmhold1 hold track vss vss sg13_lv_nmos w=0.3u l=0.13u
xmhold2 hold track vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* bias
xmref ib ib vdd vdd sg13_lv_pmos w=10u l=4u              ; 10 ua diode, long for low pedestal noise
xcref ib vdd cap_cmim w=14u l=14u                        ; holds vsg when vdd ripples

* pedestals, equal to the mean sink current
* Each input gets back from vdd what its sink takes at rest, so no servo current
* flows through the t-networks in the dark.
xmpedp inp ib vdd vdd sg13_lv_pmos w=4u l=4u             ; 4 ua
xmpedn inn ib vdd vdd sg13_lv_pmos w=4u l=4u

* sense filter
xrsp outp sensep vss rhigh w=0.5u l=70u                  ; 200 kohm, isolates the core outputs from the pair
xrsn outn sensen vss rhigh w=0.5u l=70u

* integrator, 0.1 ua tail
xmotail otail ib vdd vdd sg13_lv_pmos w=0.5u l=20u       ; sets the integrator's gm near 1.4 us
xmhold ots hold otail vdd sg13_lv_pmos w=1u l=0.13u      ; off while held
xmoa odiode sensep ots ots sg13_lv_pmos w=10u l=5u       ; own well, large for a small offset
xmob vint sensen ots ots sg13_lv_pmos w=10u l=5u
xmla odiode odiode vss vss sg13_lv_nmos w=1u l=20u       ; long, mirror error under 2 %
xmlb vint odiode vss vss sg13_lv_nmos w=1u l=20u
xcint vheld vcr cap_cmim w=72u l=72u                     ; 8 pf to vcr, so vheld starts equal to vcr

* held correction
* The open tail still leaks about 1.4 nA at ff and 70 C, and the charge left on ots and odiode
* keeps the pair conducting for microseconds as it decays, so the hold also opens the
* integrator's output from the capacitor through two switches in series and pulls it to vss.
* The node between the switches is parked on vcr, so the switch next to the capacitor has both
* ends near vcr, 0.2 V above its gate, and the integrator's own charge never reaches vcr.
* The steering gate leaks about 40 pA at ff and 70 C, so the other steering gate is held on an
* equal capacitor and the two drift together.
xmsample1 vint track sample vss sg13_lv_nmos w=0.15u l=0.13u
xmsample2 sample track vheld vss sg13_lv_nmos w=0.15u l=0.5u ; least gate, which carries vdd ripple onto vheld
xmpark sample hold vcr vss sg13_lv_nmos w=0.3u l=1u
xmclear vint hold vss vss sg13_lv_nmos w=0.3u l=1u
xmsampleref vcr track vheldref vss sg13_lv_nmos w=0.15u l=0.5u ; as xmsample2
xcintref vheldref vcr cap_cmim w=72u l=72u               ; as xcint

* control reference
* vcr comes from rppd, which spreads far less over the corners than rhigh. On rhigh it
* rose to 0.33 v at slow_cold, which left the steering tails in triode, and fell to 0.18 v
* at fast_hot, near the integrator's lower rail.
xmcr vcr ib vdd vdd sg13_lv_pmos w=1u l=4u               ; 1 ua
xrcr vcr vss vss rppd w=0.5u l=420u                      ; about 220 kohm, vcr 0.23 to 0.26 v over the corners

* steering pair
* Each side has its own 4 ua tail and the degeneration sits between the sources. With light
* the pair is unbalanced, and a shared tail would split its supply ripple unequally.
xmctailp csp ib vdd vdd sg13_lv_pmos w=8u l=8u             ; 4 ua, long for output resistance
xmctailn csn ib vdd vdd sg13_lv_pmos w=8u l=8u
xrd csp csn vss rhigh w=0.5u l=7u                        ; 20 kohm, 8 ua of steering over about 0.25 v
xmcp dgp vheldref csp csp sg13_lv_pmos w=4u l=0.5u        ; own wells, small gates for little leakage while held
xmcn dgn vheld csn csn sg13_lv_pmos w=4u l=0.5u

* sink mirrors
xmdp dgpx dgp vss vss sg13_lv_nmos w=8u l=8u             ; as the sinks
xmdpt dgp dgp dgpx vss sg13_lv_nmos w=16u l=1u
xmdn dgnx dgn vss vss sg13_lv_nmos w=8u l=8u
xmdnt dgn dgn dgnx vss sg13_lv_nmos w=16u l=1u
xrfp dgp sgp vss rhigh w=0.5u l=35u                      ; 100 kohm and 0.8 pf keep the mirror noise off the sinks above 2 mhz
xrfn dgn sgn vss rhigh w=0.5u l=35u
xcfp sgp vss cap_cmim w=23u l=23u
xcfn sgn vss cap_cmim w=23u l=23u

* sinks
* The sinks are self-cascoded, because with light they carry unequal currents and the inputs
* follow vdd/4 below 0.3 mhz, so unequal output conductances turn supply ripple into signal.
xmsp spx sgp vss vss sg13_lv_nmos w=8u l=8u              ; long, low gm for noise
xmspt inp sgp spx vss sg13_lv_nmos w=16u l=1u            ; wide top, saturated down to 0.25 v
xmsn snx sgn vss vss sg13_lv_nmos w=8u l=8u
xmsnt inn sgn snx vss sg13_lv_nmos w=16u l=1u

* estimated wire loads
xw1 ib vss cparasitic c=10f
xw2 sensep vss cparasitic c=5f
xw3 sensen vss cparasitic c=5f
xw4 otail vss cparasitic c=2f
xw5 ots vss cparasitic c=5f
xw6 odiode vss cparasitic c=5f
xw7 vint vss cparasitic c=3f
xw21 vheld vss cparasitic c=3f
xw23 sample vss cparasitic c=2f
xw22 vheldref vss cparasitic c=3f
xw8 vcr vss cparasitic c=5f
xw9 csp vss cparasitic c=10f
xw10 csn vss cparasitic c=10f
xw11 dgp vss cparasitic c=5f
xw12 dgn vss cparasitic c=5f
xw13 dgpx vss cparasitic c=2f
xw14 dgnx vss cparasitic c=2f
xw15 sgp vss cparasitic c=5f
xw16 sgn vss cparasitic c=5f
xw17 spx vss cparasitic c=2f
xw18 snx vss cparasitic c=2f
xw19 inp vss cparasitic c=3f                             ; equal on both inputs
xw20 inn vss cparasitic c=3f
.ends
