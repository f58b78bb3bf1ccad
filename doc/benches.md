# Benches

Each bench is a plain ngspice deck in `benches/` (or a command for the logic and the model),
run by `signoff` at the corners and mismatch samples of the rows that read it
(`signoff/elver.toml`). A deck prints `name = number` lines, or leaves its waveforms to a post
script (`python3 -m elver.post BENCH`), which reads them with `elver/measure.py` and prints the
figures under the names of the specification's rows. Every post script reads the ngspice log
first and refuses a run that ended early, fell back on a transient operating point or printed
an error, so a bench that cannot run leaves no figure.

Unless a bench says otherwise, the DAC is `ip/elver_dac.spice` with its six blocks, vref and
vline at their nominal values, the code pins driven through the kit inverters of
`benches/pins.inc`, and the load 100 kOhm in parallel with 50 pF. The decks that judge INL,
DNL, an offset or an output level run at reltol 1e-5 (the configuration's `reltol`), and
`make convergence` reruns them at 1e-6 (doc/convergence.md).

## Table

| bench | deck | analysis | prints | rows |
|---|---|---|---|---|
| transfer | transfer.sp | transient staircase of 256 codes | INL, DNL, output at codes 0 and 255, line offset, saturation margins | inl, dnl, out_zero, out_full, typical_inl, typical_zero, typical_full, dnl_fast, line_offset |
| lineoffset | transfer.sp at the row's voff | as transfer | INL with an offset between the lines | inl_line_offset |
| settling | settling.sp | two transients from vdd = 0, one operating point | settling time and reversal of each step | settle_rise, settle_fall, reversal_rise, reversal_fall |
| startup | startup.sp | six transients from vdd = 0 | time to a valid output, vdd current | startup, cold_startup |
| softstart | softstart.sp | transient with the logic in d_cosim | largest downward step, error at the end | softstart_monotonic, softstart_end |
| driver | driver.sp | transient of the drivers into the ladder | make-before-break overlap and gap | mbb_overlap |
| bufloop | bufloop.sp | AC, Tian's double injection | phase margin and loop gain at four codes | pm_buffer |
| biasloop | biasloop.sp | AC, Tian's double injection | margins of the bias loops, the beta loop's gain, the mirror's operating point | pm_bias |
| noise | noise.sp | .noise at three codes | output noise from 10 Hz to 1 MHz | noise |
| psrr | psrr.sp | AC on vdd | rejection at 100 kHz | psrr |
| supply | supply.sp | transient from vdd = 0 | vdd current at code 128 | idd |
| model | command (elver/model_bench.py) | the Verilog-A model fitted and run against the transistors | settling error of the model | model_settling |
| logic | command (tb/logic.sh) | Verilator against the cycle model | ramp cycles | logic_bench |
| reset | command (tb/reset.sh) | Icarus | outputs after reset | logic_reset |
| flow | command (flow/elver_ctrl.sh) | OpenROAD flow on sky130hd | DRC and timing at its two corners | flow_drc, flow_setup_slack, flow_hold_slack |
| ladder | ladder.sp (signoff/ladder.toml) | DC sweep of the ladder alone | INL of the vsum current | inl (the ladder's configuration) |

## Price

From the clean-clone CI run that the README names (commit 6d8b83a), read from the run folders'
file times by `dev/bench_prices.py`: each run is one single-threaded ngspice (or one command),
so its time from its first file to its last is its CPU time, within the few seconds of its
post script. The whole `.ci/run` took 157.6 core-minutes by `time` (user and system).

| bench | runs | core-minutes |
|---|---|---|
| transfer | 70 | 60.4 |
| softstart | 5 | 29.7 |
| model | 5 | 11.3 |
| startup | 5 | 10.6 |
| lineoffset | 10 | 10.1 |
| settling | 5 | 8.7 |
| biasloop | 5 | 5.4 |
| bufloop | 10 | 4.6 |
| ladder (signoff/ladder.toml) | 5 | 3.6 |
| driver | 5 | 2.7 |
| flow | 1 | 2.5 |
| psrr | 5 | 0.6 |
| logic | 1 | 0.4 |
| supply | 1 | 0.4 |
| noise | 1 | 0.3 |
| reset | 1 | 0.0 |

The planted faults took 0.9 minutes (the DAC's three) and 2.6 minutes (the ladder's strap) of
wall time, and the known-answer tests 0.7 minutes.

## Transfer

Each code is read settled from one quasi-static staircase, a transient, as the specification's
code sweep asks. vdd ramps from 0 in 10 us, whose operating point always converges. Code 0 is
held 0.1 s after the power-up, and every later code 10 ms. Each code is read 5 ms after its
edge, about four time constants of the DAC's slowest loop (the buffer's offset-nulling loop,
about 1.3 ms), whose correction between neighbouring codes is far below the figures'
resolution. The bit edges are 1 ns, because edges of 10 ns and 100 ns took three and six times
longer at ff_1v9_m40 while the inverters switched slowly.

A fresh operating point at full vdd fell back on a transient one in some mismatch samples,
because ngspice's gmin stepping stalls there (failure notes). With the start-up timer's
nodesets it converged at tt to a wrong state, the output at 1.62 V and root at 0 V at code 0.
A DC sweep gives the same values but needs gmin stepping at every code and ran about five
times longer than a staircase of 0.1 s a code.

Only the settled end of each code is read, so the truncation error of the steps between is
let loose (trtol 5000) and gear integration damps them. Device bypass (a device whose terminal
voltages moved less than the tolerances is not evaluated again) and the KLU solver make each
Newton iteration cheaper. abstol and vntol stay at their defaults. At tt the reads of a
staircase of 0.1 s a code equalled a DC sweep's within 2e-6 LSB (codes 0 to 32). The present
staircase takes about 43 % of that one's CPU time, and every figure it prints agrees with it
within 0.003 LSB at tt_1v8_27, ss_1v7_m40 and ff_1v9_125, at three mismatch samples and at
the line offsets of the lineoffset bench (development runs of this issue, thirteen runs side by
side). At each code the start-up output is cut, the nulling integrator released and vg under
vdd, as after a real start-up.

The post script prints inl_lsb, dnl_lsb, vout_zero_v and vout_full_v, root_min_v and vg_v,
line_offset_mv (vsum - vdump at code 128, design review R7) and line_diff_max_mv, the
saturation margins |VDS| - |VDSAT| of the output devices at codes 0 and 255 (po_margin_c0_v
and its siblings), the pinch-off margin over the lines (pinchoff_margin_v) and the mirror's
output device's VDS - VDSAT (mirror_margin_v, R15). The lineoffset bench is the same deck at
the voff of its row.

## Settling

Run 1 powers up from vdd = 0 (a 10 us ramp) and holds code 0 until 100 us, when the output has
been within 0.5 LSB of its value for about 40 us (startup bench). Then come the steps, with bit
edges of 1 ns:

| time | step | name |
|---|---|---|
| 100 us | 0 -> 255 | rise |
| 140 us | 255 -> 0 | fall |
| 180 us | 0 -> 127 | |
| 220 us | 127 -> 128 | mid |
| 260 us | 128 -> 255 | |
| 300 us | 255 -> 85 | c85, where the ladder loads vsum most |

The buffer's offset-nulling integrator is still held during run 1 (it is released about 1.2 ms
after power-up), so these steps see the fast loop alone, which sets the settling. Free, the
integrator moves some 15 uV in a 10 us step. Run 2 powers up the same way and holds code 0
until 5 ms, when the released nulling loop has had about three of its time constants, and
then steps 0 -> 255 (hold). Its final value is the operating point at code 255 (run 3, run
first), so that a slow tail of the nulling loop counts against it. Time points are at most
20 ns apart from 1 us before run 2's step, as run 1's tmax gives them, by a pulse on a node of
its own whose edges are breakpoints.

