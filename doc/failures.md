# Design failures met, with cause and fix

Each entry: what failed, where it was seen (the run), its cause, and the fix.

## 1. Ladder INL of 2 to 4 LSB with the shunts saturated (the typical INL row)

- Seen: the first cut's ladder sweep (tt, 27 C, ladder alone, lines 0.5 V, ideal
  10 uA sink; that version of `elver/ladder_sweep.py` is in the history): INL 6.0 / 5.0 / 3.5 / 2.4 / 3.7 / 4.5 LSB at L = 4 / 6 / 8 / 12 / 16 / 20 um
  (W x L = 900 um2); the first cut (W=56 L=16) gave 3.7 LSB. In the whole DAC with an ideal
  buffer (dev run at tt), 2.34 LSB.
- Cause: read from the bit weights (one bit on at a time): each node's split ratio is 1.83 at
  the LSB end rising to 2.04 at the MSB, not 2. One unit at VG 0.9 V, VS 0.48 V, VD 0.5 V
  conducts 8 % more than F(VS) - F(VD) from the same model (the kit's BSIM4 card does not keep
  forward/reverse superposition in weak inversion, where the series pairs work at VDS of about
  UT ln 2); at the MSB end channel-length modulation of the saturated shunts pushes the ratio
  above 2, more at short L and high current density.
- Attempts: (1) L from 4 to 20 um at equal area, vg from 0.6 to 1.8 V: best saturated INL
  2.1 to 2.4 LSB near L = 10 to 12 um; (2) current density W from 20 to 300 um at L = 10 and
  12, then L = 12 / 16 / 20 with W from 24 to 120 um, each at vg 0.8 to 1.2 V with 0 and
  +-3 mV between the lines (tt; scans of the ladder alone run while designing, their decks
  not committed): at these lengths the figure follows W/L
  alone (W=75 L=12 and W=100 L=16 agree to 0.01 LSB); saturated, it is least at W/L of 6 to
  8, 2.2 to 2.4 LSB, and grows to 3.5 LSB at W/L 3.5 and 5.5 LSB at W/L 1.2 or 30;
  (3) pinch-off above the lines (vg 1.1 to 1.3 V, the units as resistors): 0.4 to 0.5 LSB at
  typical, but 1 mV between vsum and vdump then costs 1.5 to 4 LSB (3 mV: 3.2 to 3.8 LSB), so it
  fails the line-offset case; big switches (W = 100) change nothing in the saturated ladder;
  (4) a second gate line for the series pairs, 1 to 6 mV below vg (a trial of the excess
  conduction's compensation): the LSB end moves towards 1 but the MSB grows heavier, INL
  2.35 -> 2.6 to 4.9 LSB; dropped.
- Fix (second cut): the units work below pinch-off as strong-inversion resistors, W/L 4/36
  as two L=18 devices in series, with the buffer's offset nulled to within 1 mV
  (`doc/ladder.md`, `make ladder-sweep`). The first cut had kept W = 75, L = 12. Not fixed: the typical INL
  row stood on the pending list with its best figure (2.34 LSB at tt in the whole DAC) until
  the second cut.

## 2. Falling settling of 42 to 48 us: a bench fault, not the buffer's

- Seen: the first full `signoff run` (settle_fall 41.9 to 48.2 us at every corner).
- Cause: `elver.post settling` ended each step's window at the next edge of b7; the deck's
  0 -> 127 step at 180 us moves no b7 edge, so the fall window (from 140 us) took the code-127
  level as its final value. Found by the buffer's designer from the waveforms (real fall 1.5
  to 3.2 us).
- Fix: a window ends at the next edge of b0, which moves at every code edge of the deck; a
  known-answer test (`test_post_settling_of_known_steps`) now holds the four steps.

## 3. A stuck DAC passed the start-up row

- Seen: the planted fault of R8 (tests/faults/no_startup.patch, start-up devices removed),
  `signoff sim ... startup --corner tt_1v8_27` on a patched copy: the output sat at 0.926 V at
  every code with 770 uA from vdd, and t_valid_us was 0 (it was stable from the start).
- Cause: t_valid only asked that the output stay within 0.5 LSB of its own final value.
- Fix: a run whose output ends outside its code's window never started, and its time is the
  whole 200 us after the ramp (`test_post_startup_of_a_stuck_output`).

## 4. Rising settling of 10.04 us at ss_1v7_125 (limit 10), fixed with little margin

- Seen: `signoff sim signoff/elver.toml settling --corner ss_1v7_125`.
- Seen in a dev rerun of that deck with vsum, vg and x1 saved: during the slew the 10 uA step
  pulls vsum 124 mV down, the ladder's nodes follow, and vg dips 25 mV through the units' gate
  capacitance; the output then overshoots 53 mV and its error decays with vg's, about 2.9 us,
  6.4 mV of output per mV of vg: 0.5 LSB at 10 us.
- Attempts (dev reruns of the same deck): (1) the buffer's designer moved the slew boost and
  compensation: 9.7 to 12 us, and a 24 uA boost cap gave 9.93 us here but a 0.3 V bounce on
  falling steps at ff_1v9_m40; (2) a 100 pF reservoir on vg: the vg dip shrinks from 25 to
  9 mV but settling grows to 10.27 us (the output overshoots more); (3) twice the vg loop's
  currents: 10.43 us; (4) slower switch-gate edges (10 pF on every s and sb): 10.13 us. So
  vg is not the cause alone: the tail follows the ladder's inner nodes,
  which the vsum dip (124 mV, the 10 uA step into the few pF at vsum before the buffer
  answers) pulls out of saturation and which relax with the slow weak-inversion time
  constants of the LSB end.
