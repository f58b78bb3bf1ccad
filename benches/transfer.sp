elver transfer: 256-code sweep into 100 kOhm || 50 pF (INL, DNL, output at codes 0 and 255)
* A quasi-static staircase from vdd = 0 rather than a DC sweep, because an operating point at
* full vdd fell back on a transient op or found a wrong state, and a DC sweep needs gmin stepping.
.option method=gear trtol=5000 bypass=1 klu
* buffer input off the dump line (lineoffset bench)
.param voff = 0
.include $ROOT/ip/elver_dac.spice
Vdd   vdd 0 PWL(0 0 10u {vdd})
Vref  vref 0 {vline + voff}
Vline vline 0 {vline}
Vset  vset 0 {vset}
* code staircase after code 0's hold, read T / 2 after each edge
* edges of 1 ns: slower edges took three to six times longer at ff_1v9_m40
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
* reads at tpower + code T
tran 0.01 2.65 0.1 0.005
linearize v(out) v(xdac.root) v(xdac.vsum) v(vline) v(xdac.vg) @m.xdac.xbuf.xpo.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdac.xbuf.xpo.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdac.xbuf.xno.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdac.xbuf.xno.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xmr.msky130_fd_pr__nfet_01v8[vdsat] @m.xdac.xvi.xn2.msky130_fd_pr__nfet_01v8[vds] @m.xdac.xvi.xn2.msky130_fd_pr__nfet_01v8[vdsat]
let codes = (time - 0.1) / 0.01
setscale codes
wrdata transfer.dat v(out) v(xdac.root) v(xdac.vsum) v(vline) v(xdac.vg) @m.xdac.xbuf.xpo.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdac.xbuf.xpo.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdac.xbuf.xno.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdac.xbuf.xno.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xmr.msky130_fd_pr__nfet_01v8[vdsat] @m.xdac.xvi.xn2.msky130_fd_pr__nfet_01v8[vds] @m.xdac.xvi.xn2.msky130_fd_pr__nfet_01v8[vdsat]
.endc
.end
