elver startup: power-up from zero on vdd ramps of 10 us and 1 ms, codes 0, 128 and 255 (R8)
* Each run starts from the operating point at vdd = 0 rather than from uic, which took
* thousands of steps while vdd was under 40 mV, and goes on 3 ms past the ramp for the nulling loop.
.param tr = 10u
.include $ROOT/ip/elver_dac.spice
Vdd   vdd 0 PWL(0 0 {tr} {vdd})
Vref  vref 0 {vline}
Vline vline 0 {vline}
Vset  vset 0 {vset}
Vcode code 0 0
.include $ROOT/benches/code.inc
Xdac vdd 0 vref vline vset b7 b6 b5 b4 b3 b2 b1 b0 out elver_dac
Rload out 0 100k
Cload out 0 50p
* device bypass and KLU: without bypass the kit devices' evaluation noise held the time step
* near 5 ns through the low-vdd part of a slow ramp (ten times the CPU, the same waveform)
.option bypass=1 klu
.save v(out) i(vdd)
.control
set num_threads=1
tran 100n 3.01m 0 10u
wrdata startup_10u_c0.dat v(out) i(vdd)
alter vcode dc = 128
tran 100n 3.01m 0 10u
wrdata startup_10u_c128.dat v(out) i(vdd)
alter vcode dc = 255
tran 100n 3.01m 0 10u
wrdata startup_10u_c255.dat v(out) i(vdd)
alterparam tr = 1m
reset
alter vcode dc = 0
tran 1u 4m 0 10u
wrdata startup_1m_c0.dat v(out) i(vdd)
alter vcode dc = 128
tran 1u 4m 0 10u
wrdata startup_1m_c128.dat v(out) i(vdd)
alter vcode dc = 255
tran 1u 4m 0 10u
wrdata startup_1m_c255.dat v(out) i(vdd)
.endc
.end