- Fix (attempt 5): Cf from 3.07 to 2.2 pF (MIM 33 x 33): rise 2.1 to 9.92 us at the five
  corners (`signoff sim ... settling`, each corner), at a cost of phase margin (worst 54.0
  deg, ff_1v9_125, 200 pF; limit 50) and noise (229 against 215 uVrms at code 255, tt,
  stretch). The margin left at ss_1v7_125 is 0.08 us: a smaller vsum dip, from a buffer that
  answers the ladder's current step sooner, is still the better fix.

## 5. Buffer and bias, first cut (from the blocks' designer's notes)

- A start-up device in a pfet_01v8 bin with no valid model: W=0.42 L=20 hit a bin with a
  negative Pclm at ss (fatal), W=0.5 L=100 has no bin. Fix: four W=0.5 L=20 in series.
- The bias's second loop latched in a high-current state at start-up: the start-up pulled the
  PMOS gate line so low that XN4 had no VDS, and the release sensed the wrong node. Fix:
  release on node b, which rises as soon as XP4 conducts.
- The buffer's top mirror left saturation at ff_1v9_125 (W=20 L=8, Vdsat 0.24 V in 0.25 V of
  room): 66 dB of gain and 1.7 mV of systematic offset. Fix: W=70 L=6 at gm/ID 14.
- Buffer noise 49 nV/rtHz (sinks at gm/ID 10, low-gm pair). Fix: pair W=160 L=4 at gm/ID 17,
  sinks at gm/ID 8: 36 nV/rtHz. Sinks at gm/ID 5.6 left no fold-node room at 125 C.
- Phase margin 50.4 deg at 200 pF, ff_1v9_125, code 255 in the DAC: a ladder pole-zero pair
  near 30 kHz at the hot corners. Fix: Cc 5.4 -> 7.7 pF (59.1 deg); a larger Rz made the
  10 pF loop cross 0 dB a second time at 8.5 MHz.
- The slew boost oscillated as a relay at ss_1v7_m40 (out swinging 0.05 to 1.5 V, 3 mA
  supply peaks): an uncapped boost with Cf coupling out into vsum. Fix: each boost capped
  by a mirror at about 18 uA.
  The cap did not remove the relay, only shrank it (note 19).

## 6. Ladder below pinch-off with root held flat: cold INL against hot vg

- Seen: ladder-alone code sweeps while sizing the second cut's units (the runs that
  `make ladder-sweep` now makes, at root 0.2 V at every corner, lines 0.5 V, each corner's
  Iref, reltol 1e-6). W/L 3/20 gave INL 0.26 (tt), 0.49 (ss_1v7_m40) and 0.13 to 0.28 LSB hot;
  W/L 4.5/40 gave 0.04 at tt and 0.25 at ss_1v7_m40 but needed vg = 1.73 V at ss_1v7_125,
  above its 1.7 V supply; W/L 5/40 needed 1.63 V there and still gave 0.42 LSB cold.
- Cause: with Iref and root fixed, the pinch-off margin over the lines follows the units'
  current factor, which is about 2.5 times larger at -40 C than at 125 C (mobility, and Iref
  from the sheet resistance). A W/L that keeps the cold margin puts vg above vdd when hot.
  A lower root does not help: at fixed current it brings the pinch-off down towards the
  lines (tt, root 0.12 V: INL 0.30 against 0.05 LSB at 0.20 V).
- Fix: root falls with temperature, about 0.24 V at -40 C, 0.20 V at 27 C and 0.15 V at
  125 C, set by elver_vi; W/L 4/36 then gives 0.07 to 0.20 LSB at the five corners with vg
  at most 1.58 V at ss_1v7_125 (`doc/ladder.md`, "Temperature and process").

## 7. The buffer against the ladder below pinch-off (second cut)

Seen in `signoff sim signoff/elver.toml settling`, `bufloop`, `transfer` and `supply` runs
at the corners named, and in AC decks of the ladder alone while the buffer was resized.

- Rise of 13.2 us at tt with the first cut's buffer. Cause: the units' channel charge hangs
  on vsum through their resistance, 7.3 pF at code 85 and 12 to 24 pF at code 255, so the
  noise gain near crossover is 4 to 5 at code 255 (the review's R16 counted the conductance
  alone). Fix: Cf 5.05 pF, a 12 uA tail, a 40 uA output stage, Cc 5.05 pF with 33 kOhm.
- The first bufloop bench (AC at vref, T = vsum / (vref - vsum)) gave a real, negative T of
  85.5 dB from 10 mHz to 10 Hz with the composite amplifier, whose nulling loop carries vref
  into the output. Fix: double injection at the buffer's inn pin from 10 mHz.
- The nulling pair in pfet_01v8_lvt at 28 nA sat in triode above its load at ff_1v9_125 and
  added no gain. Fix: pfet_01v8.
- A nulling load of single nfet W=1 L=20 devices left one of three samples at 1.33 mV. Fix:
  16 devices in series a side.
- Replica currents raised 1.5 times drew 62 uA in the output stage and 129.9 uA in all. Fix:
  replica ratios of 30 and 32, 40 uA output.
- Rz of 42.5 kOhm gave a second 0 dB crossing near 9.7 MHz at ss_1v7_m40 with 10 pF. Fix:
  32.7 kOhm. A 16 uA tail with 3.2 pF never settled its fall. The tail stays at 12 uA.
