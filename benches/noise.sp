elver noise: output noise integrated from 10 Hz to 1 MHz, codes 0, 128 and 255
* The default sparse solver, because KLU breaks .noise.
.include $ROOT/ip/elver_dac.spice
Vdd   vdd 0 {vdd}
Vref  vref 0 DC {vline} AC 1
Vline vline 0 {vline}
Vset  vset 0 {vset}
Vcode code 0 0
.include $ROOT/benches/code.inc
.include $ROOT/benches/settled.inc
Xdac vdd 0 vref vline vset b7 b6 b5 b4 b3 b2 b1 b0 out elver_dac
Rload out 0 100k
Cload out 0 50p
.control
set num_threads=1
* each noise analysis leaves its integrated plot current
noise v(out) vref dec 20 10 1meg
let vn_c0_uvrms = 1e6 * onoise_total
print vn_c0_uvrms
alter vcode dc = 128
noise v(out) vref dec 20 10 1meg
let vn_c128_uvrms = 1e6 * onoise_total
print vn_c128_uvrms
alter vcode dc = 255
noise v(out) vref dec 20 10 1meg
let vn_c255_uvrms = 1e6 * onoise_total
print vn_c255_uvrms
.endc
.end
