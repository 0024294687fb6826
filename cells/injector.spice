.subckt injector out outd rfclk en a0 a1 ib vdd vss

* enable
xi0 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ; small logic
xi1 enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; twice the nmos for mobility
xi2 enq enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xi3 enq enb vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* reference diode
* the gate line is cut from ib and pulled to vdd when off, so the diode and every unit then draw nothing
xtn ib enq pg vss sg13_lv_nmos w=2u l=0.13u ; wide for a few mv at 10 ua
xtp ib enb pg vdd sg13_lv_pmos w=2u l=0.13u ; wide for a few mv at 10 ua
xpu pg enq vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; only charges the gate line
xr0 pg pg vdd vdd sg13_lv_pmos w=2u l=2u ; unit, 1.25 ua near 0.5 v vsg
xr1 pg pg vdd vdd sg13_lv_pmos w=2u l=2u
xr2 pg pg vdd vdd sg13_lv_pmos w=2u l=2u
xr3 pg pg vdd vdd sg13_lv_pmos w=2u l=2u
xr4 pg pg vdd vdd sg13_lv_pmos w=2u l=2u
xr5 pg pg vdd vdd sg13_lv_pmos w=2u l=2u
xr6 pg pg vdd vdd sg13_lv_pmos w=2u l=2u
xr7 pg pg vdd vdd sg13_lv_pmos w=2u l=2u

* clock buffer, gated by enable
* gating at the first stage keeps the clock off the steering gates and the supply while disabled
xc0 ckb rfclk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; small logic
xc1 ckb enq vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xc2 ckb rfclk nc vss sg13_lv_nmos w=0.6u l=0.13u ; doubled for the series pair
xc3 nc enq vss vss sg13_lv_nmos w=0.6u l=0.13u
xc4 ck ckb vss vss sg13_lv_nmos w=0.3u l=0.13u
xc5 ck ckb vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* steering gates, go low steers into out
xg0 go0 ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; small logic
xg1 go0 a0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xg2 go0 ck ng0 vss sg13_lv_nmos w=0.6u l=0.13u ; doubled for the series pair
xg3 ng0 a0 vss vss sg13_lv_nmos w=0.6u l=0.13u
xg4 gd0 go0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xg5 gd0 go0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xg6 go1 ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xg7 go1 a1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xg8 go1 ck ng1 vss sg13_lv_nmos w=0.6u l=0.13u
xg9 ng1 a1 vss vss sg13_lv_nmos w=0.6u l=0.13u
xg10 gd1 go1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xg11 gd1 go1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* output cells, one for a0 and two for a1
* the dump goes to vss because the source node follows the gate of whichever switch conducts, not its drain
xu0 s0 pg vdd vdd sg13_lv_pmos w=2u l=2u ; unit, matches the diode
xo0 out go0 s0 vdd sg13_lv_pmos w=0.3u l=0.13u ; narrow for little capacitance and feedthrough on out
xd0 vss gd0 s0 vdd sg13_lv_pmos w=0.3u l=0.13u ; copy of xo0
xu1 s1 pg vdd vdd sg13_lv_pmos w=2u l=2u
xo1 out go1 s1 vdd sg13_lv_pmos w=0.3u l=0.13u
xd1 vss gd1 s1 vdd sg13_lv_pmos w=0.3u l=0.13u
xu2 s2 pg vdd vdd sg13_lv_pmos w=2u l=2u
xo2 out go1 s2 vdd sg13_lv_pmos w=0.3u l=0.13u
xd2 vss gd1 s2 vdd sg13_lv_pmos w=0.3u l=0.13u

* dummy cells on outd, held off
xu3 s3 vdd vdd vdd sg13_lv_pmos w=2u l=2u ; copies of the output cells
xo3 outd vdd s3 vdd sg13_lv_pmos w=0.3u l=0.13u
xd3 vss vdd s3 vdd sg13_lv_pmos w=0.3u l=0.13u
xu4 s4 vdd vdd vdd sg13_lv_pmos w=2u l=2u
xo4 outd vdd s4 vdd sg13_lv_pmos w=0.3u l=0.13u
xd4 vss vdd s4 vdd sg13_lv_pmos w=0.3u l=0.13u
xu5 s5 vdd vdd vdd sg13_lv_pmos w=2u l=2u
xo5 outd vdd s5 vdd sg13_lv_pmos w=0.3u l=0.13u
xd5 vss vdd s5 vdd sg13_lv_pmos w=0.3u l=0.13u

* route to the amplifier inputs, estimated
xw0 out vss cparasitic c=2f
xw1 outd vss cparasitic c=2f

.ends
