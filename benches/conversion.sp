conversion test
vsup vdd 0 {vdd}
x1 vdd 0 a b 0 0 0 0 if_buffer
r1 a 0 1k
r2 b 0 1k
.control
op
print v(vdd)
echo "gain_ohm = 1"
.endc
.end
