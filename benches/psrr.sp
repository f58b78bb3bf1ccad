elver psrr: supply rejection at 100 kHz, code 128, load 100 kOhm || 50 pF
.include $ROOT/ip/elver_dac.spice
Vdd   vdd 0 DC {vdd} AC 1
Vref  vref 0 {vline}
Vline vline 0 {vline}
Vset  vset 0 {vset}
Vcode code 0 128
.include $ROOT/benches/code.inc
.include $ROOT/benches/settled.inc
Xdac vdd 0 vref vline vset b7 b6 b5 b4 b3 b2 b1 b0 out elver_dac
Rload out 0 100k
Cload out 0 50p
.save v(out)
.control
set num_threads=1
ac dec 20 1k 1meg
wrdata psrr.dat v(out)
.endc
.end
