lo driver for the model: gate drive with the bench's lo, loaded by both t-networks

xdut lo 0 0 tmid vg ib vdd 0 lo_driver
vsup vdd 0 {vdd}
iib ib 0 10u

* lo through the coupling capacitor and 50 ohm, as on the bench
vlo los 0 dc 0 sin(0 0.4 90e6)
rlo los loc 50
clo loc lo 10p

* both t-networks as the load, their ports at the output common mode
vq q 0 {vdd/4}
xt q q q q vg tmid 0 tnet

.control
set num_threads=1
tran 40p 630n
wrdata lo_drive.txt v(vg)-v(tmid)
.endc
.end
