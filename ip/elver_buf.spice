.subckt elver_buf vdd vss inp inn out ib

*** BIAS
* the 2 uA from elver_bias, table tt L=4 gm/ID 8 (0.33 uA/um)
XPB  ib   ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
* sink diode, 2 uA at the sinks' density
XPB1 nb   ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNB  nb   nb vss vss sky130_fd_pr__nfet_01v8 W=4.33 L=16 ad=1.26 as=1.26 pd=9.24 ps=9.24
* cascode gate, 1 uA into W/L 1/13
* The fold nodes sit near 0.28 V, above the sinks' Vdsat and under gn less XN6's Vdsat.
XPBC vbc  ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNBC vbc vbc vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=8 ad=0.17 as=0.17 pd=1.78 ps=1.78

*** FAST INPUT PAIR
* tail 12 uA (6 x XPB) for the gain-bandwidth that code 255 needs
XPT  tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=36 L=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
* lvt for the 0.5 V common mode, table tt L=4 gm/ID 16 (0.023 uA/um)
* Kept at 640 um2 (1.5 pF at vsum); its offset is left to the nulling loop below.
XP1  f1 inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=160 L=4 ad=46.4 as=46.4 pd=320.58 ps=320.58
XP2  f2 inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=160 L=4 ad=46.4 as=46.4 pd=320.58 ps=320.58

*** FOLDED SUMMING STAGE
* sinks 8.3 uA, table tt L=16 gm/ID 8 (0.46 uA/um)
XN3  f1 nb vss vss sky130_fd_pr__nfet_01v8 W=18 L=16 ad=5.22 as=5.22 pd=36.58 ps=36.58
XN4  f2 nb vss vss sky130_fd_pr__nfet_01v8 W=18 L=16 ad=5.22 as=5.22 pd=36.58 ps=36.58
* cascodes in weak inversion
XN5  m  vbc f1 vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN6  gn vbc f2 vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* top mirror, table tt L=6 gm/ID 14
* Its VSD is VSG(XPO), about 0.3 V at ff_1v9_125, so Vdsat stays near 0.1 V.
XP7  m  m  vdd vdd sky130_fd_pr__pfet_01v8_lvt W=70 L=6 ad=20.3 as=20.3 pd=140.58 ps=140.58
XP8  gp m  vdd vdd sky130_fd_pr__pfet_01v8_lvt W=70 L=6 ad=20.3 as=20.3 pd=140.58 ps=140.58

*** FOLD CLAMPS AND SLEW MIRRORS
* An overdriven pair puts up to 4 uA more than its sink into one fold node. A diode holds that
* node near 0.75 V rather than at the tail, so its cascode conducts again some 20 ns after the
* pair turns.
XCL1 f1 f1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL2 f2 f2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* each diode's current 4 times into gn (out rising) or m (out falling)
* A mirror follows the pair's excess without delay, where a boost switched by the fold node
* slewed the fall in bursts. Both sides are mirrored so that their rest currents cancel, and
* regular VT keeps them at 0.06 uA at ff_1v9_125 (lvt drew 0.4 uA and cost 3.7 deg of pm_buffer).
XSB1 gn f1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSB2 m  f2 vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

*** FLOATING CLASS-AB CONTROL
* floating pair between gp and gn
* XPF and XPD2 sit in wells tied to their sources. Their VSG then carries no body effect,
* and the replica stack leaves XNBP saturated at ss_1v7_m40.
XPF  gn vbpab gp gp sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNF  gp vbnab gn vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS replica, XPO / 30 over XPF, 1 uA
XPD1 pd1 pd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPD2 vbpab vbpab pd1 pd1 sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNBP vbpab nb vss vss sky130_fd_pr__nfet_01v8 W=2.17 L=16 ad=0.63 as=0.63 pd=4.92 ps=4.92
* NMOS replica, XNF over XNO / 32, 1 uA
XPBN vbnab ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XND2 vbnab vbnab nd1 vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND1 nd1 nd1 vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

*** OUTPUT
* about 35 to 40 uA at rest (replica ratios 30 and 32) for the pole with 200 pF
* XPO sources 25 uA at 1.526 V from 1.7 V at ss -40 C (table tt L=1 gm/ID 15: 0.13 uA/um)
XPO  out gp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=240 L=1 ad=69.6 as=69.6 pd=480.58 ps=480.58
* lvt, so that gn leaves room for XN6 and XN4
XNO  out gn vss vss sky130_fd_pr__nfet_01v8_lvt W=32 L=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

*** MILLER COMPENSATION
* 5.1 pF and 33k from each gate to out, set by bufloop at code 0 and 200 pF (ff_1v9_125)
* A larger zero resistor lifts the loop gain above 0 dB again near 10 MHz with 10 pF at
* ss_1v7_m40 (gm1 x Rz).
XCCP gp cp sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XRZP cp out vss sky130_fd_pr__res_high_po W=1 L=100
XCCN gn cn sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XRZN cn out vss sky130_fd_pr__res_high_po W=1 L=100

