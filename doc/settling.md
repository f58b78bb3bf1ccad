# Settling: the full-scale rise, the summing node's dip and vg

An engineering note on the rows settle_rise and settle_fall (10 us each, every corner, the
drawn ladder extracted with capacitance; the aim is 8 us or less) and the three budgets that
bound the fix: vg's window, the start-up and the supply current. Design review R19 and R20
are its findings. Each figure names the run that made it. "The sign-off run" is `signoff run
signoff/elver.toml` in the working checkout on 2026-12-25 from 23:57 UTC, on an intermediate
design (W/L 4.5/36 units and the MSB shunt split, the slow output still at 1/8 of a unit and
the timer without its hold); "the budget run" is `python3 dev/settling_budget.py` of
2026-12-25 (below); "the CI run" is the clean-clone `.ci/run` on commit 83fe9d4, 2026-12-26
from 02:56 UTC, the run before the fold clamps of design review R39 (the README gives the
later run of 6d8b83a, where settle_rise reads 2.84 to 7.71 us). The result sections give the
CI run's.

## What sets the rise

A full-scale step 0 -> 255 switches 8 uA of ladder current onto vsum at once. Before the
buffer answers, vsum falls (430 mV lowest at ss_1v7_125 against 500 mV at rest, the settling
bench's `rise_vsum_min_v`), the ladder's internal nodes and root follow it down, and the
channel charge of the units (26 units of 162 um2, about 37 pF of gate at the kit's 8.9
fF/um2) moves with them. The charge that the channel gives back reaches the output through
Rf as an overshoot. vg is coupled to the same channel: it dips 51 mV at ss_1v7_125
(`rise_vg_exc_mv`, -50.9 mV). In the third cut vg's loop then answered root's dip, drove vg
45 mV above rest and added its own slow tail, which set the rise at 11.47 us (ss_1v7_125) and
10.16 us (tt, failures note 10). M2, the mirror's output device at root, is near its knee at
125 C, and root's dip takes it below: its margin at rest is 53 mV at ss_1v7_125 and 39 mV at
ff_1v9_125 (biasloop `m2_margin_v`, the sign-off run), against a dip of 45 mV (root 0.161 V
at rest, 0.116 V lowest).

Rf Cf alone sets about 3.1 us to 0.5 LSB (Rf Cf = 0.5 us, ln(512) time constants).

## The budget

Development decks (`dev/settling_budget.py`), each changing one mechanism of the DAC, most
with an ideal element standing in: a fixed source, a follower, an ideal sink or amplifier.
None of them is a design. The step is 0 -> 255, 100 us after a power-up from vdd = 0, into
100 kOhm || 50 pF, on the schematic ladder; the rise is read to 0.5 LSB of the operating
point at code 255. "fast vg" is the third cut's vg loop (the start-up output never cut).

The table below is from the budget run of 2026-12-25 on the design of commit cb139fa (units
W/L 4/36 without the MSB split, the slow output at 1/8 of a unit), at ss_1v7_125 and tt; the
rise in us to 0.5 LSB:

| change from the design | ss_1v7_125 | tt_1v8_27 |
|---|---|---|
| none (the design) | 7.57 | 4.05 |
| vg loop kept fast (the third cut) | 11.98 | 10.23 |
| fast loop cut, vg held by a fixed source through 3 kOhm | 9.41 | 6.56 |
| the same through 10 kOhm | 9.53 | 5.27 |
| the same through 30 kOhm | 8.10 | 6.16 |
| fast loop cut, vg follows vsum (ideal bootstrap) | 7.88 | 4.44 |
| fast loop, 100 pF from vg to vss | 12.26 | 4.99 |
| fast loop, M2 an ideal sink of its rest current | 12.63 | 10.36 |
| fast loop cut, M2 ideal and vg held (3 kOhm) | 6.43 | 6.01 |
| fast loop, buffer an ideal single-pole amplifier of 1 MHz | 11.79 | 10.93 |
| the same, 3 MHz | 9.81 | 8.75 |
| the same, 10 MHz | 7.26 | 6.42 |
| fast loop cut, 10 MHz amplifier and vg held | 3.23 | 2.24 |
| fast loop, units of a quarter of the area (same W/L) | 6.65 | 5.30 |
| fast loop, units of 56 % of the area | 8.77 | 7.54 |
| fast loop, drain loop 4 times slower (7.2 pF at vbc) | 12.02 | 10.17 |
| the design, drain loop 4 times slower | 8.93 | 4.38 |
| the design, drain loop 2 and 4 times faster (*) | 7.35 and 7.27 | not run |
| the design, M2 an ideal sink | 4.03 | 3.00 |
| the design, buffer an ideal 10 MHz amplifier | 3.76 | 3.14 |
| the design, units of 56 % of the area | 7.67 | 3.78 |
| the design, Cf 4.1 pF (6.1 pF) (*) | 6.99 (8.15) | not run |

(*) development decks of the same day outside the script, the same step and reading; the
script now holds these variants too.

Four lines rerun on the current design (`python3 dev/settling_budget.py --only design fast_vg
design_m2 design_amp10m`, 2026-12-26 from 02:29 UTC, commit 5daaa95: W/L 4.5/36 units, the MSB
shunt split, the slow output at 1/4 of a unit):

| change from the design | ss_1v7_125: rise (us), lowest vsum, overshoot, vg's excursion | tt_1v8_27: the same |
|---|---|---|
| none (the design) | 7.43, 430 mV, 24 mV, -51 mV | 4.20, 426 mV, 8 mV, -55 mV |
| vg loop kept fast | 13.30, 430 mV, 32 mV, -47 mV | 10.54, 427 mV, 29 mV, -50 mV |
| M2 an ideal sink of its rest current | 4.01, 426 mV, 0 mV, -60 mV | 2.93, 424 mV, 0 mV, -60 mV |
| buffer an ideal 10 MHz amplifier | 3.96, 481 mV, -1 mV, +14 mV | 3.13, 475 mV, 0 mV, -17 mV |

At ss_1v7_125 root's lowest value in the design's step lies 8 mV above M2's VDSAT at rest
(+69 mV at tt); with M2 ideal it would go 12 mV under it. The lowest vsum was about 430 mV in
every line with the design's buffer; the lowest root
came within 5 mV of M2's VDSAT at rest at ss_1v7_125. Cf 4.1 pF deepens vsum's dip and
overshoots 32 mV. `dev/settling_budget.py` holds these variants (the units' lines now at the
product's W/L 1/8) for a rerun on the current design.

Reading:

- vg's loop was the largest single term: the design gains 4.4 us at ss_1v7_125 and 6.2 us
  at tt over the fast loop (5.9 and 6.3 us on the current design). The ideal alternatives (vg held through a
  few kOhm, vg bootstrapped to vsum, 100 pF on vg) buy less than the slow loop does, and each
  costs a reservoir or a follower that the design does not have.
- M2's knee is the next term: the design with M2 an ideal sink of its rest current gains
  3.5 us at ss_1v7_125 (7.57 -> 4.03) and 1.1 us at tt. An M2 with more margin at 125 C needs root higher (less drop over the
  ladder, more INL per mV of line offset, `ladder.md`) or M2 wider (more gate on din and a
  slower V-to-I loop); neither is taken here.
- The buffer's speed: a 10 MHz single-pole amplifier with the design's vg gains
  3.8 us at ss_1v7_125 and 0.9 us at tt. The buffer's crossover can only grow within its current: code 0 with
  200 pF at ff_1v9_125 has 56.0 deg (the sign-off run's pm_buffer), so about 1.2 times
  today's crossover at the same 50 deg margin, worth well under a microsecond.
- The unit area: with the design's vg loop, units of 56 % of the area gain 0.3 us at tt and
  lose 0.1 us at ss_1v7_125; with the fast loop a quarter of the area gained 5.3 us at
  ss_1v7_125. The ladder sweep's mismatch run (below) shows what the area buys.
- Cf: 4.1 pF and 6.1 pF (MIM 45 x 45 and 55 x 55 against 50 x 50) give 6.99 and 8.15 us at
  ss_1v7_125; 4.1 pF would take 0.6 us at the price of a deeper dip and 32 mV of overshoot,
  and the buffer's phase margin was sized with 5.05 pF, so Cf stays.
- The drain loop: 4 times slower (7.2 pF at vbc) costs 1.4 us at ss_1v7_125; 2 and 4 times
  faster gain 0.2 and 0.3 us, not worth its margin (78.5 deg at ss_1v7_125, biasloop).

## Unit area against DNL

`make ladder-sweep` (the ladder alone, `build/ladder_sweep/area.csv`, 30 fixed-seed samples
at tt_mm, W/L 1/8 as the product's; run of 2026-12-26 from 00:41 UTC on this ladder):

| unit | area | worst DNL of 30 | mean | sigma |
|---|---|---|---|---|
| 2 x 16 (one device) | 32 um2 | 0.29 | 0.14 | 0.058 |
| 3 x 24 (2 x 12) | 72 um2 | 0.22 | 0.10 | 0.050 |
| 4 x 32 (2 x 16) | 128 um2 | 0.23 | 0.12 | 0.043 |
| 4.5 x 36 (2 x 18), the product | 162 um2 | 0.23 | 0.13 | 0.039 |
| 5 x 40 (2 x 20) | 200 um2 | 0.24 | 0.14 | 0.037 |
| 6 x 48 (3 x 16) | 288 um2 | 0.19 | 0.12 | 0.035 |

The worst DNL of the ladder alone hardly moves with area at W/L 1/8: its mean (0.10 to 0.14
LSB) is mostly the ladder's systematic DNL at tt with root at 0.20 V, and sigma falls only
from 0.058 to 0.035 LSB. A smaller unit would buy settling (the budget's unit lines) at a
small cost in DNL, and it would move vg (the window below); it is not taken in this cut,
because vg's window, not the rise, is now the tighter constraint.

## The fix chosen

1. **vg's loop slow after start-up** (`design.md`, V-to-I, "vg loop"): a slow output of 1/4
   unit always on and the start-up output cut by a timer, so that vg floats on the units' gate
   capacitance through a step and the loop does not answer root's dip.
2. **Units of W/L 4.5/36** in place of 4/36, for vg's room (the window below).
3. **The timer's ramp held while vg is under about vdd / 2, and the slow output at 1/4 of a
   unit** (the start-up budget below).

Result (the CI run, drawn ladder extracted with capacitance):

| corner | rise (us) | fall (us) | rise after the long hold (us) | lowest vsum in the rise (mV) | vg's excursion in the rise (mV) |
|---|---|---|---|---|---|
| tt_1v8_27 | 4.31 | 3.05 | 4.40 | 427 | -54.4 |
| ss_1v7_m40 | 3.23 | 3.82 | 3.21 | 424 | -54.7 |
| ss_1v7_125 | 7.62 | 4.09 | 7.60 | 430 | -50.6 |
| ff_1v9_m40 | 2.77 | 2.27 | 2.80 | 427 | -53.6 |
| ff_1v9_125 | 5.22 | 2.40 | 5.12 | 427 | -52.2 |

The rise is met at every corner with 2.38 us of margin and within the 8 us aim; the summing
node's dip (some 70 mV) is as before, since neither the buffer nor Cf changed: the budget
shows that vg's answer, not the dip, was the term to cut.

## Attempts

Three recorded attempts of this redesign, each with its rise at ss_1v7_125 on the drawn
ladder:

1. The third cut's fixes (failures note 10: a faster buffer, a slower drain loop, fewer
   output devices on vg, a replica-closed vg loop, larger Cf): 11.07 to 14.25 us.
2. The slow vg loop with W/L 4/36 units (`signoff sim ... settling`, 2026-12-25, commit
   105836e): 7.74 us, but the vg loop kept only 6 dB of gain at ss_1v7_125 and 1.9 dB at
   ff_1v9_125, where vg sat 105 and 114 mV under vdd.
3. The slow vg loop with W/L 4.5/36 units and the MSB shunt split (R22): 7.64 us in the sign-off
   run, with the loop's gain 25.5 dB at ss_1v7_125 and 26.1 dB at ff_1v9_125.

## The vg window

vg must be high enough at the cold corners that the units' pinch-off stays above the lines
(the transfer bench's `pinchoff_margin_v`), and low enough at the hot corners with 1.7 V that
its driver (the slow output's PMOS stack, and the start-up output while it runs) keeps the
loop out of its rail. At rest (biasloop, the CI run):

| corner | vdd | vg | room under vdd | vg loop's gain at 1 Hz | its phase margin, crossover | M2's margin |
|---|---|---|---|---|---|---|
| tt_1v8_27 | 1.8 V | 1.502 V | 298 mV | 38.5 dB | 90.5 deg, 4.6 kHz | 118 mV |
| ss_1v7_m40 | 1.7 V | 1.423 V | 277 mV | 40.3 dB | 90.3 deg, 6.1 kHz | 176 mV |
| ss_1v7_125 | 1.7 V | 1.512 V | 188 mV | 25.7 dB | 92.5 deg, 3.4 kHz | 52 mV |
| ff_1v9_m40 | 1.9 V | 1.479 V | 421 mV | 41.7 dB | 90.3 deg, 6.6 kHz | 161 mV |
| ff_1v9_125 | 1.9 V | 1.681 V | 219 mV | 25.6 dB | 92.8 deg, 2.7 kHz | 38 mV |

(the CI run's biasloop bench; with W/L 4/36 units the room was 105 mV and the gain 6 dB at
ss_1v7_125, 114 mV and 1.9 dB at ff_1v9_125.) At 1.7 V the output rows are also judged at
every corner: full scale 1.4932 to 1.4962 V in the CI run.

At the crossings (`make crossings`, 2026-12-26 from 02:28 UTC, `crossings.md`): vg keeps 144
to 472 mV of room and the loop 24.9 to 43.1 dB of gain at five of the seven; at ff_1v7_125
and ss_lowrc_1v7_125 (hot, 1.7 V, low sheet resistance) vg sits 82 and 43 mV under vdd and the
loop's gain is under one (-5.4 and -11.4 dB), while the drain loop holds the mirror's ratio
(-0.29 and -0.15 %, M2 18.5 and 8.3 mV in saturation) and the output windows hold (full scale
1.4932 and 1.4948 V). The cold pinch-off floor: the least pinch-off margin over the lines is
0.157 V at ff_highrc_1v7_m40 (transfer bench), where the systematic DNL is 0.37 LSB, so the
window has no room left at either end for a lower vg than W/L 4.5/36 gives.

What each option is worth in vg at ss_1v7_125 (ladder sweep and development runs):

- Unit W/L 4/36 -> 4.5/36: vg about 80 mV lower at the hot corners (room 105 -> 186 mV at
  ss_1v7_125, 114 -> 215 mV at ff_1v9_125, biasloop); pinch-off margin at ss_1v7_m40 0.23 ->
  0.18 V (ladder sweep corners part: INL 0.14 and systematic DNL 0.23 LSB there, ladder
  alone).
- The root target: every 10 mV lower at 125 C lowers vg by about 10 mV (the gate-drive table
  of `ladder.md`: vg 1.45 -> 1.50 V moves root 0.184 -> 0.204 V at tt) and costs drop-related
  INL at 0 mV of line offset below 0.16 V of root.
- Units of nfet_01v8_lvt would lower vg by the VT difference, some 0.1 to 0.15 V; the
  specification names nfet_01v8 for the units, so it is not taken.
- A driver that reaches nearer vdd (fewer stacked PMOS in the slow output) gains tens of mV
  at the hot crossings; not taken in this cut (design review, the reviewer's finding on vg's
  headroom at the crossings).

## The start-up budget

No vg reservoir: 100 pF from 0 V at the driver's few uA takes about 50 us and 300 pF more
than 100 us, against the start-up row's 100 us; the slow loop does what a reservoir would
have done during a step, without the charge. The start-up output (2 uA a side at rest) brings
vg up within a few microseconds of the bias; the timer (24 nA into 1 pF, three inverters)
cuts it 30 to 65 us after it is released. Its ramp is held at vss while vg is under about
vdd / 2, so that a slow vdd ramp does not cut the start-up output at 0.7 V, and a dip that
takes vg that far down re-arms it. Without the hold, a 1 ms ramp cut the start-up output at
vdd 0.36 to 1.1 V with vg near 0 V, and the slow output alone then took up to 270 us after
the ramp to bring vg up at ff_1v9_125 (the sign-off run's startup bench, limit 100 us). With
the hold, vg still passes vdd / 2 while vdd is near 1 V, so the cut still comes during the
ramp; the slow output at 1/4 of a unit (125 nA a side, twice the 1/8 of the first slow cut)
then lifts vg in time: 63 us at ff_1v9_125 against 223 us at 1/8 (failures note 18).

Result (the CI run): the start-up row 46.6 to 73.6 us over the five corners, 10 us and 1 ms
ramps at codes 0, 128 and 255 (ff_1v9_125 63.4 us, where the first slow cut read 270 us), and
47.5 to 78.1 us at the seven crossings (`crossings.md`).

## Supply current

idd at tt_1v8_27, code 128: 104.34 uA in the CI run (limit 120), so some 15.7 uA are
left. The slow output takes 125 nA a side and the timer 24 nA; the start-up output's 2 uA a side
stop when it is cut.
