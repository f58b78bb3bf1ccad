.subckt elver_drv b7 b6 b5 b4 b3 b2 b1 b0 s7 s6 s5 s4 s3 s2 s1 s0 sb7 sb6 sb5 sb4 sb3 sb2 sb1 sb0 vdd vss
* one make-before-break pair a bit
X7 b7 s7 sb7 vdd vss elver_drv_bit
X6 b6 s6 sb6 vdd vss elver_drv_bit
X5 b5 s5 sb5 vdd vss elver_drv_bit
X4 b4 s4 sb4 vdd vss elver_drv_bit
X3 b3 s3 sb3 vdd vss elver_drv_bit
X2 b2 s2 sb2 vdd vss elver_drv_bit
X1 b1 s1 sb1 vdd vss elver_drv_bit
X0 b0 s0 sb0 vdd vss elver_drv_bit
.ends elver_drv

.subckt elver_drv_bit b s sb vdd vss
* s = b or not sbd, sb = not b or not sd: the rising gate leads and the falling gate waits
* for it through two slow inverters, so a pair is never both off (driver bench)
* W=0.84 p against 0.42 n for about equal edges; series nfets of the NANDs at 0.84
* bn = NOT b
XIbp bn b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIbn bn b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* s = NAND(bn, sbd)
XAp1 s bn  vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XAp2 s sbd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XAn1 s bn  an  vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XAn2 an sbd vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* sb = NAND(b, sd)
XBp1 sb b  vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBp2 sb sd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBn1 sb b  bnn vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBn2 bnn sd vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* sd = s delayed
* L=0.5 gives about 0.15 ns a stage at tt, the overlap without a long chain
XDs1p s1 s  vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDs1n s1 s  vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDs2p sd s1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDs2n sd s1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sbd = sb delayed
XDb1p b1 sb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDb1n b1 sb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDb2p sbd b1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDb2n sbd b1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends elver_drv_bit
