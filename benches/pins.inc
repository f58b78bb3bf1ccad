* CODE PINS FROM VDD LOGIC
* Each pin b7..b0 is driven from its logic level q7..q0 through two kit inverters on vdd, so
* the DAC sees a real source impedance and real edges, and the pins follow a ramping supply.
.subckt elver_pin in out vdd vss
XP1 mid in  vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 mid in  vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends elver_pin
Xpin7 q7 b7 vdd 0 elver_pin
Xpin6 q6 b6 vdd 0 elver_pin
Xpin5 q5 b5 vdd 0 elver_pin
Xpin4 q4 b4 vdd 0 elver_pin
Xpin3 q3 b3 vdd 0 elver_pin
Xpin2 q2 b2 vdd 0 elver_pin
Xpin1 q1 b1 vdd 0 elver_pin
Xpin0 q0 b0 vdd 0 elver_pin
