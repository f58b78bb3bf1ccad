.subckt elver_ladder vsum vdump root vg s7 s6 s5 s4 s3 s2 s1 s0 sb7 sb6 sb5 sb4 sb3 sb2 sb1 sb0 vss

* SHUNT UNITS (2R)
* W/L 4.5/36 as two L=18 devices in series: pinch-off 0.18 V or more above the lines at
* ss_1v7_m40, and vg some 190 mV under vdd at ss_1v7_125, where the vg loop keeps its gain
* (4/36 left it 105 mV and 6 dB); W=4.5 and L=18 sit inside the kit's W 3-5 um and L 8-20 um
* bins; 162 um2 a unit for the mismatch run (make ladder-sweep)
* the MSB shunt is R + R (four units), so that no unit takes the whole drop to root: a single
* unit there conducted 0.1 to 0.2 % less than superposition gives at the fast corners (velocity
* saturation), 0.27 LSB of DNL at code 128 at ff_1v9_m40
XU7a1 d7 vg u7a vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XU7a2 u7a vg h7 vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XU7b1 d7 vg u7b vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XU7b2 u7b vg h7 vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XU7c1 h7 vg u7c vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XU7c2 u7c vg root vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XU7d1 h7 vg u7d vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XU7d2 u7d vg root vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XU6a d6 vg u6 vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XU6b u6 vg n6 vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XU5a d5 vg u5 vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XU5b u5 vg n5 vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XU4a d4 vg u4 vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XU4b u4 vg n4 vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XU3a d3 vg u3 vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XU3b u3 vg n3 vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XU2a d2 vg u2 vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XU2b u2 vg n2 vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XU1a d1 vg u1 vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XU1b u1 vg n1 vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XU0a d0 vg u0 vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XU0b u0 vg n0 vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58

* SERIES ELEMENTS (R), TWO UNITS IN PARALLEL, LSB SIDE DOWN TO ROOT
XR7a1 n6 vg r7a vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XR7a2 r7a vg root vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XR7b1 n6 vg r7b vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XR7b2 r7b vg root vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XR6a1 n5 vg r6a vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XR6a2 r6a vg n6 vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XR6b1 n5 vg r6b vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XR6b2 r6b vg n6 vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XR5a1 n4 vg r5a vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XR5a2 r5a vg n5 vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XR5b1 n4 vg r5b vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XR5b2 r5b vg n5 vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XR4a1 n3 vg r4a vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XR4a2 r4a vg n4 vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XR4b1 n3 vg r4b vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XR4b2 r4b vg n4 vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XR3a1 n2 vg r3a vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XR3a2 r3a vg n3 vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XR3b1 n2 vg r3b vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XR3b2 r3b vg n3 vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XR2a1 n1 vg r2a vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XR2a2 r2a vg n2 vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XR2b1 n1 vg r2b vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XR2b2 r2b vg n2 vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XR1a1 n0 vg r1a vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XR1a2 r1a vg n1 vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XR1b1 n0 vg r1b vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XR1b2 r1b vg n1 vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58

* TERMINATION (2R) TO THE DUMP LINE
* no switch: it carries Iref/256, and a gate on vg would only load vg
XTa vdump vg t0 vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XTb t0 vg n0 vss sky130_fd_pr__nfet_01v8 W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58

* BRANCH SWITCHES, RAIL TO RAIL FROM ELVER_DRV
* W=40 at the MSB (Ron about 30 Ohm at vdd 1.8 V, 0.05 % of its shunt), halving with the bit
* down to W=10: a pair's junction leakage at dk (0.4 nA a W=40 switch at ff_1v9_125) and its
* drop then scale with the bit's current, where equal pairs added the same error to every bit
XS7  vsum  s7  d7 vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XSB7 vdump sb7 d7 vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XS6  vsum  s6  d6 vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSB6 vdump sb6 d6 vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XS5  vsum  s5  d5 vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSB5 vdump sb5 d5 vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS4  vsum  s4  d4 vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSB4 vdump sb4 d4 vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS3  vsum  s3  d3 vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSB3 vdump sb3 d3 vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS2  vsum  s2  d2 vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSB2 vdump sb2 d2 vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS1  vsum  s1  d1 vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSB1 vdump sb1 d1 vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS0  vsum  s0  d0 vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSB0 vdump sb0 d0 vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends elver_ladder
