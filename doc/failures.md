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
