elver softstart: rtl/elver_ctrl.sv (Verilator in d_cosim) ramps the DAC from code 0 to 255 into 100 kOhm || 50 pF
* Power-up from vdd = 0 and code 0 until 100 us, then one strobe of code 255 at 4 us a code;
* run 2 is the settled operating point at code 255.
.param hold = 0
.param static = 0
.param ts = 100u
.include $ROOT/ip/elver_dac.spice
Vdd   vdd 0 PWL(0 {hold * vdd} 10u {vdd})
Vref  vref 0 {vline}
Vline vline 0 {vline}
Vset  vset 0 {vset}

* LOGIC
* clock, reset and strobe into the logic; data 255, interval 4, no power-down
* 1 MHz rather than the flow's 10 MHz, since every clock edge is a time point here.
Vhigh high 0 {vdd}
Vlow  low 0 0
Vrst  rst 0 PWL(0 0 20u 0 {20u + 1n} {vdd})
Vupd  upd 0 PWL(0 0 {ts} 0 {ts + 1n} {vdd} {ts + 1.5u} {vdd} {ts + 1.5u + 1n} 0)
aclock 0 clk clock
.model clock d_osc cntl_array=[-1 1] freq_array=[1Meg 1Meg]
ainputs [rst high high high high high high high high upd low low low low low low low low low high low low low]
+ [rst_n d7 d6 d5 d4 d3 d2 d1 d0 update i11 i10 i9 i8 i7 i6 i5 i4 i3 i2 i1 i0 power_down] inputs
.model inputs adc_bridge in_low=0.6 in_high=1.2
actrl [clk rst_n d7 d6 d5 d4 d3 d2 d1 d0 update i11 i10 i9 i8 i7 i6 i5 i4 i3 i2 i1 i0 power_down]
+ [c7 c6 c5 c4 c3 c2 c1 c0 done ref_off] ctrl
* Verilator (make cosim) rather than Icarus, whose shim cannot step back after a rejected time step.
.model ctrl d_cosim simulation="$ROOT/build/cosim/elver_ctrl_cosim.so"
acode [c7 c6 c5 c4 c3 c2 c1 c0] [l7 l6 l5 l4 l3 l2 l1 l0] code
.model code dac_bridge out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n

* PINS
* the logic's levels, or vdd on every pin for the settled value
Bq7 q7 0 V = {static} > 0.5 ? {vdd} : v(l7)
Bq6 q6 0 V = {static} > 0.5 ? {vdd} : v(l6)
Bq5 q5 0 V = {static} > 0.5 ? {vdd} : v(l5)
Bq4 q4 0 V = {static} > 0.5 ? {vdd} : v(l4)
Bq3 q3 0 V = {static} > 0.5 ? {vdd} : v(l3)
Bq2 q2 0 V = {static} > 0.5 ? {vdd} : v(l2)
Bq1 q1 0 V = {static} > 0.5 ? {vdd} : v(l1)
Bq0 q0 0 V = {static} > 0.5 ? {vdd} : v(l0)
.include $ROOT/benches/pins.inc

Xdac vdd 0 vref vline vset b7 b6 b5 b4 b3 b2 b1 b0 out elver_dac
Rload out 0 100k
Cload out 0 50p
.save v(out) v(vdd) v(b7) v(b6) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
.control
set num_threads=1
* ngspice cuts trtol from 7 to 1 when XSPICE devices are present; 7 halves the run and moves no
* code's read by more than 0.04 LSB.
set xtrtol=7

* RUN 1: SOFT START FROM ZERO
* device bypass through the transient only: the operating point at full vdd needs it off
option bypass=1
tran 10n 1.16m 0 1u
wrdata softstart.dat v(out) v(vdd) v(b7) v(b6) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)

* RUN 2: SETTLED VALUE AT CODE 255
alterparam hold = 1
alterparam static = 1
reset
option bypass=0
op
wrdata softstart_final.dat v(out)
.endc
.end