- Power-up: the free integrator wound up during the fast loop's start, and the output took
  1.47 ms to come within 0.5 LSB at tt (`signoff sim ... startup`, runs of 3 ms after the
  ramp). The start-up bench had judged the output against its value 200 us after the ramp,
  which hid this. A 2.3 pF balancing capacitor from nul to vss cut the drift under 1.5 mV
  but slowed the start-up to 126 us. A release 40 us after the bias started still left
  2.0 ms, because the nulling amplifier's own nodes (14 nA branches) were still rising and
  unbalanced (dev rerun of the startup deck with nul and nd saved). Fix: the bench runs 3 ms
  past the ramp, and the integrator is held shorted until about 200 us after the bias
  starts, when nul and nd have come up. That brings the 10 us ramps to 50 to 57 us, but on
  the 1 ms ramp the release comes while vdd is still rising and the output is not yet in
  regulation, so the integrator winds up again: 818 to 2151 us at four corners (the
  whole `signoff run`). Left to try then was an integrator that holds, rather than
  integrates, while the fast loop's error is large (conditional integration).
  Fourth attempt (third cut), the fix: the hold's timer current cut from 28 nA to about
  5 nA (six of the timer's devices in series), so the release comes about 1.2 ms after the
  bias starts, after the end of a 1 ms ramp. The fast loop alone brings the output within
  0.5 LSB meanwhile (untrimmed, without mismatch). `signoff sim signoff/elver.toml startup`
  at the five corners: 44 to 57 us on the 10 us ramps and 0 to 3 us on the 1 ms ramps.
  The cost: after power-up a random offset of the fast pair stays uncorrected for about
  1.2 ms more, and the settling bench's steps (100 us after its power-up) now see the fast
  loop alone, with the integrator still held.

## 8. The V-to-I for the falling root (second cut)

Seen in `signoff sim signoff/elver.toml transfer`, `biasloop` and `startup` runs while the
V-to-I was redesigned, and in operating-point decks of the V-to-I.

- A replica of the cascode on vct, with the vg loop holding root at x1: with vg about 0.1 V
  under vdd at 125 C the vg driver's pull-up lost its mirror ratio and the OTA's offset
  reached 12 to 18 mV. At ff_1v9_125 on 1.7 V vg railed, M2 left saturation and out_full fell
  to 1.4455 V. Fix: vg servoed to vct, and a drain loop of its own for M1's drain.
- Scaling W=4 diodes to W=16 output devices in the vg driver gave about 11 % current error.
  Fix: unit instances.
- A PMOS cascode bias from two stacked lvt diodes did not fit 1.7 V at -40 C and the
  operating point fell into a dead state. Removed.
- Cascodes gated from ctb, or on the drain amplifier, stopped the operating point from
  converging at ss_1v7_m40 (gmin and source stepping failed). Fix: the vg OTA's cascodes
  are gated from ib, and the drain amplifier has none.
- A reset line of the biasloop bench stood after the next loop's injection, so one loop read
  T = -1. The post script's check caught it. Fix: the reset moved.
- elver_bias's VGS/R loop had 48 to 53 deg at a 12 to 17 MHz crossover. Fix: 0.8 pF at b
  (80 to 84 deg).
- Noise rose to 262 uVrms with the new root target: noise on vct and in the vg OTA reaches
  vg, and the output through the ladder's gate capacitance. Fix: 10 pF on vct and a 1 uA vg
  tail (187 uVrms at tt).

## 9. The drawn ladder (layout and its benches)

Seen in `signoff run signoff/ladder.toml` and `signoff sim` runs of it while drawing.

- Dummy units with their gates on vg failed LVS (63 devices against 62): a dummy is dropped
  only when gate, drain and source share one net. Fix: the dummies' poly is its own, tied to
  vss.
- The ladder bench's first servo (vg = 1e4 x (vroot - root)), left on through the DC sweep,
  found false solutions at codes 96, 160 and 224 (vg 6.47 kV, root -0.50 V) under signoff's
  ngspice set-up, and a linear servo for the operating point alone found vg = 14.4 V at
  ff_1v9_125 and printed a passing 0.205 LSB. Fix: a tanh-bounded servo (0 to 2.5 V) for one
  operating point, vg held for the sweep, root printed at every code.
- The whole DAC on the ladder extracted with resistance ran far too long for CI: 200 us of
  the transfer staircase took 198 s against about 12 s on the schematic, most of it from
  Magic's resistor mesh on vss (3041 of 3736 resistors, 0.01 Ohm to 10 TOhm; with vss shorted
  73 s). Sparse tap contacts cut the mesh to 1846 resistors. Fix: the DAC's configuration
  simulates the ladder extracted with capacitance, and the ladder's own configuration judges
  its INL on the netlist with resistance.

## 10. Rising settling of 10.1 us (tt) and 11.4 us (ss_1v7_125) in the whole second cut

- Seen: `signoff sim signoff/elver.toml settling` at the five corners with the second cut's
  buffer and V-to-I together: rise 10.08 us (tt), 9.63 (ss_1v7_m40), 11.44 (ss_1v7_125),
  7.24 (ff_1v9_m40), 9.72 us (ff_1v9_125); fall 2.3 to 4.1 us. Each block alone had met it:
  the buffer with an ideal vg and sink gave 6.0 us (tt) and 6.3 us (ss_1v7_125), and with the
  first cut's V-to-I 7.7 and 8.8 us.
- Cause, from a rerun of the step after a hold (the settling deck's second run, 40 us, with
  vsum, root, vg, x1 and din saved, ss_1v7_125): the 10 uA step pulls vsum 67 mV down before
  the buffer answers, the ladder's nodes and root follow (0.151 to 0.122 V), and vg dips
  38 mV through the units' gate capacitance. The vg loop then drives vg 45 mV above its rest
  and the output overshoots 35 mV, returning with vg and the ladder's own RC (about 60 kOhm
  against 30 pF).
