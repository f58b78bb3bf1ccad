elver startup: power-up from zero on vdd ramps of 10 us and 1 ms, codes 0, 128 and 255 (R8)
* Every run starts from the operating point at vdd = 0 (every device off, the supplied
* references present) and vdd ramps from 0 over tr. Each run goes on for 3 ms after the
* ramp's end, long enough for the buffer's slow offset-nulling loop (time constant about
* 1.3 ms, released about 1.2 ms after the bias starts) to reach its code's value. Started with
* uic instead, the first 25 us (vdd under 40 mV) took thousands of steps at ss_1v7_125 for the
* same waveform. tmax 10 us; the steps are finer wherever the output moves.
* The post script (elver.post startup) prints
* t_valid_us: the worst time from the ramp's end until the output stays within 0.5 LSB of
* its value at the end of the run (a run that ends outside its code's output window, 0.48 to
* 0.52 V, 0.975 to 1.025 V, 1.466 to 1.526 V, never started: its time is the whole 3 ms),
* and that run's figures apart (t_<ramp>_c<code>_us), and
* the vdd current at the end of each run (idd_<ramp>_c<code>_ua): a bias left in its
* zero-current state shows there. Load 100 kOhm || 50 pF.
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
