elver bufloop: the buffer's loop as it stands in the DAC, codes 0, 85, 128 and 255
* Tian's double injection at the buffer's inn pin, from 10 mHz: below the nulling loop's
* integrator T is real.
.param cload = 50p
.include $ROOT/ip/elver_dac.spice


Vdd   vdd 0 {vdd}
Vref  vref 0 {vline}
Vline vline 0 {vline}
Vset  vset 0 {vset}
Vcode code 0 0
.include $ROOT/benches/code.inc
.include $ROOT/benches/settled.inc
Xdac vdd 0 vref vline vset b7 b6 b5 b4 b3 b2 b1 b0 out elver_dac
Rload out 0 100k
Cload out 0 {cload}
.save v(xdac.inn) i(v.xdac.vlp_buf)
.control
set num_threads=1
* code 0
alter vcode dc = 0
alter @v.xdac.vlp_buf[acmag] = 1
ac dec 20 10m 1g
wrdata bufloop_c0_v.dat v(xdac.inn)
alter @v.xdac.vlp_buf[acmag] = 0
alter @i.xdac.ilp_buf[acmag] = 1
ac dec 20 10m 1g
wrdata bufloop_c0_i.dat i(v.xdac.vlp_buf)
alter @i.xdac.ilp_buf[acmag] = 0
* code 85, where the ladder's conductance on vsum is highest
alter vcode dc = 85
alter @v.xdac.vlp_buf[acmag] = 1
ac dec 20 10m 1g
wrdata bufloop_c85_v.dat v(xdac.inn)
alter @v.xdac.vlp_buf[acmag] = 0
alter @i.xdac.ilp_buf[acmag] = 1
ac dec 20 10m 1g
wrdata bufloop_c85_i.dat i(v.xdac.vlp_buf)
alter @i.xdac.ilp_buf[acmag] = 0
* code 128
alter vcode dc = 128
alter @v.xdac.vlp_buf[acmag] = 1
ac dec 20 10m 1g
wrdata bufloop_c128_v.dat v(xdac.inn)
alter @v.xdac.vlp_buf[acmag] = 0
alter @i.xdac.ilp_buf[acmag] = 1
ac dec 20 10m 1g
wrdata bufloop_c128_i.dat i(v.xdac.vlp_buf)
alter @i.xdac.ilp_buf[acmag] = 0
* code 255, where the ladder puts most capacitance on vsum
alter vcode dc = 255
alter @v.xdac.vlp_buf[acmag] = 1
ac dec 20 10m 1g
wrdata bufloop_c255_v.dat v(xdac.inn)
alter @v.xdac.vlp_buf[acmag] = 0
alter @i.xdac.ilp_buf[acmag] = 1
ac dec 20 10m 1g
wrdata bufloop_c255_i.dat i(v.xdac.vlp_buf)
.endc
.end