- Attempts (the same 40 us deck, ss_1v7_125; rise to 0.5 LSB): (1) the buffer resized for
  code 255 (failure note 7): 8.8 us with the first cut's V-to-I; (2) the drain loop made 16
  times slower (29 pF at vbc): 12.35 us against 11.39; (3) the vg driver's output cut from
  four unit devices a side to one: 14.09 us, a smaller overshoot but a slower tail; (4) the
  vg loop closed on a replica of the ladder, four units in series from vline carrying
  Iref / 8, so that it does not see vsum's dips: 11.07 us, since the coupled vg dip still
  disturbs the replica; (5) Cf of 6.1, 7.2 and 9.9 pF: 12.05, 12.75 and 14.25 us.
- Not fixed: the row settle_rise stays on signoff/pending with its figures. What is left to
  try is a vg that the ladder's channel cannot move (a reservoir against vss several times
  the units' 30 pF of gate, which costs area), or a buffer that answers the step sooner so
  that vsum dips less.

## 11. The code sweep too slow for CI (third cut)

The transfer bench read 256 codes from a transient staircase of 10 us a code: about 2.7
minutes a sweep alone and some 15 minutes with eight runs at once, and 51 sweeps a whole
sign-off run (corners, 1.7 V, the 30 mismatch samples and the line-offset runs), so the run
took 60 minutes against CI's 30. Its reads were also not quite settled: against a DC sweep
they lay up to 0.05 LSB high at codes with many ones (tt). A DC sweep (`dc Vcode 0 255 1`)
gives the settled values but needed dynamic gmin stepping at every code, about 950 Newton
iterations a code and 4.3 minutes a sweep: from the code before, the buffer's Newton
iterations do not converge (with the buffer replaced by a linear amplifier, dev decks, every
code converged at once; with its slew boost or its nulling path removed they still did
not). Fix: a quasi-static staircase, each code held 0.1 s with 1 ns edges, gear integration
and trtol 5000. It reads the DC sweep's values within 2e-6 LSB (codes 0 to 32, tt, dev
decks) in about 50 s a sweep. Edges of 100 ns were a little faster at tt but six times
slower at ff_1v9_m40 (the first whole run), where Newton took some 21 iterations a step
while the pin inverters switched slowly.

## 12. The code logic, its benches and the soft start

- Icarus in d_cosim: its shim cannot step back, so a time step that ngspice rejects after a
  clock edge leaves Icarus ahead ("time reversal", 25 times in a 545 us run), and signoff
  voids the run. Fix: Verilator through vlnggen, with one input and one output vector
  (tb/elver_ctrl_cosim.sv).
- vlnggen names its library after a .v source, so .sv sources gave a file named `.so`; d_cosim
  loads the library when the deck is parsed, so a build inside the deck's control block came
  too late. Fix: `make cosim` builds and renames it, and `make test` depends on it.
- Logic bench: Verilator starts registers at 0 and saw no falling edge of the internal reset,
  so edge 0 gave a false mismatch (now not compared); comparing at the falling edge raced a
  reset applied on that edge (now compared at the rising edge, before the registers update).
- Reset bench: its first form missed a register left out of reset, because the first write
  came on the first active edge. Fix: the update strobe is held low for 4 to 11 edges after
  each release; it then caught a register (8 unknown bits) and a flag (7) left out of reset.
- Flow: OpenSTA's worst-slack command returns seconds, so the flow printed 0.0000 ns. Fix:
  worst_slack -max and -min, and all four slack lines must parse.
- Soft start at 0.8 us a code (first bench): the output fell by up to 1.03 LSB one code after
  the major carries (codes 129, 193, 65, 33), the carry glitch not yet decayed when the code
  was read. Fix: 4 us a code, about the longest one-LSB settling across a carry (settling
  bench, mid step), and a soft start of about 1 ms, as a PMIC's references take.

## 13. The Verilog-A model

- ngspice warned of a singular matrix at the model's internal node at every operating point:
  a Newton iterate saturated the slew limiter's tanh and left the node's row empty. Fix: a
  millionth of error / tau beside the limiter (moves the pole by 1 ppm).
- The first fit put slew_rise at 6e10 V/s, since the rise is set by the pole and the ladder's
  bias tail rather than by slewing. Fix: the slew bounded to 0.8 to 4 times the step's mean
  10 to 70 % slope; slew_rise sits at that upper bound at every corner, so it is a bound,
  not a measured slew.
- Cause of slew_rise at its bound, from the model bench's transistor rise at tt_1v8_27 with
  vsum, root and vg saved: the output slews at about 0.9 V/us for 0.6 us while vsum sits
  55 mV low, then slows while root and vg are still below their rest (the ladder's current
  dipped), and overshoots 31 mV at 4.3 us on the vg loop's lift. The model's single bias state
  could only lift the current, so the fit took a pole of 1 us for the slow middle and no
  slew. Fix: a dip state that follows the loop's error with the loop's pole (k_dip). The
  model bench then fits slew_rise at 1.36 (tt_1v8_27) and 1.33 (ss_1v7_125) times the mean
  slope, and model_settling is 1.49 % and 1.61 %; fitted to the bench's transistor steps at
  the other three corners, slew_rise lies at 1.22 to 1.41 times the slope.
- slew_fall sat at the old lower bound (0.8 times the slope) at tt_1v8_27; the bound is now
  0.5 and the fit gives 0.79. At ss_1v7_m40 the fall's ringing leaves the fit without a
  minimum in the slew (the cost falls as the slew grows, with tau_zero near 0.58 us), so
  slew_fall stays at its upper bound there (slew_fall_per_slope = 4).
