elver bufloop: the buffer's loop as it stands in the DAC, codes 0, 128 and 255
* AC at the buffer's + input (vref). With the feedback network and the ladder in place and
* nothing moved, vsum = T / (1 + T) x vref for the loop gain T of a differential amplifier,
* so T = v(vsum) / (v(vref) - v(vsum)) (the post script elver.post bufloop computes it, the
* crossover and the phase margin, and checks the log). Load 100 kOhm || {cload}.
* Prints (post): pm_deg (worst of the three codes), pm_c0_deg pm_c128_deg pm_c255_deg,
* fc_khz (crossover at the worst code), gain_db (lowest loop gain at 10 Hz).
.param cload = 50p
.include $ROOT/ip/elver_dac.spice
Vdd   vdd 0 {vdd}
Vref  vref 0 DC {vline} AC 1
Vline vline 0 {vline}
Vset  vset 0 {vset}
Vcode code 0 0
.include $ROOT/benches/code.inc
Xdac vdd 0 vref vline vset b7 b6 b5 b4 b3 b2 b1 b0 out elver_dac
Rload out 0 100k
Cload out 0 {cload}
.save v(vref) v(xdac.vsum)
.control
set num_threads=1
* code 0
ac dec 40 10 1g
wrdata bufloop_c0.dat v(vref) v(xdac.vsum)
* code 128
alter vcode dc = 128
ac dec 40 10 1g
wrdata bufloop_c128.dat v(vref) v(xdac.vsum)
* code 255
alter vcode dc = 255
ac dec 40 10 1g
wrdata bufloop_c255.dat v(vref) v(xdac.vsum)
.endc
.end
