elver settling: full-scale steps 0 -> 255 -> 0 and 127 -> 128 into 100 kOhm || 50 pF
* Starts from zero: vdd ramps from 0 in 10 us (uic), code 0 until 100 us; then
*   100 us  0 -> 255 (rise)   140 us  255 -> 0 (fall)   180 us  0 -> 127   220 us  127 -> 128 (mid)
* bit edges of 1 ns. The post script (elver.post settling) finds the b7 edges and prints
* rise_us fall_us mid_us (to +-0.5 LSB of the value at the end of each hold), the slewing
* part of each apart (*_slew_us: until within 10% of the step), and the lowest root and vg
* during each step (R1, R4).
.include $ROOT/ip/elver_dac.spice
Vdd   vdd 0 PWL(0 0 10u {vdd})
Vref  vref 0 {vline}
Vline vline 0 {vline}
Vset  vset 0 {vset}
Vq7 q7 0 PWL(0 0 100u 0 100.001u {vdd} 140u {vdd} 140.001u 0 220u 0 220.001u {vdd})
Vq6 q6 0 PWL(0 0 100u 0 100.001u {vdd} 140u {vdd} 140.001u 0 180u 0 180.001u {vdd} 220u {vdd} 220.001u 0)
Vq5 q5 0 PWL(0 0 100u 0 100.001u {vdd} 140u {vdd} 140.001u 0 180u 0 180.001u {vdd} 220u {vdd} 220.001u 0)
Vq4 q4 0 PWL(0 0 100u 0 100.001u {vdd} 140u {vdd} 140.001u 0 180u 0 180.001u {vdd} 220u {vdd} 220.001u 0)
Vq3 q3 0 PWL(0 0 100u 0 100.001u {vdd} 140u {vdd} 140.001u 0 180u 0 180.001u {vdd} 220u {vdd} 220.001u 0)
Vq2 q2 0 PWL(0 0 100u 0 100.001u {vdd} 140u {vdd} 140.001u 0 180u 0 180.001u {vdd} 220u {vdd} 220.001u 0)
Vq1 q1 0 PWL(0 0 100u 0 100.001u {vdd} 140u {vdd} 140.001u 0 180u 0 180.001u {vdd} 220u {vdd} 220.001u 0)
Vq0 q0 0 PWL(0 0 100u 0 100.001u {vdd} 140u {vdd} 140.001u 0 180u 0 180.001u {vdd} 220u {vdd} 220.001u 0)
.include $ROOT/benches/pins.inc
Xdac vdd 0 vref vline vset b7 b6 b5 b4 b3 b2 b1 b0 out elver_dac
Rload out 0 100k
Cload out 0 50p
.save v(out) v(xdac.root) v(xdac.vg) v(b7) v(b0)
.control
set num_threads=1
tran 10n 260u 0 20n uic
wrdata settling.dat v(out) v(xdac.root) v(xdac.vg) v(b7) v(b0)
.endc
.end