- At ss_1v7_m40 the transistors' full-scale fall rings (+409 mV to -72 mV within 2 us of the
  edge), which slew and one pole cannot follow: the model's fall settles 5.7 % away from the
  transistors' (limit 15 %). Left as it is; settle_fall is met there at 3.8 us.
- The resample window check had `not A and B` for `not (A and B)`, so a window outside the
  waveform passed; a known-answer test caught it.

## 14. Fresh operating points at ss_1v7_m40 after the longer hold (third cut)

With the hold's timer as six devices in series (note 7), a fresh operating point at code 0
and full vdd at ss_1v7_m40 failed dynamic and true gmin stepping and source stepping, and
ngspice fell back on a transient op, which the post scripts refuse: the settling bench's
step after a long hold and the model bench's first step (the first whole run), and five of
the model bench's ten static operating points once the first was moved. With the single
timer device of the second cut the same settling deck converged there (dev clone). Why the
series devices make it fail was not found here; note 16 finds that they do not, and that the
circuit has no second DC state. Fix, in the benches and not the design: the
settling, model and soft-start benches start from the operating point at vdd = 0 and ramp
vdd, as the startup bench does; the settling bench takes its code-255 operating point first
(it converges); and the model bench reads its static codes from a quasi-static staircase,
as the transfer bench does. The transfer bench's own operating point at code 0 and the AC
benches' (bufloop, biasloop, psrr, noise) converge at every corner (the whole run).

## 15. Systematic DNL at the fast corners (design review R22)

- Seen: `signoff sim signoff/elver.toml transfer --samples 0` on the third cut: DNL 0.335 LSB
  at ff_1v9_125 and 0.268 LSB at ff_1v9_m40, both at code 128, against 0.088 LSB at tt; the
  worst of the 30 mismatch samples at ff_1v9_125 was 0.46 LSB (limit 0.5, binding at tt). The
  ladder alone on its schematic (development decks: lines held at 0.5 V, root at the corner's
  vct, each corner's Iref, reltol 1e-6) read 0.400 and 0.288 LSB, so neither the buffer nor
  the line offset made it.
- Cause, from the same decks with one mechanism removed at a time:
  1. The MSB shunt was the only unit across the whole drop from the lines to root. One unit
     across it conducts 0.19 % (ff_1v9_m40) and 0.12 % (ff_1v9_125) less than two units
     across its two halves (0.04 % at tt), and with the vsat of the units' model bin raised a
     hundredfold the difference fell to 0.10 % and 0.001 %: mostly velocity saturation. The
     units alone (ideal switches, no junctions) gave 0.268 LSB at ff_1v9_m40 and 0.180 LSB at
     ff_1v9_125, with the MSB 0.07 to 0.10 % light.
  2. Junction leakage at 125 C. Each W=40 switch leaked about 0.4 nA from its diffusion at
     dk, drawn from whichever line its bit was on, so every bit gained the same current
     whatever its weight. At ff_1v9_125 the switches' junctions added 0.12 LSB and the units'
     own 0.07 LSB.
  3. Not the cause: Ron (0.03 LSB at ff_1v9_125), the termination without a switch (a matched
     always-on switch there moved the DNL by 0.001 LSB), and the drawn ladder's wiring (the
     DAC on it read less than the schematic ladder alone).
