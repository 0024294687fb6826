* test pins set once from ten_at, for every deck without the sequencer
vten ten 0 pwl(0 0 {ten_at} 0 {ten_at+200p} {vdd*ten})
va0 a0x 0 pwl(0 0 {ten_at} 0 {ten_at+200p} {vdd*code0})
va1 a1x 0 pwl(0 0 {ten_at} 0 {ten_at+200p} {vdd*code1})
