if buffer for the model: gain, pole and output limit into the samplers

vsup vdd 0 {vdd}
vcm cm 0 {vdd/4}
vsigp srcp cm dc 0 ac 0.5
vsign srcn cm dc 0 ac 0.5 180
rsrcp srcp inp 300
rsrcn srcn inn 300
ibias ib 0 10u
xdut inp inn outp outn ib vdd 0 if_buffer
xloadp outp 0 cap_cmim w=36.5u l=36.5u
xloadn outn 0 cap_cmim w=36.5u l=36.5u

.control
set num_threads=1
foreach freq 1e3 10e6
  ac lin 1 $freq $freq
  let gain = v(outp) - v(outn)
  let part = real(gain)
  echo "gain_re_$freq = $&part"
  let part = imag(gain)
  echo "gain_im_$freq = $&part"
end
dc vsigp -0.3 0.3 5m
let vout = v(outp) - v(outn)
wrdata ifbuf_dc.txt vout
.endc
.end
