elver settling: full-scale steps 0 -> 255 -> 0, 127 -> 128 and 255 -> 85 into 100 kOhm || 50 pF
* Both transient runs power up from vdd = 0, because a fresh operating point at full vdd fell
* back on a transient op at ss_1v7_m40; the steps of run 1 come while the nulling integrator
* is still held.
.param hold = 1
.param ts = 10u
.csparam vddc = {vdd}
.include $ROOT/ip/elver_dac.spice
Vdd   vdd 0 PWL(0 {hold * vdd} 10u {vdd})
Vref  vref 0 {vline}
Vline vline 0 {vline}
Vset  vset 0 {vset}
Vq7 q7 0 DC 0 PWL(0 0 {ts} 0 {ts + 1n} {vdd} {ts + 40u} {vdd} {ts + 40u + 1n} 0 {ts + 120u} 0 {ts + 120u + 1n} {vdd} {ts + 200u} {vdd} {ts + 200u + 1n} 0)
Vq6 q6 0 DC 0 PWL(0 0 {ts} 0 {ts + 1n} {vdd} {ts + 40u} {vdd} {ts + 40u + 1n} 0 {ts + 80u} 0 {ts + 80u + 1n} {vdd} {ts + 120u} {vdd} {ts + 120u + 1n} 0 {ts + 160u} 0 {ts + 160u + 1n} {vdd})
Vq5 q5 0 DC 0 PWL(0 0 {ts} 0 {ts + 1n} {vdd} {ts + 40u} {vdd} {ts + 40u + 1n} 0 {ts + 80u} 0 {ts + 80u + 1n} {vdd} {ts + 120u} {vdd} {ts + 120u + 1n} 0 {ts + 160u} 0 {ts + 160u + 1n} {vdd} {ts + 200u} {vdd} {ts + 200u + 1n} 0)
Vq4 q4 0 DC 0 PWL(0 0 {ts} 0 {ts + 1n} {vdd} {ts + 40u} {vdd} {ts + 40u + 1n} 0 {ts + 80u} 0 {ts + 80u + 1n} {vdd} {ts + 120u} {vdd} {ts + 120u + 1n} 0 {ts + 160u} 0 {ts + 160u + 1n} {vdd})
Vq3 q3 0 DC 0 PWL(0 0 {ts} 0 {ts + 1n} {vdd} {ts + 40u} {vdd} {ts + 40u + 1n} 0 {ts + 80u} 0 {ts + 80u + 1n} {vdd} {ts + 120u} {vdd} {ts + 120u + 1n} 0 {ts + 160u} 0 {ts + 160u + 1n} {vdd} {ts + 200u} {vdd} {ts + 200u + 1n} 0)
Vq2 q2 0 DC 0 PWL(0 0 {ts} 0 {ts + 1n} {vdd} {ts + 40u} {vdd} {ts + 40u + 1n} 0 {ts + 80u} 0 {ts + 80u + 1n} {vdd} {ts + 120u} {vdd} {ts + 120u + 1n} 0 {ts + 160u} 0 {ts + 160u + 1n} {vdd})
Vq1 q1 0 DC 0 PWL(0 0 {ts} 0 {ts + 1n} {vdd} {ts + 40u} {vdd} {ts + 40u + 1n} 0 {ts + 80u} 0 {ts + 80u + 1n} {vdd} {ts + 120u} {vdd} {ts + 120u + 1n} 0 {ts + 160u} 0 {ts + 160u + 1n} {vdd} {ts + 200u} {vdd} {ts + 200u + 1n} 0)
Vq0 q0 0 DC 0 PWL(0 0 {ts} 0 {ts + 1n} {vdd} {ts + 40u} {vdd} {ts + 40u + 1n} 0 {ts + 80u} 0 {ts + 80u + 1n} {vdd} {ts + 120u} {vdd} {ts + 120u + 1n} 0 {ts + 160u} 0 {ts + 160u + 1n} {vdd})
.include $ROOT/benches/pins.inc
Xdac vdd 0 vref vline vset b7 b6 b5 b4 b3 b2 b1 b0 out elver_dac
Rload out 0 100k
Cload out 0 50p
* a pulse on a node of its own: its edges are breakpoints, so that run 2 takes steps of at
* most 20 ns from 1 us before its step, as run 1 does
.param tk = 1
Vtick tick 0 PULSE(0 1 {tk} 10n 10n 0 40n)
Rtick tick 0 1k
.save v(out) v(xdac.root) v(xdac.vg) v(b7) v(b0) v(xdac.vsum)
.control
set num_threads=1

* RUN 3 FIRST: FINAL VALUE AT CODE 255, vdd held
alter vq7 dc = vddc
alter vq6 dc = vddc
alter vq5 dc = vddc
alter vq4 dc = vddc
alter vq3 dc = vddc
alter vq2 dc = vddc
alter vq1 dc = vddc
alter vq0 dc = vddc
op
wrdata settling_final.dat v(out)
alter vq7 dc = 0
alter vq6 dc = 0
alter vq5 dc = 0
alter vq4 dc = 0
alter vq3 dc = 0
alter vq2 dc = 0
alter vq1 dc = 0
alter vq0 dc = 0

* RUN 1: FROM ZERO
alterparam hold = 0
alterparam ts = 100u
reset
tran 10n 340u 0 20n
wrdata settling.dat v(out) v(xdac.root) v(xdac.vg) v(b7) v(b0) v(xdac.vsum)

* RUN 2: FULL-SCALE STEP AFTER A LONG HOLD AT CODE 0
alterparam ts = 5m
alterparam tk = 4.999m
reset
tran 1u 5.04m 0 1u
wrdata settling_hold.dat v(out) v(b7)
.endc
.end