*** OFFSET-NULLING LOOP
* A large, slow pair compares inn with inp and steers a small current into the fold nodes.
* isolating resistors, 1 MOhm each
* Above a few kHz vsum sees 1 MOhm here, not the pair's gate capacitance.
XRIN inn sn vss sky130_fd_pr__res_high_po W=0.35 L=1000
XRIP inp sp vss sky130_fd_pr__res_high_po W=0.35 L=1000
* tail 28 nA (XPB / 70), slow with a 20 pF integrator
XAT  atail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pair 8000 um2 a side in four devices, 0.07 mV sigma a side (5.86 mV um)
* pfet_01v8, not lvt: its VSG keeps the pair out of triode above the load at 125 C.
XA1a nul sn atail vdd sky130_fd_pr__pfet_01v8 W=100 L=20 ad=29 as=29 pd=200.58 ps=200.58
XA1b nul sn atail vdd sky130_fd_pr__pfet_01v8 W=100 L=20 ad=29 as=29 pd=200.58 ps=200.58
XA1c nul sn atail vdd sky130_fd_pr__pfet_01v8 W=100 L=20 ad=29 as=29 pd=200.58 ps=200.58
XA1d nul sn atail vdd sky130_fd_pr__pfet_01v8 W=100 L=20 ad=29 as=29 pd=200.58 ps=200.58
XA2a nd  sp atail vdd sky130_fd_pr__pfet_01v8 W=100 L=20 ad=29 as=29 pd=200.58 ps=200.58
XA2b nd  sp atail vdd sky130_fd_pr__pfet_01v8 W=100 L=20 ad=29 as=29 pd=200.58 ps=200.58
XA2c nd  sp atail vdd sky130_fd_pr__pfet_01v8 W=100 L=20 ad=29 as=29 pd=200.58 ps=200.58
XA2d nd  sp atail vdd sky130_fd_pr__pfet_01v8 W=100 L=20 ad=29 as=29 pd=200.58 ps=200.58
* mirror load, 16 devices in series a side (W/L 1/320, 320 um2)
* gm/ID 9 against the pair's 21, so its mismatch enters at 0.4 of its sigma.
XAN100 nul nd n1s1 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN101 n1s1 nd n1s2 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN102 n1s2 nd n1s3 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN103 n1s3 nd n1s4 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN104 n1s4 nd n1s5 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN105 n1s5 nd n1s6 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN106 n1s6 nd n1s7 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN107 n1s7 nd n1s8 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN108 n1s8 nd n1s9 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN109 n1s9 nd n1s10 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN110 n1s10 nd n1s11 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN111 n1s11 nd n1s12 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN112 n1s12 nd n1s13 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN113 n1s13 nd n1s14 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN114 n1s14 nd n1s15 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN115 n1s15 nd vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN200 nd nd n2s1 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN201 n2s1 nd n2s2 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN202 n2s2 nd n2s3 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN203 n2s3 nd n2s4 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN204 n2s4 nd n2s5 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN205 n2s5 nd n2s6 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN206 n2s6 nd n2s7 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN207 n2s7 nd n2s8 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN208 n2s8 nd n2s9 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN209 n2s9 nd n2s10 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN210 n2s10 nd n2s11 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN211 n2s11 nd n2s12 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN212 n2s12 nd n2s13 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN213 n2s13 nd n2s14 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN214 n2s14 nd n2s15 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN215 n2s15 nd vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* integrator across the mirror
XCI  nul nd sky130_fd_pr__cap_mim_m3_1 W=100 L=100
* integrator held shorted at power-up
* Until vdd is up and its own 14 nA branches have charged nul and nd the nulling amplifier
* is not balanced, and a free integrator winds up and takes about 1.5 ms to unwind (startup
* bench). Held shorted, it leaves the output at the fast path's own offset meanwhile.
* timer current about 5 nA, six XPB / 70 devices in series
XRT1 rt1  ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRT2 rt2  ib rt1 vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRT3 rt3  ib rt2 vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRT4 rt4  ib rt3 vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRT5 rt5  ib rt4 vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRT6 rmp  ib rt5 vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 5 nA into 8 pF reaches the inverter's threshold about 1.2 ms after the bias starts, after
* the end of a 1 ms vdd ramp (startup bench)
XCR  rmp  vss sky130_fd_pr__cap_mim_m3_1 W=63 L=63
XRLP rls  rmp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRLN rls  rmp vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* small switch: 2 fC of channel charge on 20 pF at release
XRS  nul  rls nd  vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* correction pair, 1 uA tail (XPB / 2): +-11 mV at the input, 0.1 x gm1
XCT  ctail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XC1  f2 nul ctail vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XC2  f1 nd  ctail vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

*** ESTIMATED WIRE LOADS
* until the buffer is drawn: about 0.2 mm of met2 from the class-AB pair to the output
* devices' gates (0.1 fF/um)
Cw_gp gp vss 20f
Cw_gn gn vss 20f
.ends elver_buf