- Fix: the MSB shunt as two series elements (R + R, four units), so that no unit takes more
  than half the drop, and the switches halving with the bit from W=40 at the MSB to W=10 at
  bits 5 to 0, so that a pair's leakage and drop scale with its bit's current. The switches
  alone left 0.27 LSB at both fast corners; the split alone left 0.23 LSB at ff_1v9_125 and
  0.21 LSB at ss_1v7_125. The ladder's own sign-off still passes (`signoff run
  signoff/ladder.toml`), with the strap fault moved to the MSB shunt's four units. Figures
  before and after are in the ladder note ("The ladder: what changed from the published
  circuit, and why"), section "The MSB shunt and the switches".
- Left: the units' own junctions still leak at 125 C, about 0.07 LSB of the drawn ladder's
  0.127 LSB at ff_1v9_125 (its RC netlist alone, with and without them). The three added units
  slow the full-scale rise, already an open item: from 11.47 to 12.37 us at ss_1v7_125 and
  from 10.16 to 10.94 us at tt (`signoff sim ... settling`, drawn ladder). On the schematic
  ladder the split alone gave 12.29 us against 11.43 us at ss_1v7_125, and the halved
  switches changed nothing there.

## 16. Operating points that only a transient finds (design review R23)

- Seen: note 14 (fresh operating points at code 0 and full vdd at ss_1v7_m40, third cut) and
  the crossing ss_lowrc_1v7_m40 (`doc/crossings.md`: the AC benches' operating point from a
  transient op, vg at 0 V, second cut).
- Reproduced on clones of those commits (development runs): `signoff sim signoff/elver.toml
  settling --corner ss_1v7_m40 --samples 0` on the settling deck of note 14's time (8678f58^,
  whose blocks are f45f867's) printed "Dynamic gmin stepping failed", "True gmin stepping
  failed", "source stepping failed", "Transient op started"; its transient op left vg 1.471 V,
  root 0.242 V, out 0.483 V and the buffer's release ramp at 1.21 V. `signoff sim
  benches/crossings.toml biasloop bufloop --corner ss_lowrc_1v7_m40` on 9b8e21f: the same four
  lines in every analysis, and biasloop's op printed vg_v = 6.1e-05, root_v = 0.855.
- How fragile: on development decks with those commits' blocks and drawn ladder, the same
  netlist at ss_1v7_m40 failed with the code pins driven from PWL sources (as the settling deck
  did) and converged by dynamic gmin stepping with the pins driven from benches/code.inc's B
  sources, which are the same 0 V. Of 72 fresh ops of the two old versions (12 corners and
  crossings, codes 0, 128, 255) one failed, 9b8e21f at ss_lowrc_1v7_m40, code 128, and of 24
  with the pins on PWL sources one, f45f867 at ss_1v7_m40. Options did not mend
  it (`option gminsteps=20`, `gminsteps=100`, `itl1=1000`, `srcsteps=100`: transient op in
  both failing cases; `rshunt=1e9` to `1e12`: one case of two, and 1e9 moves the output by
  2 mV). Nodesets move it both ways: `.nodeset v(xdac.xvi.x1)=0.2 v(xdac.xvi.din)=0.6` mended
  both failing cases and broke one of the 107 ops that had converged without it, and the same
  with vg, root and vsum added broke three. No bench-level help was found to be harmless.
- Cause, the homotopy's: with `set ngdebug` the dynamic gmin steps shrink to nothing at a shunt
  of 5.08e-7 S (the settling case) and 4.80e-7 S (the crossing), true gmin stepping at 8.25e-7
  and 5.37e-7 S, and source stepping fails at 0 % of the supplies or stops at 6.26 %: a turning
  point of the continuation path, not a solution. On that path (`.option gshunt` from 1e-6 down to 5.1e-7,
  each op found by the stepping): the buffer's output at its rail (1.698 V) with vsum at 0.19 to
  0.50 V (the shunts load Rf's chain), its release ramp held near 0 V (5 nA against the shunts),
  the bias lines at 0.65 to 0.71 V (0.82 to 0.85 V in the solution), root at 4 to 14 mV, and the
  mirror's diode side din swinging from 1.59 to 0.99 V while the drain loop holds x1 at that
  root. Holding any one of the bias lines (ib and ib_vi at their values), the drain loop's gate
  vbc, or the release ramp (at vdd) with an ideal source removed the turning point in both
  cases; holding vg or the pass gate mended one case; holding the integrator's node, neither.
  The transient op that follows is ngspice's default 10 us of a power-up from 0 V at full vdd:
  a development run of exactly that (uic, then on to 2 ms) has vg at 0 V, root at 0.78 to 0.87
  V and rs at 0.02 to 0.10 V at 10 us, Iref up by 20 us and vg within 20 mV of its value by
  50 us, at both ss_1v7_m40 and ss_lowrc_1v7_m40, on the old blocks as on the current ones.
- No second DC state (`python3 dev/op_states.py`, current circuit, ss_1v7_m40 and
  ss_lowrc_1v7_m40, code 0): each candidate held by .ic and released (the bias at zero current,
  vg at 0 V and at vdd, the buffer's output and nulling integrator at either rail, vbc and the
  pass gate at either rail, vct at 0.6 V) is back at vg 1.4242 V, root 0.2435 V at ss_1v7_m40
  within 2 ms, except the integrator wound to a rail, which unwinds at about 60 mV/ms and is
  within 0.5 LSB by 14.0 ms (a 20 ms run). (The held operating point is itself found by the
  homotopy, and in one of two runs the hold of vg at vdd fell back on a transient op; the
  other run held it and it came back.) .nodeset ops from the same states all converge to the
  one point. A vdd triangle (0 to 1.7 V in 15 ms and back, before the nulling pair's wells
  moved) gives one curve from 1.4 V up; below about 1.3 V the vg loop keeps two states (at
  1.2 V, vg released from 0 V stays near 0 V and from 1.0 V settles at 0.90 V; at 1.3 V both
  go to 1.235 V at ss_1v7_m40 and to within 15 mV of each other at ss_lowrc_1v7_m40, from 1.4 V
  to the same point): the slow output has no headroom there, outside the supply range, and a rising
  supply passes it. The startup bench at ss_1v7_m40 on the current circuit: 56.2 us.
- Now: every fresh op of the current circuit converges (36 at the 12 corners and crossings,
  codes 0, 128 and 255, and 12 with the pins on PWL sources: dynamic or true gmin stepping,
  development decks), and at ss_lowrc_1v7_m40 `signoff sim benches/crossings.toml biasloop
  bufloop` gives 69.3 deg and 61.6 / 106.3 deg without a transient op. The margin is that of
  the homotopy, not of the circuit: a later change may bring the turning point back, and the
  post scripts' refusal of a transient op stays the guard.
- It came back: in the whole sign-off run on the W/L 4.5/36 units (`signoff run
  signoff/elver.toml` in the working checkout, 2026-12-25 from 23:57 UTC), the transfer
  bench's operating point at tt_1v8_27, mismatch sample 5, fell back on a transient op (it
  converged with ngspice's own start-up file and failed with signoff's, `ngbehavior=hsa`), and
  the post refused it, so the dnl and line_offset rows had no figure. Fix: the transfer bench
  powers up from vdd = 0 in 10 us, whose operating point needs no homotopy, and reads code 0
  0.1 s later; the specification allows a code read from a transient ("Code sweep").
- And again with the timer's hold (a pull-down on the timer's ramp while vg is under vdd / 2):
  the bufloop bench's operating point at ss_1v7_m40, code 85, fell back on a transient op
  (both loads; `make dac CORNER=ss_1v7_m40` from a fresh clone, and the clean-clone CI run of
  commit 2f930ac, which was stopped there). In development decks with signoff's start-up file
  the same op converged by dynamic gmin stepping once the timer's nodes were given nodesets at
  their state after start-up (the ramp at vdd, the start-up output cut), and with `.option
  rshunt=1e12`; a weaker pull-down (L = 20) or no hold at all failed. Fix:
  `benches/settled.inc`, those nodesets, in the four AC benches (bufloop, biasloop, psrr,
  noise), which judge the DAC after its start-up; the op is still solved, and the posts still
  refuse a transient op.

## 17. Supply rejection of 18 to 20 dB at 100 kHz (stretch row psrr)

- Seen: `signoff sim signoff/elver.toml psrr` at the five corners: 19.3 / 19.1 / 18.4 / 19.9 /
  19.5 dB at tt_1v8_27 / ss_1v7_m40 / ss_1v7_125 / ff_1v9_m40 / ff_1v9_125 (limit 40).
- Cause (`python3 dev/psrr_paths.py`, design note "Supply rejection"): the buffer's own paths
  into vsum, where a current reaches the output through Rf whatever the loop gain. The nulling
  pair's wells on vdd carry about 1 uA/V through the 1 MOhm on sn (20.7 dB alone); the output
  device XPO (17 to 24 dB) and the fast pair's wells (24 to 26 dB) nearly cancel each other.
  The bias, the V-to-I with vg, and the switch gates stay at 38 dB or better.
- Attempts, each on a copy of elver_buf (figures in the design note): (1) the nulling pair's
  wells on its source atail: 29.8 to 38.8 dB, but atail then charges the pair's gate-to-well
  capacitance from the 28 nA tail for about 1 ms after power-up and the startup row goes to
  1.4 to 2.9 ms; (2) the wells on vdd through 2 MOhm and 5 pF, or 5 MOhm and 10 pF: 27.7 to
  34.9 or 29.1 to 39.0 dB, startup 217 to 469 us; (3) the input resistors at 4 or 10 MOhm:
  28.4 or 32.3 dB at tt; (4) 1 to 3 pF from gp to vdd: under 1 dB.
- Not fixed: the row stays a missed stretch row. Left to try: a start-up drive of the
  nulling pair's well node during the integrator's hold, and a compensation that lets XPO's
  gate follow vdd together with the fast pair's wells on its tail.

## 18. The vg loop slowed after start-up (this cut, design review R19 and R20)

- Seen: failure note 10's rise (11.47 us at ss_1v7_125 on the drawn ladder, 10.16 us at tt),
  set by vg's answer to root's dip during a full-scale step.
- Attempts, each a development copy of `elver_vi` stepped 0 -> 255 at ss_1v7_125:
  1. The whole vg loop made slow by a tail of 24 nA instead of 1 uA. At 125 C the pair's and
     mirrors' junction leakage, tens of nA, became a large share of that tail, and root sat
     off its target by several mV (the figures of those runs were not kept). Dropped: the
     loop's speed is now set at its output, and the pair keeps its 1 uA tail.
  2. The slow output as one small device a side (1/8 of a unit's W). Its mirror ratio was off
     because it sat in another model bin than the mirror's diode, so the output's two sides
     did not balance at rest. Fix: unit devices in series a side (eight then, four now; see
     6), each in the diode's bin.
  3. The start-up output's cut switches at L = 0.15 um: their leakage at ff_1v9_125 lifted
     root by 14 mV against the slow output's 60 nA. Fix: regular-VT switches at L = 1 um.
  4. With the slow output in, vg's room under vdd at the hot corners with W/L 4/36 units was
     105 mV at ss_1v7_125 and 114 mV at ff_1v9_125, where the vg loop's low-frequency gain
     fell to 6 dB and 1.9 dB (biasloop); the crossings ff_1v7_125 and ss_lowrc_1v7_125 had vg
     at its rail. Fix: units of W/L 4.5/36, whose vg is some 80 mV lower: room 186 mV and
     loop gain 25.5 dB at ss_1v7_125, 215 mV and 26.1 dB at ff_1v9_125 (`signoff sim
     signoff/elver.toml biasloop`, this cut). The price is 0.18 V of pinch-off margin at
     ss_1v7_m40 instead of 0.23 V, and 12 % more unit area (`ladder.md`).
  5. On a 1 ms vdd ramp the timer's ramp follows vdd, so the start-up output was cut as soon
     as the inverters worked (vdd 0.36 to 1.1 V) with vg near 0 V; the slow output alone then
     lifted vg. The sign-off run (2026-12-25 from 23:57 UTC) read startup 270 us at
     ff_1v9_125 (limit 100), and at ss_1v7_125 the 1 ms ramp did not finish in 90 minutes:
     after the cut at vdd 0.73 V ngspice crawled at time steps of about 1 ns (development
     deck to 0.432 ms with every node saved). Tried: (a) the ramp held at vss while vg is
     under about vdd / 2 (a long inverter on vg and a pull-down on the ramp): the crawl went
     (the 1 ms ramp at ss_1v7_125 in about a minute, startup 74 us), but ff_1v9_125 still
     read 223 us, since vg passes vdd / 2 while vdd is near 1 V; (b) besides (a), a hold from
     the loop's state (a copy of each side of the vg loop's pair compared, the ramp pulled
     down while root was more than some 15 mV under vct) and a skewed inverter (vg more than
     0.45 V under vdd): fresh operating points at ss_1v7_125 and ss_1v7_m40 failed
     (transient op, time step too small) and at ff_1v9_125 the settling bench's output was
     not settled at its end, so it was dropped; (c) (a) with the 1.5 pF of the timer cut to
     1 pF: ff_1v9_125 still 232 us. Fix: (a) with the slow output at 1/4 of a unit (four
     devices in series, 125 nA a side), which lifts vg in time: startup 63 us at ff_1v9_125
     (16 us on the 1 ms ramp) and 74 us at ss_1v7_125, the rise 7.62 us at ss_1v7_125
     (`signoff sim signoff/elver.toml startup settling biasloop --corner
     ff_1v9_125,ss_1v7_125`, development clone of this cut).
  6. The slow output at 1/4 of a unit puts the vg loop's crossover at 2.7 to 3.4 kHz at the
     hot corners (biasloop), twice that at 1/8, with the same 92 to 93 deg of margin.
- Result: in the settling note (`settling.md`), from the clean-clone run that the README names.

## 19. The full-scale fall slewed in bursts (design review R39)

- Seen: the fourth cut's settling bench. At ss_1v7_m40 the output swung between about 0.4 and
  1.2 V at about 7 MHz for 2 us after the 255 -> 0 edge, and still settled in 3.83 us, so
  settle_fall was met. Before first entering its 0.5 LSB band the fall reversed by 132 LSB
  there and 23.9 LSB at tt (settling bench, development run of this issue on commit 4132af8).
- Cause: the slew boost's gate was the flooded fold node, which integrates the pair's excess
  current. The boost came on about 100 ns after the pair turned and went off only after the
  node had been discharged, while Cf pulled vsum past vref, so the two boosts fired in turn.
  The 18 uA cap of note 5 set the relay's amplitude (26 to 32 uA were measured through the
  capped boosts at ss_1v7_m40) but not whether it ran.
- Tried: (a) no boost and no clamp: a fall reversal of 1.1 LSB at ss_1v7_m40 and the rise
  8.89 us at ss_1v7_125, since f2 flooded to 1.45 V and its cascode restarted late and kicked
  gp and gn; (b) an lvt clamp W=2 L=1 on each fold node: no bursts, but 0.25 uA at rest at
  ff_1v9_125, 10 % of the cascode's current; (c) lvt clamps W=1 L=2 alone: reversals met, but
  the rise slewed at the sink current alone (vsum 45 mV lower, vg's excursion nearly doubled,
  settle_rise 8.22 us at ss_1v7_125); (d) a rising mirror alone: 0.4 uA into gn moved vsum
  4.4 mV at rest at ff_1v9_125 and the fall's reversal rose to 1.08 LSB; (e) lvt mirrors on
  both sides: pm_buffer 52.9 deg at ff_1v9_125 with 200 pF, from the mirrors' gm at 0.4 uA.
- Fix: regular-VT diode clamps (W=1 L=2) on both fold nodes, each mirrored four times into the
  output gates (W=4 L=2), a boost that follows the pair's excess without delay. Reversals
  0.46 to 0.60 LSB rising and 0.65 to 0.93 falling at the five corners (design note
  "Slewing").

## 20. The code sweep still slower than its price (this issue)

- Seen: the transfer bench took about 68 s a sweep in the clean-clone run of 83fe9d4, 72
  core-minutes for its 70 sweeps. The aim was about 25 s a sweep.
- Tried: (a) one operating point at full vdd with the start-up timer's nodesets, instead of
  the power-up: gmin stepping "completed" on a wrong state at tt (the output at 1.621 V, root
  at 56 nV, INL 285.8 LSB), which no transient-op check would refuse; (b) one operating point
  per code in the control loop: not run, because ngspice's `op` starts again from its initial
  guesses, and a DC sweep that continues from the last code needed gmin stepping at every code
  (note 11); (c) edges of 10 ns: 3.2 times the iterations at ff_1v9_m40; (d) holds of 5 ms
  rather than 10 ms: 2 % fewer iterations, since each edge restarts the step at 0.04 ns and a
  code costs about 33 time points whatever its hold; (e) a cheaper power-up (trapezoidal, the
  default trtol, a 100 us ramp, itl4 = 40, minbreak = 2 ns): none took fewer iterations.
- Tried after the CI run of 6d8b83a (development runs, old and new deck side by side): (f) codes
  held 0.5 ms: every figure within 0.0026 LSB and 17 % fewer iterations at tt, but 2.2 times
  the iterations at ff_1v9_m40 (756 rejected steps against 155), so a loss over CI's sweeps;
  holds of 0.05 to 20 ms gave no better balance; (g) the code from smooth behavioural sources
  with no breakpoints: 2.4 to 3.1 times the iterations, because the large steps crossed the bit
  transitions, Newton failed and each failure cut the step by 8; (h) a DC sweep of the code
  in sub-steps from nodesets of every node at the end of the power-up: each sub-step still
  needed true gmin stepping, so it was stopped. After a breakpoint ngspice restarts at a tenth
  of the smaller of the last step and the gap to the next breakpoint, about 0.04 ns after a
  1 ns edge, and a step can at most double, so a code costs some 26 points at the least.
  Loading the matrix takes 71 % of a sweep's time.
- Fix, in part: codes held 10 ms after code 0's 0.1 s, device bypass and the KLU solver. A sweep
  takes about 43 % of the CPU time of the 0.1 s staircase (about 30 s on the earlier scale), and
  every figure agrees with it within 0.003 LSB. The rest of the cost is in the Newton
  iterations of each code's edge.

## 21. The start-up bench not made cheaper (this issue)

- Seen: the 1 ms vdd ramps at codes 128 and 255 take most of the bench's 19 core-minutes, at
  tt_1v8_27 and ss_1v7_125 (108 to 343 s a run). Between vdd 0.2 and 0.4 V the time step
  cycles between 1.6 and 13 ns.
- Tried: a shorter tail after the ramp (the nulling loop still moves the output by up to
  0.011 LSB at 2.5 ms, and the tail holds only about 300 of 2500 to 8900 points); itl4 = 30
  (the same points); gear integration (unfinished after 421 s); xmu = 0.4 (17 % fewer points,
  not adopted because its damping could hide ringing in a bench judged on settling).
- Left: the bench as it was. The jitter of the step sits on the kit devices' body nodes at the
  microvolt level, and its cause was not found.

