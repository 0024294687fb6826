lo driver supply rejection of the gate drive, lo held at each extreme
.include ../cells/lo_driver.spice

vsup vdd 0 dc {vdd} ac 1
iib ib 0 10u

* lo held through 50 ohm, trough first
vlo lohold lostep dc {vdd*5/8}
vlostep lostep 0 dc -0.4
rlo lohold lo 50

xdut lo 0 0 tmid vg ib vdd 0 lo_driver

* both feedback shunts and the gate wiring
* The t nodes move as the channel's tmid does per volt of supply: 0.31 at dc, falling through
* 230 khz to the 0.05 left above 2 mhz.
xm1a ta vg tmid 0 sg13_lv_nmos w=6u l=0.5u ng=2
xm1b tb vg tmid 0 sg13_lv_nmos w=6u l=0.5u ng=2
rta thold ta 1.5k
rtb thold tb 1.5k
vthold thold tslow dc {vdd/4} ac 0.05
vtslow tslowin 0 dc 0 ac 0.26
rtslow tslowin tslowlp 1k
ctslow tslowlp 0 692p
etslow tslow 0 tslowlp 0 1
xcwire vg 0 cparasitic c=20f

.control
* body effect of the shunts, from a 10 mv step of tmid
* The replica follows the shunt threshold, so vg - tmid is expected to move by eta times tmid.
op
let thold_step = v(thold) + 0.01
set thold_dc = $&v(thold)
set thold_step = $&thold_step
set vth_base = $&@n.xm1a.nsg13_lv_nmos[vth]
set tmid_base = $&v(tmid)
alter vthold dc = $thold_step
op
let eta = (@n.xm1a.nsg13_lv_nmos[vth] - $vth_base) / (v(tmid) - $tmid_base)
set eta = $&eta
alter vthold dc = $thold_dc

foreach level trough crest
  ac dec 20 10 20e6
  let ripple = mag(v(vg) - v(tmid))
  let worst = vecmax(ripple)
  let worst_freq_mhz = vecmax((ripple ge worst) * real(frequency)) / 1e6
  let overdrive = vecmax(mag(v(vg) - (1 + $eta) * v(tmid)))
  set ripple_{$level} = $&worst
  set freq_{$level} = $&worst_freq_mhz
  set overdrive_{$level} = $&overdrive
  alter vlostep dc = 0.4
end

let gate_ripple_trough_vv = $ripple_trough
let gate_ripple_crest_vv = $ripple_crest
let gate_ripple_vv = gate_ripple_trough_vv
let gate_ripple_freq_mhz = $freq_trough
if gate_ripple_crest_vv > gate_ripple_trough_vv
  let gate_ripple_vv = gate_ripple_crest_vv
  let gate_ripple_freq_mhz = $freq_crest
end
echo "gate_ripple_trough_vv = $&gate_ripple_trough_vv"
echo "gate_ripple_crest_vv = $&gate_ripple_crest_vv"
echo "gate_ripple_vv = $&gate_ripple_vv"
echo "gate_ripple_freq_mhz = $&gate_ripple_freq_mhz"

* ripple of the shunt overdrive, vg - tmid less the threshold shift
let overdrive_ripple_vv = $overdrive_trough
if $overdrive_crest > $overdrive_trough
  let overdrive_ripple_vv = $overdrive_crest
end
echo "eta = $eta"
echo "overdrive_ripple_vv = $&overdrive_ripple_vv"
.endc
.end
