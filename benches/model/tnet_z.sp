t-network for the model: open-circuit impedances of both halves at one gate drive
.param vgs=0.3

xdut inp outn inn outp vg s 0 tnet
vs s 0 {vdd/4}
vg vg 0 {vdd/4 + vgs}

* each port fed by an ac current, its dc held through 1 gohm
vq q 0 {vdd/4}
iinp q inp dc 0 ac 1
iinn q inn dc 0 ac 1 180
ioutn q outn dc 0 ac 0
ioutp q outp dc 0 ac 0
rinp inp q 1g
rinn inn q 1g
routn outn q 1g
routp outp q 1g

.control
set num_threads=1
foreach freq 1e3 100e6
  ac lin 1 $freq $freq
  let z11 = (v(inp) - v(inn)) / 2
  let z21 = (v(outn) - v(outp)) / 2
  let part = real(z11)
  echo "z11_re_$freq = $&part"
  let part = imag(z11)
  echo "z11_im_$freq = $&part"
  let part = real(z21)
  echo "z21_re_$freq = $&part"
  let part = imag(z21)
  echo "z21_im_$freq = $&part"
end
alter @iinp[acmag] = 0
alter @iinn[acmag] = 0
alter @ioutn[acmag] = 1
alter @ioutp[acmag] = 1
alter @ioutp[acphase] = 180
foreach freq 1e3 100e6
  ac lin 1 $freq $freq
  let z22 = (v(outn) - v(outp)) / 2
  let z12 = (v(inp) - v(inn)) / 2
  let part = real(z22)
  echo "z22_re_$freq = $&part"
  let part = imag(z22)
  echo "z22_im_$freq = $&part"
  let part = real(z12)
  echo "z12_re_$freq = $&part"
  let part = imag(z12)
  echo "z12_im_$freq = $&part"
end
.endc
.end
