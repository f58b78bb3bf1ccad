elver biasloop: phase margin of the bias blocks' feedback loops (V-to-I loop, vg loop), code 128
* Tian's double injection through the probes in elver_vi (a 0 V source from x to y and a
* 0 A source into y, at a point all of the loop's signal passes): run 1 puts 1 V AC in the
* voltage source and reads V(y); run 2 puts 1 A AC in the current source and reads the
* current through the voltage source. The operating point is not moved. The post script
* (elver.post biasloop) gives T = (Tv Ti - 1)/(Tv + Ti + 2), the crossover and the margin,
* and prints pm_deg (worst loop), pm_vi_deg, pm_vg_deg. Loops of elver_bias (its self-biased
* core) are not broken here.
.include $ROOT/ip/elver_dac.spice
Vdd   vdd 0 {vdd}
Vref  vref 0 {vline}
Vline vline 0 {vline}
Vset  vset 0 {vset}
Vcode code 0 128
.include $ROOT/benches/code.inc
Xdac vdd 0 vref vline vset b7 b6 b5 b4 b3 b2 b1 b0 out elver_dac
Rload out 0 100k
Cload out 0 50p
.control
set num_threads=1
* V-to-I loop: OTA output (x) to the pass device's gate (y)
alter @v.xdac.xvi.vlp_vi[acmag] = 1
ac dec 40 1 1g
wrdata biasloop_vi_v.dat v(xdac.xvi.pg)
alter @v.xdac.xvi.vlp_vi[acmag] = 0
alter @i.xdac.xvi.ilp_vi[acmag] = 1
ac dec 40 1 1g
wrdata biasloop_vi_i.dat i(v.xdac.xvi.vlp_vi)
alter @i.xdac.xvi.ilp_vi[acmag] = 0
* vg loop: the vg driver's output (x) to the ladder's gate line vg (y)
alter @v.xdac.xvi.vlp_vg[acmag] = 1
ac dec 40 1 1g
wrdata biasloop_vg_v.dat v(xdac.vg)
alter @v.xdac.xvi.vlp_vg[acmag] = 0
alter @i.xdac.xvi.ilp_vg[acmag] = 1
ac dec 40 1 1g
wrdata biasloop_vg_i.dat i(v.xdac.xvi.vlp_vg)
.endc
.end
