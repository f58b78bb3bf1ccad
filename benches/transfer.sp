elver transfer: 256-code sweep into 100 kOhm || 50 pF (INL, DNL, output at codes 0 and 255)
* Each code is read settled from one quasi-static staircase, a transient (specification, "Code
* sweep"): vdd ramps from 0 in 10 us, whose operating point always converges, code 0 is read
* 0.1 s after the power-up, and every later code is held 10 ms, about 8 times the slowest time
* constant of the DAC (the buffer's offset-nulling loop, about 1.3 ms), so each read is the
* code's DC value. A fresh operating point at full vdd fell back on a transient one in some
* mismatch samples (ngspice's gmin stepping stalls; failures note on operating points), and
* with the start-up timer's nodesets (benches/settled.inc) it converged at tt to a wrong state,
* the output at 1.62 V and root at 0 V at code 0. A DC sweep gives the same values but needs
* gmin stepping at every code and runs about five times longer than the 0.1 s staircase of
* before. The post script (elver.post) refuses a log whose operating point was found by a
* transient.
* Prints (post): inl_lsb dnl_lsb vout_zero_v vout_full_v root_min_v vg_v line_offset_mv
* (vsum - vdump at code 128, R7 and the review's offset case) line_diff_max_mv, and the
* saturation margins |VDS| - |VDSAT| of the output devices at codes 0 and 255 (po_margin_c0_v ...),
* the pinch-off margin over the lines (pinchoff_margin_v) and the mirror's output device's
* VDS - VDSAT (mirror_margin_v, R15).
* Tolerances: reltol 1e-5 from the configuration (signoff/elver.toml), abstol and vntol at
* their defaults. Only the settled end of each code is read, so the truncation error of the
* steps between is let loose (trtol) and gear integration damps them; at tt the reads of a
* staircase of 0.1 s a code equalled a DC sweep's within 2e-6 LSB (codes 0 to 32). With device
* bypass (a device whose terminal voltages moved less than the tolerances is not evaluated
* again), the KLU solver and the 10 ms holds a sweep takes about 45 % of the CPU time of that
* staircase, and every figure stays within 0.003 LSB of it.
.option method=gear trtol=5000 bypass=1 klu
* voff moves the buffer's input (vref) from the dump line: 0 here; the lineoffset bench runs this
* same deck with voff = -1 mV and +1 mV (R12 and review case C1).
.param voff = 0
.include $ROOT/ip/elver_dac.spice
Vdd   vdd 0 PWL(0 0 10u {vdd})
Vref  vref 0 {vline + voff}
Vline vline 0 {vline}
Vset  vset 0 {vset}
* code 0 is held for tpower after the power-up, then the code steps up by one every T = 10 ms
* (edges of 1 ns at tpower + (code - 0.5) T, each passed by the kit inverters of
* benches/pins.inc); bit k is a square wave of period 2^(k+1) T. Each code is read at
* t = tpower + code T, T / 2 after its edge. At ff_1v9_m40 edges of 100 ns took six times
* longer (some 21 Newton iterations a step while the inverters switched slowly), and edges of
* 10 ns three times longer.
.param tpower = 0.1
.param tcode = 0.01
Vq7 q7 0 PULSE(0 {vdd} {tpower + (128 - 0.5) * tcode} 1n 1n {128 * tcode - 1n} {256 * tcode})
Vq6 q6 0 PULSE(0 {vdd} {tpower + (64 - 0.5) * tcode} 1n 1n {64 * tcode - 1n} {128 * tcode})
Vq5 q5 0 PULSE(0 {vdd} {tpower + (32 - 0.5) * tcode} 1n 1n {32 * tcode - 1n} {64 * tcode})
Vq4 q4 0 PULSE(0 {vdd} {tpower + (16 - 0.5) * tcode} 1n 1n {16 * tcode - 1n} {32 * tcode})
Vq3 q3 0 PULSE(0 {vdd} {tpower + (8 - 0.5) * tcode} 1n 1n {8 * tcode - 1n} {16 * tcode})
Vq2 q2 0 PULSE(0 {vdd} {tpower + (4 - 0.5) * tcode} 1n 1n {4 * tcode - 1n} {8 * tcode})
Vq1 q1 0 PULSE(0 {vdd} {tpower + (2 - 0.5) * tcode} 1n 1n {2 * tcode - 1n} {4 * tcode})
Vq0 q0 0 PULSE(0 {vdd} {tpower + (1 - 0.5) * tcode} 1n 1n {1 * tcode - 1n} {2 * tcode})
.include $ROOT/benches/pins.inc
Xdac vdd 0 vref vline vset b7 b6 b5 b4 b3 b2 b1 b0 out elver_dac
Rload out 0 100k
Cload out 0 50p
* pinch-off margin over the lines (R14): a ladder unit's replica with its gate at vg, source
* at vline and drain high is saturated, so its VDSAT is the pinch-off VP less vline
Evgr vgr 0 xdac.vg 0 1
Vrd rd 0 1.0
XMR rd vgr vline 0 sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
* the buffer's output devices (R5): VDS and VDSAT of XPO and XNO, for their saturation margins
.save v(out) v(xdac.root) v(xdac.vsum) v(vline) v(xdac.vg)
.save @m.xdac.xbuf.xpo.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdac.xbuf.xpo.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdac.xbuf.xno.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdac.xbuf.xno.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xmr.msky130_fd_pr__nfet_01v8[vdsat] @m.xdac.xvi.xn2.msky130_fd_pr__nfet_01v8[vds] @m.xdac.xvi.xn2.msky130_fd_pr__nfet_01v8[vdsat]
.control
set num_threads=1
* power-up and code 0, then the code staircase; linearize reads every node at
* t = tpower, tpower + T, ... tpower + 255 T
tran 0.01 2.65 0.1 0.005
linearize v(out) v(xdac.root) v(xdac.vsum) v(vline) v(xdac.vg) @m.xdac.xbuf.xpo.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdac.xbuf.xpo.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdac.xbuf.xno.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdac.xbuf.xno.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xmr.msky130_fd_pr__nfet_01v8[vdsat] @m.xdac.xvi.xn2.msky130_fd_pr__nfet_01v8[vds] @m.xdac.xvi.xn2.msky130_fd_pr__nfet_01v8[vdsat]
let codes = (time - 0.1) / 0.01
setscale codes
wrdata transfer.dat v(out) v(xdac.root) v(xdac.vsum) v(vline) v(xdac.vg) @m.xdac.xbuf.xpo.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdac.xbuf.xpo.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdac.xbuf.xno.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdac.xbuf.xno.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xmr.msky130_fd_pr__nfet_01v8[vdsat] @m.xdac.xvi.xn2.msky130_fd_pr__nfet_01v8[vds] @m.xdac.xvi.xn2.msky130_fd_pr__nfet_01v8[vdsat]
.endc
.end
