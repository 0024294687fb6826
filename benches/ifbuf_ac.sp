if buffer ac response
.include ../cells/if_buffer.spice

vsup vdd 0 {vdd}
vcm cm 0 {vdd/4}
vsigp srcp cm dc 0 ac 0.5
vsign srcn cm dc 0 ac 0.5 180
rsrcp srcp inp 300
rsrcn srcn inn 300
ibias ib 0 10u

xdut inp inn outp outn ib vdd 0 if_buffer

* sampler loads, about 2 pf each
xloadp outp 0 cap_cmim w=36.5u l=36.5u
xloadn outn 0 cap_cmim w=36.5u l=36.5u

.control
op
let out_cm_v = (v(outp) + v(outn))/2
let idd_ma = -1000*i(vsup)
print out_cm_v idd_ma

ac dec 50 1meg 1g
let gain_db = db(v(outp) - v(outn))
meas ac gain_10m find gain_db at=10meg
meas ac gain_100m find gain_db at=100meg
let loss_10m_db = -gain_10m
let reject_100m_db = gain_10m - gain_100m
print loss_10m_db reject_100m_db
.endc
.end