A fresh operating point at full vdd fell back on a transient one at ss_1v7_m40, so both
transient runs power up from vdd = 0.

The post script finds the edges of b7 and prints rise_us, fall_us, mid_us, c85_us and hold_us
(to within 0.5 LSB of the final value, read just before the next edge of b0), the slewing part
of each (rise_slew_us and its siblings, until within 10 % of the step), and the lowest root and
vg during each step of run 1 (R1, R4), with vsum's lowest value and vg's largest excursion from
rest. For each step it also prints the largest reversal of the output before the output first
enters its 0.5 LSB band (rise_reversal_lsb and its siblings): for a rising step, the largest
fall below its running maximum, and for a falling step the largest rise above its running
minimum. reversal_rise_lsb is the worst of the rise and mid steps, reversal_fall_lsb of the
fall and c85 steps (design review R39).

## Start-up

Every run starts from the operating point at vdd = 0 (every device off, the supplied references
present) and vdd ramps from 0 over 10 us or 1 ms, at codes 0, 128 and 255. Each run goes on for
3 ms after the ramp's end, long enough for the buffer's nulling loop (time constant about
1.3 ms, released about 1.2 ms after the bias starts) to reach its code's value. Started with
uic instead, the first 25 us (vdd under 40 mV) took thousands of steps at ss_1v7_125 for the
same waveform. tmax is 10 us, and the steps are finer wherever the output moves.

