.subckt elver_bias vdd vss ib ib_vi

*** PTAT loop: IP = n UT ln(K) / R1, K = 4
* PMOS mirror, lvt: VSG about 0.52 V (table tt L=8 gm/ID 7: ID/W 0.23 uA/um, here 0.25 at 1 uA),
* so that VSG plus the NMOS side fits 1.7 V at ss -40 C with XN2 + R1 (about 0.7 V) under it
XP1 n1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* NMOS pair in weak inversion (table tt L=8 gm/ID 20: ID/W 0.054 uA/um -> W 18 at 1 uA);
* XN2 is 4 x XN1, so dVGS = n UT ln 4, about 50 mV at 27 C
XN1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 W=18 L=8 ad=5.22 as=5.22 pd=36.58 ps=36.58
* loop-gain probe (0 V, 0 A; benches/biasloop.sp injects through them): the beta multiplier's
* positive loop, the diode n1 to XN2's gate n1g
Vlp_bp n1 n1g DC 0
Ilp_bp 0 n1g DC 0
XN2 pg n1g ns vss sky130_fd_pr__nfet_01v8 W=72 L=8 ad=20.88 as=20.88 pd=144.58 ps=144.58
* R1 about 56 kOhm (171 squares; 54.3k at -40 C, 59.3k at 125 C, tt): IP 0.94 uA at tt_1v8_27
XR1 ns vss vss sky130_fd_pr__res_high_po W=1 L=171

*** CTAT loop: IC = VGS(XN3) / R2
* XN3 senses a = VGS(XN3) at IC (table tt L=4, about gm/ID 18 at 0.125 uA/um: VGS about 0.57 V);
* XN4 (lvt, to keep b = a + VGS4 about 1.14 V, leaving XP4 0.4 V at ss_1v7_m40) closes the loop:
* a up -> XN3 sinks more -> b down -> XN4 passes less -> a down.
XP3 pc pc vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP4 b  pc vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN3 b  a  vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* loop-gain probe (0 V, 0 A; benches/biasloop.sp): the VGS/R loop, XN3's drain b to XN4's gate bg
Vlp_bc b bg DC 0
Ilp_bc 0 bg DC 0
XN4 pc bg a   vss sky130_fd_pr__nfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* compensation at b: the loop's crossover from 12 to 17 MHz (48 to 53 deg) down to a few MHz
XCB b vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
* R2 about 0.60 MOhm (narrowest res_high_po; 0.58 at -40 C, 0.63 at 125 C, tt): IC 0.97 uA at tt_1v8_27
XR2 a vss vss sky130_fd_pr__res_high_po W=0.35 L=600

*** sum IP + IC into one NMOS diode, mirrored to the two sinks
* copies of both loops' PMOS (same size as XP1, XP4)
XP5 nsum pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP6 nsum pc vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* diode at 2 uA (table tt L=8 gm/ID 20: ID/W 0.054 uA/um -> W 36); its VGS (about 0.56 V) keeps
* the sinks saturated down to about 0.15 V, far under the loads' vdd - 0.6 V
XNS nsum nsum vss vss sky130_fd_pr__nfet_01v8 W=36 L=8 ad=10.44 as=10.44 pd=72.58 ps=72.58
* sinks: ib 1:1 (2 uA), ib_vi 1:2 (1 uA); L=8 keeps the VDS error (0.56 V against about 1.2 V)
* near 1 % (gm/gds about 320 at L=8)
XNO1 ib    nsum vss vss sky130_fd_pr__nfet_01v8 W=36 L=8 ad=10.44 as=10.44 pd=72.58 ps=72.58
XNO2 ib_vi nsum vss vss sky130_fd_pr__nfet_01v8 W=18 L=8 ad=5.22 as=5.22 pd=36.58 ps=36.58

*** start-up (removed by the fault bench)
* weak pull-up of su: four pfet_01v8 W=0.5 L=20 in series (0.45 to 0.55 uA each alone at 1.7 V, -40 C;
* the stack 0.11 uA at ss_1v7_m40 to 0.22 uA at ff_1v9_m40: the only current once started)
XMSU2 su  vss su1 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSU4 su1 vss su2 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSU5 su2 vss su3 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSU6 su3 vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* su is pulled low only when both loops run: n1 (PTAT diode) and b (CTAT, high once XP4
* conducts); together they sink over 1 uA against the 0.2 uA pull-up: su sits under 10 mV
XMSU3 su  n1 sux vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSU8 sux b  vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* while su is high, pull both PMOS gate lines down (small: they let go once su falls)
XMSU1 pg su vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSU7 pc su vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends elver_bias
