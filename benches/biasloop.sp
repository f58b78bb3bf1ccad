elver biasloop: loop gains of the bias blocks' feedback loops, code 128
* Tian's double injection through the probes in elver_vi and elver_bias; the operating point
* is not moved. bp, the beta multiplier, is the one positive loop.
.include $ROOT/ip/elver_dac.spice
Vdd   vdd 0 {vdd}
Vref  vref 0 {vline}
Vline vline 0 {vline}
Vset  vset 0 {vset}
Vcode code 0 128
.include $ROOT/benches/code.inc
.include $ROOT/benches/settled.inc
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
alter @i.xdac.xvi.ilp_vg[acmag] = 0
* drain loop of elver_vi: amplifier output vbo (x) to M3's gate vbc (y)
alter @v.xdac.xvi.vlp_dr[acmag] = 1
ac dec 40 1 1g
wrdata biasloop_dr_v.dat v(xdac.xvi.vbc)
alter @v.xdac.xvi.vlp_dr[acmag] = 0
alter @i.xdac.xvi.ilp_dr[acmag] = 1
ac dec 40 1 1g
wrdata biasloop_dr_i.dat i(v.xdac.xvi.vlp_dr)
alter @i.xdac.xvi.ilp_dr[acmag] = 0
* root-target loop of elver_vi: XNCT's drain ctb (x) to the follower's gate ctg (y)
alter @v.xdac.xvi.vlp_ct[acmag] = 1
ac dec 40 1 1g
wrdata biasloop_ct_v.dat v(xdac.xvi.ctg)
alter @v.xdac.xvi.vlp_ct[acmag] = 0
alter @i.xdac.xvi.ilp_ct[acmag] = 1
ac dec 40 1 1g
wrdata biasloop_ct_i.dat i(v.xdac.xvi.vlp_ct)
alter @i.xdac.xvi.ilp_ct[acmag] = 0
* VGS/R loop of elver_bias: XN3's drain b (x) to XN4's gate bg (y)
alter @v.xdac.xbias.vlp_bc[acmag] = 1
ac dec 40 1 1g
wrdata biasloop_bc_v.dat v(xdac.xbias.bg)
alter @v.xdac.xbias.vlp_bc[acmag] = 0
alter @i.xdac.xbias.ilp_bc[acmag] = 1
ac dec 40 1 1g
wrdata biasloop_bc_i.dat i(v.xdac.xbias.vlp_bc)
alter @i.xdac.xbias.ilp_bc[acmag] = 0
* beta multiplier of elver_bias: the diode n1 (x) to XN2's gate n1g (y)
alter @v.xdac.xbias.vlp_bp[acmag] = 1
ac dec 40 1 1g
wrdata biasloop_bp_v.dat v(xdac.xbias.n1g)
alter @v.xdac.xbias.vlp_bp[acmag] = 0
alter @i.xdac.xbias.ilp_bp[acmag] = 1
ac dec 40 1 1g
wrdata biasloop_bp_i.dat i(v.xdac.xbias.vlp_bp)
alter @i.xdac.xbias.ilp_bp[acmag] = 0
* mirror's operating point
op
let root_v = v(xdac.root)
let x1_v = v(xdac.xvi.x1)
let vct_v = v(xdac.xvi.vct)
let root_x1_mv = 1e3 * (v(xdac.root) - v(xdac.xvi.x1))
let m2_margin_v = @m.xdac.xvi.xn2.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xvi.xn2.msky130_fd_pr__nfet_01v8[vdsat]
let vg_v = v(xdac.vg)
let vg_room_mv = 1e3 * (v(vdd) - v(xdac.vg))
let mirror_ratio_err_pct = 100 * (@m.xdac.xvi.xn2.msky130_fd_pr__nfet_01v8[id] / @m.xdac.xvi.xn1.msky130_fd_pr__nfet_01v8[id] - 1)
print root_v x1_v vct_v root_x1_mv m2_margin_v vg_v vg_room_mv mirror_ratio_err_pct
.endc
.end