The deck runs with device bypass and the KLU solver. Without bypass the kit devices' evaluation
noise held the time step between 1.6 and 13 ns while vdd passed 0.2 to 0.4 V on the 1 ms ramp,
and a run at tt_1v8_27, code 128, took ten times the CPU for the same waveform (within 1 uV
after the ramp, development deck of this issue). The bench's figures moved by less than
0.1 us (t_valid_us 52.207 against 52.233 us at tt_1v8_27, 73.507 against 73.499 us at
ss_1v7_125).

The post script prints t_valid_us, the worst time from the ramp's end until the output stays
within 0.5 LSB of its value at the end of the run, and each run's figure apart
(t_10us_c128_us and its siblings). A run that ends outside its code's output window (0.48 to
0.52 V, 0.975 to 1.025 V, 1.466 to 1.526 V) never started, and its time is the whole 3 ms. It
also prints the vdd current at the end of each run (idd_10us_c128_ua and its siblings), where a
bias left in its zero-current state shows.

## Soft start

The logic (`rtl/elver_ctrl.sv`) is built with Verilator through ngspice's vlnggen by `make
cosim` and runs in d_cosim (`tb/elver_ctrl_cosim.sv` puts its ports in one vector each way).
Run 1 starts from the operating point at vdd = 0: vdd ramps from 0 in 10 us, reset is released
at 20 us, and code 0 holds until 100 us. At 100 us one update strobe writes 255 with an
interval of 4 clock cycles at 1 MHz, 4 us a code, about the longest settling of a one-LSB step
across a major carry, so the soft start ends near 1.12 ms. The code pins come from the logic
through bridges of 0.5 ns edges and the kit inverters. Run 2 is the operating point with every
pin at vdd, the settled value of code 255.

The post script samples the output once a code, at the end of its interval, and prints the
largest downward step (down_step_lsb, 0 when every step rises) and the error at the end against
the settled value (end_error_lsb).

Verilator's model has no time of its own, and Icarus in d_cosim stops with time reversals.
A time step that ngspice rejects just after a clock edge can still make the logic count that
edge twice: in the CI run's decks some codes were held 3 us instead of 4 us (26 of 254
intervals at tt_1v8_27, 64 at ss_1v7_125, each beside a d_cosim warning "XSPICE time is behind
vtime", development reading of this issue). The figures hold, since every read still rises by
0.94 LSB or more, but the bench does not yet hold each code for its four cycles (on
`signoff/pending` as softstart_interval).

With XSPICE devices present, ngspice cuts trtol from 7 to 1 for the whole circuit, so the deck
sets it back to 7 (`set xtrtol=7`). Most time points sit in the 2 ns around each code edge,
where the pin inverters and the drivers switch, and trtol 7 halves them. No code's read moved
by more than 0.04 LSB against trtol 1, where the smallest rise between codes is 0.94 LSB
(development runs of this issue at the five corners). A slower clock with an interval of one
cycle would save little, because the clock's edges add only about 8 of the some 240 time points
of a code. A maximum step of 4 us and gear integration both took more points.
A later trial, KLU through the transient (with the sparse solver restored for the operating
point, which KLU moved to 1.80 V) and trtol 20, took 0.72 of the iterations and 0.55 to 0.7 of
the CPU, with every code's read within 0.045 LSB, mostly where a code was held 3 us in one run
and 4 us in the other. It is not in the deck, because it loosens the tolerance of a bench that
judges an output level while the hold times still move with the numerics.

Device bypass is on through the transient and off for the operating point at full vdd, which
it moved to a wrong state (the output at 1.62 V). It moved no code's read by more than 0.045 LSB
(tt_1v8_27 and ss_1v7_125) and saved about a fifth of the run. The settling bench was tried
the same way and keeps its full evaluation, because bypass moved its settling times by up to
0.04 us.

## Driver

`elver_drv` is judged where it stands in the DAC, so its switches see the ladder at the vg and
root that the V-to-I gives them. The DAC powers up from vdd = 0 (a 10 us ramp) at code 127, and
from 100 us the codes go 127 -> 128 -> 127 -> 0 -> 255 -> 0, 100 ns apart with 1 ns bit edges,
so every bit rises and falls at least twice. A pulse on a node of its own puts a breakpoint
every 100 ps through the edges. Time points of at most 50 ps gave the same crossings to 0.1 ps
(tt_1v8_27 and ff_1v9_m40). Gear integration took 40 % fewer iterations than trapezoidal
through the power-up, for the same crossings, and device bypass with KLU moved them by 0.2 ps.

The deck prints overlap_ns, the shortest time over every crossing of every bit that both gates
of a pair are above vdd / 2, and gap_ns, the longest time both are below vdd / 2 (0 if never).
Each crossing is two `meas ... when` lines started at the edge, on a time scale that starts at
100 us, because meas prints its times to seven digits. A measure that does not run leaves its
sentinel (-1), and the deck then prints neither figure.

An earlier form of the bench drove the ladder alone, with an ideal 10 uA sink at root and vg
from a fixed source. It read overlaps within 2 ps of the present ones (0.4091 against 0.4078 ns
at tt_1v8_27, 0.2962 against 0.2954 ns at ff_1v9_m40).

## Planted faults

Each planted fault (`tests/faults/`, applied by signoff to a copy) reruns the one row that must
fail, at that row's corners. no_startup, the start-up devices of elver_bias removed, fails
cold_startup, the start-up row at ss_1v7_m40. The stuck DAC's six runs take about 25 s of CPU
there against 12 minutes at tt_1v8_27, where ngspice crawls through the stuck bias, and it is
never valid at either corner (the output stays at 0.78 V and 0.91 V at every code). rf_short,
one Rf unit shorted, fails typical_full, the output at code 255 at tt_1v8_27, with one transfer
run (1.296 V against 1.466 V at least). ramp_counter, the ramp's interval counter one bit
short, fails the logic bench.

## Loop gains

bufloop and biasloop use Tian's double injection at a point all of the loop's signal passes (a
0 V source from x to y and a 0 A source into y), so the operating point is not moved. Run 1 puts
1 V AC in the voltage source and reads V(y). Run 2 puts 1 A AC in the current source and reads
the current through the voltage source. The post script gives T = (Tv Ti - 1) / (Tv + Ti + 2),
the crossover and the phase margin.

bufloop breaks the buffer's loop at its inn pin (the probe in `elver_dac`, between vsum and the
buffer), so the loop takes in both the fast amplifier and the slow offset-nulling loop. It runs
at codes 0, 85, 128 and 255 from 10 mHz, below the nulling loop's integrator, where T is real,
and prints pm_deg (the worst of the four codes), each code's margin, fc_khz at the worst code
and gain_db, the lowest loop gain at 10 mHz.

biasloop runs at code 128 through the probes in `elver_vi` and `elver_bias`. It prints the margin
of each negative loop: the V-to-I loop (vi), the vg loop (vg), the drain loop that holds the
mirror's x1 at root (dr), the VGS/R loop that sets the root target (ct) and elver_bias's VGS/R
loop (bc), with pm_deg the worst of them. elver_bias's beta multiplier (bp) is a positive loop,
and the deck prints beta_loop_gain, its return ratio at 1 Hz, and beta_loop_gain_max, the
largest |T| over the sweep. Both must stay below one. It also prints the mirror's operating
point (R15): root, x1, the root target vct, root - x1, the output device's VDS - VDSAT
(m2_margin_v), vg and its room under vdd, and the mirror's ratio error I(M2) / I(M1) - 1,
which the drain loop holds where vg is at its rail (R20).

The AC benches take the start-up timer's nodes from nodesets at their state after start-up
(`benches/settled.inc`), because one operating point at ss_1v7_m40 fell back on a transient
operating point with the timer's hold.

## Noise, supply rejection and current

noise runs .noise about the DC operating point at codes 0, 128 and 255, referred to vref (its
input source, AC 1), and integrates the output noise from 10 Hz to 1 MHz. It uses the default
sparse solver, because KLU breaks .noise. The deck prints each code's figure (vn_c0_uvrms and
its siblings), and the post script prints vn_uvrms, the worst of the three.

psrr puts 1 V AC on vdd at code 128 and prints psrr_100k_db = 20 log10 of the supply ripple
over the output ripple.

supply starts from zero with a 10 us vdd ramp (uic), with no load at code 128, and averages
the currents over 180 to 200 us, with device bypass and KLU as the start-up bench (the same
104.34 uA at tt_1v8_27). It prints idd_ua (into the vdd pin) and iline_ua, what the
0.5 V dump line supplies (the dump half of Iref, reported beside it).

## Model

`elver/model_bench.py` writes and runs two decks with the same code pins and load: the
transistor DAC with the cells of the run, and the compiled Verilog-A model
(`model/elver_dac.va`). Each powers up from vdd = 0 (a 10 us ramp), as the settling bench does,
and runs a full-scale rise (0 to 255) and fall (255 to 0) 100 us later, with the nulling
integrator still held. A third deck reads the transistor DAC's static codes 0, 255, 128, 64
... 1 from a staircase of 0.1 s holds after its own power-up, each read at the end of its hold
(gear, trtol 5000, as the transfer bench's first staircase). The transistors' runs give the parameters (`elver.model_fit`), written as params.mod. The model's
run gives its settling times, measured as the transistors' are. The bench prints
settle_error_pct (the worse of rise and fall), both runs' settling times and the parameters.
The step decks run at a maximum step of 100 ns, finer where the output moves. Against 20 ns the
transistors' settling times moved by less than 0.1 %.

The static transfer is out(code) = vref + offset + the sum of w_k over the bits that are set,
with the offset and the weights read from the operating points. The dynamics are the model's
own equations, integrated in Python and fitted to one full-scale step each way:

    dy/dt = slew tanh(e / (slew tau))              e = vt + code (lift - dip) - y
    tau d(dip)/dt = k_dip share (vt - y) - dip      share = code / span
    tau_bias d(lift)/dt = k_bias share (vt - y) - lift
    tau = tau_zero + (tau_full - tau_zero) share

slew is slew_rise for e > 0 and slew_fall for e < 0. The fall ends at code 0 (share 0), so it
sets slew_fall and tau_zero alone. The rise ends at code 255 (share 1) and sets slew_rise,
tau_full, k_dip, k_bias and tau_bias. Each fit weighs the error to the final value on an asinh
scale of 0.5 LSB, so the tail down to the settling band counts as much as the slewing.

## Ladder alone

`benches/ladder.sp` (signoff/ladder.toml) holds both lines at vline, sinks an ideal 10 uA at
root and drives the switch gates rail to rail. vg is found once at code 0 by an ideal servo that
holds root at vroot, as the V-to-I's replica loop does in the DAC, and is then held for the code
sweep. The units sit in the same region on the schematic and on the extracted layout, whose
wiring moves the vg it needs. vroot falls with temperature (about 0.24 V cold, 0.20 V at 27 C,
0.15 V hot), so each corner gives its own. The servo's output is bounded to 0 to 2.5 V,
because a linear one found false solutions with vg of 14 V to kV. The deck prints inl_lsb (the
endpoint INL of the vsum current), vg_v and root_v at code 128, and the lowest and highest root
over the codes.

## Design sweeps outside CI

`make tables` sweeps each device's gm/ID, gds, capacitances and fT against VGS, VDS and L at tt,
ss and ff (build/tables). `make ladder-sweep` runs the ladder alone against unit length, gate
drive, switch width, the drop from the lines to root, the corners and unit area, at
reltol 1e-6, with the lines at 0.5 V and root where `elver_vi` holds it at each temperature. Its
INL and DNL are those of the current into vsum over all 256 codes (LSB = Iref / 256), and its
plot is doc/plots/ladder_sweep.png. `make crossings` runs each block's shortest bench once at
the crossings beyond the five corners (doc/crossings.md), and `make convergence` the judging
benches at reltol 1e-5 and 1e-6 (doc/convergence.md).
