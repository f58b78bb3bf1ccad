# Design notes

These notes hold the derivations behind the sizes in `ip/`. The netlists keep a short reason
beside each device; the longer argument is here. Table values are from `make tables`
(build/tables, gm/ID and speed of each device at tt, ss and ff). Figures name the bench or
make target that gave them.

## Top level and wire loads

`elver_dac` wires the six leaf blocks. Iref = vset / Rset flows from the lines into the
ladder and out of its root into the V-to-I's mirror. Bit k steers Iref x 2^k / 256 to vsum,
the rest to the dump line, and the buffer holds vsum at vref, so
out = vref + Rf x Iref x code / 256 with Rf / Rset = 5/3.

Until a block is drawn, the long and high-impedance nodes between blocks carry estimated
wire loads in `elver_dac.spice`, each from a route length at about 0.1 fF/um of met2 over
substrate plus its vias. The ladder is drawn, and the DAC's benches simulate its extracted
netlist, so its own wiring no longer appears as a wire load.

| node | route | load |
|---|---|---|
| vsum | buffer input to the ladder's lines and the Rf array, about 0.5 mm | 50 fF |
| vg | vg driver to the ladder's gate ring, about 0.3 mm | 30 fF |
| root | the ladder's root track to the mirror's output device, about 0.3 mm | 30 fF |
| rs | pass device to the Rset array, about 0.3 mm | 30 fF |
| gp, gn (buffer) | floating class-AB pair to the output devices | see the buffer |

## Ladder

The region, unit length, gate drive, switches, line offset and area are argued in
`ladder.md` from `make ladder-sweep`. In short: 26 units of two nfet_01v8 W=4.5 L=18 in
series (W/L 4.5/36, 162 um2), all gates on vg and bodies on vss, pinch-off above the lines at
every corner. W/L 4.5/36 rather than 4/36 puts vg some 80 mV lower, so that the vg loop keeps
its gain at the hot corners with 1.7 V (`settling.md`, "The vg window"). The MSB shunt is two series elements (R + R, four units), so that no unit takes
the whole drop to root (design review R22). Switches nfet_01v8 L=0.15 between each shunt's
drain and the lines, driven rail to rail, are W=40 at the MSB and halve with the bit down to
W=10, so that their leakage at 125 C scales with the bit. The termination carries Iref / 256
and has no switch. Junction areas assume no shared diffusion (ad = as = W x 0.29 um).

## Switch drivers

Each bit's pair of switch gates comes from `elver_drv_bit`, with bn = NOT b:

- s = NAND(bn, sbd) = b OR NOT sbd
- sb = NAND(b, sd) = bn OR NOT sd

where sd and sbd are s and sb through two slow inverters (L = 0.5 um). When b rises, s rises
at once through bn and sb falls only once sd has risen. When b falls, sb rises at once and s
falls only once sbd has risen. Each NAND output can be low only while the other output,
delayed, is high, so both gates are never low together: the pair makes before it breaks
(design review R2). The driver bench measures the overlap at every crossing of every bit,
with the ladder's switches as the load.

## Resistor network

Rset and Rf come from one res_high_po unit, W=2.85 L=175 (499 um2, about 20.1 kOhm at tt,
325 Ohm/sq in the combined library; 22.2k at high R and -40 C, 18.2k at low R and 125 C,
+540 ppm/K). Rset is three units in series and Rf five, so Rf / Rset = 5/3 by unit count
and full scale does not follow the sheet resistance. Mismatch is 2.06 %um / sqrt(W L) =
0.092 % a unit, and Rf / Rset has sigma 0.092 % x sqrt(1/5 + 1/3) = 0.067 %, 3 sigma 0.20 %
against the 0.3 % of the output budget. The array holds the units in one row with a dummy at
each end, D B A B B A B A B D (A Rset, B Rf), which puts the centroids of A (4.67) and B
(4.40) within 0.3 of a pitch. Each unit is its own instance so that each draws its own
mismatch.

## V-to-I

`elver_vi` forces vset at rs, the top of Rset, and mirrors Iref into the ladder's root. It
also sets the ladder's gate voltage vg and holds root on a voltage that falls with
temperature.

- **V-to-I loop.** An OTA with an nfet_01v8_lvt pair (320 um2 a device, sigma(dVT) 0.43 mV,
  0.07 % of vset) drives the gate pg of the pass device. The pass device and its copy are
  each two pfet_01v8_lvt W=60 L=20 in series (gm/ID about 4 at 10 uA, 2400 um2 a side,
  0.13 % copy-to-pass current). Their 20 pF at pg is the loop's dominant pole.
- **Mirror.** M1 and M2 are nfet_01v8 W=240 L=20 (4800 um2, 0.14 % of the ratio at gm/ID
  20), with VDSAT 0.12 V at ff_1v9_125 and 0.07 V at -40 C. M2's gate is din itself: a
  series resistor in the gate line adds 4kTR x gm2^2 below its corner.
- **Root target.** XNCT, an nfet_01v8 W=160 L=1 fed 1 uA, works in deep weak inversion, where
  its VGS falls most steeply with temperature. A follower puts that VGS across Rc
  (res_high_po 0.35/520) and the current is copied 1:1 into Rr (0.35/249), so
  vct = VGS x Rr / Rc, independent of the sheet resistance: about 0.24 V at -40 C, 0.20 V at
  27 C and 0.15 V at 125 C, the root that the ladder needs (`ladder.md`). 10 pF on vct
  filters its noise.
- **vg loop.** A PMOS lvt pair in weak inversion compares root with vct and drives vg
  through a push-pull output in two parts that share the pair and its mirrors. The start-up
  output has four unit devices a side (2 uA a side at rest) and brings vg up within a few
  microseconds of the bias. A timer (24 nA into 1.5 pF and three inverters) cuts both sides
  of it at their sources 30 to 65 us after vg is up: its ramp is held at vss while vg is under
  about vdd / 2, so that a slow vdd ramp does not cut the start-up output at 0.7 V with vg
  still near 0 V (a 1 ms ramp did, and the simulation of it at ss_1v7_125 then crawled at
  nanosecond steps), and a supply dip that takes vg down re-arms it. From then on only the slow
  output drives vg: four unit devices in series a side, 1/4 of a unit, 125 nA at rest, so
  that the loop's gain-bandwidth falls 16 times (crossover 2.7 to 3.4 kHz at the hot corners,
  biasloop); at 1/8 of a unit it could not lift vg in time after a 1 ms vdd ramp at
  ff_1v9_125, where vg's rest lies near vdd. During
  a code step vg then floats on the units' 28 pF of gate and follows the channel, and the
  loop does not answer root's dip, which had set the full-scale rise (`settling.md`). The
  cut switches are regular-VT devices with L = 1 um: with L = 0.15 um their leakage at
  ff_1v9_125 lifted root by 14 mV against the slow output's 60 nA (then 1/8 of a unit).
- **Drain loop.** A symmetrical lvt OTA compares M1's drain x1 with root and drives the
  cascode gate vbc, with 1.8 pF at vbc. M1 and M2 then share one VDS even where root leaves
  saturation at 125 C (design review R15). The transfer bench prints M2's VDS - VDSAT.

The biasloop bench breaks every loop of the bias blocks by double injection: the V-to-I
loop, the vg loop, the drain loop, the root target's follower loop, and elver_bias's VGS/R
loop. It also prints the beta multiplier's positive return ratio, which must stay below one.

## Bias

`elver_bias` sums two self-biased 1 uA loops: a beta multiplier in weak inversion
(IP = n UT ln 4 / R1, rising with temperature) and a VGS/R loop (IC = VGS / R2, falling),
both over res_high_po, so that the sum is nearly flat over temperature and follows the sheet
resistance. It sinks 2 uA for the buffer (ib) and 1 uA for the V-to-I (ib_vi). 0.8 pF at b
gives the VGS/R loop its phase margin (it had 48 to 53 deg at a 12 to 17 MHz crossover
without it). A start-up string of four pfet_01v8 W=0.5 L=20 pulls both PMOS gate lines down
until both loops run. The startup bench runs vdd ramps of 10 us and 1 ms at every corner,
and the planted fault `no_startup` (the start-up devices removed) must fail it.

## Buffer

`elver_buf` is a two-stage Miller amplifier, with a PMOS lvt input pair, a folded summing
stage with a floating class-AB control pair and a push-pull output, plus a slow
offset-nulling loop around it (a composite amplifier).

- **Fast path.** The pair is pfet_01v8_lvt W=160 L=4 (640 um2, 1.5 pF on vsum) with a 12 uA
  tail, sized for the gain-bandwidth that code 255 needs: below pinch-off the ladder hangs
  its units' channel charge on vsum through their resistance (7.3 pF at code 85, 12 to 24 pF
  at code 255), so the noise gain near crossover is 4 to 5 at code 255. The pair's offset is
  left to the nulling loop. The output stage carries about 40 uA (replica ratios 30 and 32),
  so gm_p + gm_n is about 1.4 mS at tt for the output pole with 200 pF. Miller compensation
  is 5.05 pF with 33 kOhm from each output gate. A larger zero resistor lifts the loop gain
  above 0 dB again near 10 MHz with 10 pF at ss_1v7_m40.
- **Feedback capacitor.** Cf = 5.05 pF (Rf Cf = 0.5 us) meets the ladder's capacitance at
  code 255. Cf of 2.2 pF let the rise overshoot by 80 to 100 mV, and 4.1 and 6.1 pF both
  settled slower at ss_1v7_125.
- **Offset-nulling loop.** 1 MOhm res_high_po resistors on inn and inp feed a large slow pair
  of pfet_01v8 (8000 um2 a side in four devices, A_VT 5.86 mV um, 28 nA tail). Its load is a
  mirror of 16 series nfet_01v8 W=1 L=20 a side (gm/ID 9 against the pair's 21, so the load's
  mismatch enters at about 0.4 of its sigma). A 20 pF integrator across the mirror drives a
  correction pair (1 uA tail) into the fold nodes, with a range of about +-11 mV at the input
  and 0.1 times the fast pair's gm. The loop suppresses the fast path's offset about 19
  times, with its unity gain at 120 to 240 Hz. The 1 MOhm resistors keep the pair's 14 pF of
  gate off vsum above about 11 kHz. The slow pair is regular-VT: a pfet_01v8_lvt pair at
  28 nA sat in triode above its load at 125 C. Its wells on vdd are the largest supply path
  (see "Supply rejection").
- **Power-up.** The nulling amplifier's own branches carry 14 nA, so its nodes nul and nd take
  about 150 us to come up. A free integrator wound up meanwhile and took 1.47 ms to bring
  the output within 0.5 LSB at tt (startup bench). From a cold start (an empty ramp) the
  integrator is therefore held shorted until the bias has run for about 1.2 ms: a ramp of
  about 5 nA (six of the timer's W=0.42 L=20 devices in series, XPB / 70 each) into 8 pF,
  and an inverter. Nothing discharges the ramp while vdd is off, so a restart after vdd has
  been off for 20 to 200 us fails the start-up row at ss_1v7_m40 (design review R28). A
  release after 200 us (one timer device, 28 nA) came while a 1 ms vdd ramp was still rising,
  and the integrator wound up again (startup bench, 818 to 2151 us). Until the release the
  output sits at the fast path's own offset, which is within 0.5 LSB without mismatch
  (startup row, 41 to 55 us on the 10 us ramps). In a part whose fast pair has a large random
  offset, the nulling loop takes of the order of 1.2 ms plus its 1.3 ms time constant to
  remove it: the startup row is judged at the corners without mismatch.

## Slewing

A full-scale step overdrives the fast pair. Its whole tail goes to one side, and one fold node
receives about 4 uA more than its sink takes, so the cascode above it turns off and the node
rises until something takes the excess.

In the fourth cut that node rose to the tail (f2 at 1.2 V, ss_1v7_m40) and turned on a slew
boost (XSB1 or XSB2, each capped at about 18 uA) that added its current at the output
devices' gates. The falling step then slewed in bursts (the plot's left half). The boost's gate
was the fold node itself, which integrates the pair's excess current on its own capacitance,
so the boost came on about 100 ns after the pair turned and went off only once the node had
been discharged again. While it was on the output fell at 3 to 4 V/us, and Cf pulled vsum past
vref within that delay. The other fold node then flooded and the other boost fired. The two
boosts took turns at about 7 MHz for 2 us, with vsum between 328 and 768 mV, gp and gn
swinging 0.6 V and XPO and XNO cut off in turn (peaks of 1.4 and 0.9 mA), until the error was
too small to overdrive the pair. The cap sets the amplitude of this relay but not whether it
runs, and the first cut's relay (failure note 5) was the same mechanism without it. The rise
had the same loop on one side: XSB1 switched at about 12 MHz with f1 near its threshold and
the output reversed 35 mV at ss_1v7_m40.

The buffer now has no switched boost. A diode (nfet_01v8 W=1 L=2) on each fold node takes the
excess at 0.74 to 0.78 V, so the pair stays saturated and the cascode conducts again some
20 ns after the pair turns. A device four times the diode's size mirrors that current into the
output gates (gn on the rise, m on the fall). This boost is proportional to the pair's excess
and follows it without delay, so it cannot hold itself on after the pair has turned. Both
steps reach their band without a reversal of the buffer's own (the plot's right half).

The relay needs a delay between the pair's turn and the boost's, and no node now integrates
the excess, so the cure does not rest on a corner's speed or threshold. The clamped fold node
sits between 0.74 and 0.78 V at every corner, and the mirrors' gates are that node. The settling bench read reversals of 0.46 to 0.60 LSB on the
rise and 0.65 to 0.93 LSB on the fall at the five corners, and 0.47 to 0.48 and 0.72 to 0.73
LSB at the two cold crossings where the relay was strongest (ss_1v9_m40 and ff_1v7_m40), on
the extracted ladder (`signoff sim ... settling`, development runs of this issue). The sign-off
run's figures are in the README's table.

At rest the mirrors carry at most 0.06 uA (ff_1v9_125, where the fold nodes sit at 0.35 V).
Their gm adds to the fast path's, and lvt mirrors, with 0.4 uA there, cost 3.7 deg of phase
margin at 200 pF (52.9 deg). Both sides are mirrored so that the rest currents cancel. A
rising mirror alone moved vsum 4.4 mV at rest at ff_1v9_125 and raised the fall's reversal to
4.2 mV.

What the settling bench still reads as a reversal, 1.8 to 3.6 mV in the first 30 ns after
the code edge, is not the buffer's. When the ladder's current leaves vsum on the falling edge,
vsum jumps about 37 mV before the buffer answers, and Cf couples that jump to the output
across its 50 pF (about 5 / 55 of it). It is the same before and after the change and leaves
0.07 LSB of margin to the 1 LSB row at ff_1v9_125.

lvt clamps without mirrors (commit 7f71e69) also removed the bursts, but the rise then slewed
at the sink current alone. vsum dipped about 45 mV further, vg's excursion nearly doubled,
the rise's overshoot doubled (54 against 25 mV at ss_1v7_125) and settle_rise grew to
8.22 us at ss_1v7_125. With the mirrors these return to the fourth cut's values.

The settling bench at each corner, before (the fourth cut), with clamps alone, and with
clamps and mirrors (the design), reversals in LSB and times in us:

| corner | reversal rise | reversal fall | settle_rise | settle_fall | lowest vsum on the rise (mV) | vg's excursion on the rise (mV) |
|---|---|---|---|---|---|---|
| tt_1v8_27 | 0.52 / 0.52 / 0.53 | 23.9 / 0.77 / 0.78 | 4.31 / 4.83 / 4.39 | 3.05 / 2.66 / 3.00 | 427 / 378 / 422 | -54 / -99 / -63 |
| ss_1v7_m40 | 9.07 / 0.48 / 0.48 | 132.0 / 0.64 / 0.65 | 3.23 / 4.98 / 3.12 | 3.82 / 3.41 / 3.74 | 424 / 376 / 424 | -55 / -101 / -59 |
| ss_1v7_125 | 0.59 / 0.59 / 0.60 | 3.86 / 0.79 / 0.80 | 7.62 / 8.22 / 7.71 | 4.09 / 3.71 / 4.04 | 430 / 386 / 422 | -51 / -86 / -59 |
| ff_1v9_m40 | 6.76 / 0.46 / 0.46 | 40.8 / 0.76 / 0.77 | 2.77 / 3.28 / 2.84 | 2.27 / 1.90 / 2.22 | 427 / 375 / 425 | -54 / -104 / -60 |
| ff_1v9_125 | 0.58 / 0.58 / 0.58 | 0.92 / 0.91 / 0.93 | 5.22 / 5.79 / 5.32 | 2.40 / 1.91 / 2.34 | 427 / 382 / 417 | -52 / -91 / -63 |

A rise that overshoots passes the 0.5 LSB band quickly, often between two samples 20 ns
apart, and the reversal reading takes such a pass as an entry into the band. Without that,
the clamps' 39 mV overshoot at ff_1v9_m40 read as a reversal of 9.4 LSB.

![Full-scale fall at ss_1v7_m40](plots/buffer_fall.png)

## Operating points

The DAC has one DC state in its supply range (design review R23). Held in each candidate second
state and released (elver_bias at zero current, vg at 0 V or at vdd, the buffer's output and its
nulling integrator at either rail, the drain loop's and the pass device's gates at either rail,
the root target high), it returns to the same operating point at ss_1v7_m40 and at the crossing
ss_lowrc_1v7_m40 (`python3 dev/op_states.py`); an integrator wound to a rail takes up to about
14 ms to unwind. At 1.2 V, outside the range, the vg loop has two states (vg near 0 V, or held
near vdd less 0.3 V) because its slow output has no headroom; from 1.3 V up both return to one
(at 1.3 V within 15 mV after 3 ms, from 1.4 V exactly), and a rising supply passes through (a 15 ms vdd triangle, and the startup bench: 56 us
at ss_1v7_m40). The fresh operating points that fell back on a transient op (failure note 14,
the crossing's AC benches with vg at 0 V) are the simulator's: ngspice's gmin and source
stepping meet a turning point of their homotopy path near 5e-7 S of shunt on every node, where
the shunts starve the nA-level nodes (the bias lines, the buffer's release timer, the mirror
under the drain loop), and its transient op is only the first 10 us of a power-up, before the
V-to-I has come up. Whether a given deck converges turns on details that change nothing in the
circuit (failure note 16). Every fresh operating point of the current circuit converges by gmin
stepping at the five corners and the seven crossings, and the post scripts still refuse any
transient op.

## Supply rejection

The psrr bench puts 1 V of ripple on the one vdd. `python3 dev/psrr_paths.py` copies
elver_dac's top with a supply of its own for each block and, inside a copy of elver_buf, for
each group of devices that meets vdd (by source or by well), ripples one at a time with the
others clean, and adds the output's phasors back up to the bench's figure. At 100 kHz, in dB
(the output's phase) (`python3 dev/psrr_paths.py --corner tt_1v8_27 ss_1v7_125 --code 128
255`, schematic ladder):

| supply rippled | tt, code 128 | tt, code 255 | ss_1v7_125, 128 | ss_1v7_125, 255 |
|---|---|---|---|---|
| elver_bias | 67.5 (+16) | 64.8 (+29) | 64.3 (-6) | 61.8 (+5) |
| elver_vi (vg, Iref, the root target) | 67.3 (-47) | 50.4 (-121) | 59.6 (-50) | 41.2 (-124) |
| elver_drv (the switch gates onto vsum) | 49.1 (-114) | 39.4 (-116) | 48.4 (-121) | 38.4 (-127) |
| the code pins' logic | 165 | 156 | 137 | 127 |
| elver_buf: ib diode and the sources gated from ib | 71.1 (-16) | 72.2 (+26) | 68.4 (-27) | 67.9 (+27) |
| elver_buf: fast input pair's wells | 25.7 (-114) | 25.6 (-116) | 24.5 (-123) | 24.2 (-128) |
| elver_buf: fold's top mirror | 54.4 (-167) | 52.7 (-161) | 52.8 (-165) | 49.7 (-158) |
| elver_buf: class-AB replica | 59.7 (-96) | 52.0 (-94) | 52.0 (-106) | 46.2 (-100) |
| elver_buf: output device XPO | 24.1 (+80) | 22.0 (+86) | 21.2 (+78) | 17.1 (+84) |
| elver_buf: nulling pair's wells | 20.7 (+165) | 20.6 (+163) | 20.8 (+155) | 20.5 (+150) |
| elver_buf: correction pair's wells | 72.9 (-9) | 70.9 (-3) | 73.7 (-9) | 70.2 (-3) |
| all (the psrr bench) | 19.4 (+162) | 18.2 (+159) | 18.4 (+146) | 15.6 (+136) |

The path is the buffer's own, and it reaches the output through vsum, where a current costs
Rf || Cf (95 kOhm at 100 kHz) whatever the loop gain: 40 dB allows 1 uA of ripple current per
10 V, 0.17 pF of effective capacitance from vdd to vsum. The bias, the V-to-I (vg and Iref)
and the switch gates stay at 38 dB or better; the ladder's gates are not the path.

1. The nulling pair's wells (0.09 V/V at every corner and code): the weak-inversion pair's
   gates sn and sp follow its wells, and so vdd, at 0.98 V/V above a few kHz, and sn's 1 MOhm
   to vsum carries about 1 uA/V into it.
2. The output device XPO (0.06 to 0.14 V/V, worst at code 255 and hot): its VSG takes the
   ripple, and the loop's gain at 100 kHz (crossover 0.6 to 1.8 MHz at code 128, bufloop)
   leaves the rest.
3. The fast pair's wells (0.05 V/V): the tail follows vdd through the wells and the pair's
   gate capacitance puts it on vsum. Its phase is nearly opposite to XPO's, so the two cancel
   to about 0.02 V/V.

Options tried on development copies of elver_buf (none in the design; no current added):

| change | psrr bench at tt / ss_1v7_m40 / ss_1v7_125 / ff_1v9_m40 / ff_1v9_125 (dB) | cost |
|---|---|---|
| none | 19.3 / 19.1 / 18.4 / 19.9 / 19.5 | |
| nulling pair's wells on its source atail | 35.9 / 34.5 / 29.8 / 38.8 / 35.5 | startup 2242 and 2932 us |
| nulling pair's wells on vdd through 2 MOhm, 5 pF to vss | 31.8 / 32.4 / 27.7 / 34.9 / 30.9 | 700 + 2500 um2; startup 217 and 257 us |
| the same through 5 MOhm, 10 pF | 34.8 / 34.5 / 29.1 / 39.0 / 33.9 | 1750 + 4900 um2; startup 390 and 469 us |
| 1 MOhm input resistors to 4 MOhm (10 MOhm) | 28.4 (32.3) at tt, 25.5 (28.0) at ss_1v7_125 | +1050 (+3150) um2 a side; the pole of the resistor and the pair's gate 4 (10) times lower; bufloop and startup not run |
| 1 to 3 pF from gp to vdd, with the wells on atail | +0.3 to +0.9 | |
| fast pair's wells on its tail, with the nulling wells on atail | 24.6 at tt, 21.8 at ss_1v7_125 | |

`signoff sim signoff/elver.toml psrr` at the five corners on each copy (drawn ladder), except the
resistor, capacitor-to-vdd and fast-pair rows (`dev/psrr_paths.py`'s decks, code 128); startup is
`signoff sim signoff/elver.toml startup` at tt_1v8_27 and ss_1v7_m40 (limit 100 us; 56 us at
ss_1v7_m40 as the circuit stands).

- Wells on atail removes path 1 at no area and no current; settling at ss_1v7_125 goes from
  7.64 to 7.88 us (rise) and 4.09 to 4.36 us (fall), the buffer's worst margin from 56.05 to
  55.65 deg (ff_1v9_125, 200 pF), noise at tt from 201.9 to 202.3 uVrms, and VSD over the load
  at 125 C from 0.41 to 0.30 V. But the pair's gate-to-well capacitance then hangs on atail,
  which the 28 nA tail charges in about 1 ms after power-up (0.52 V at 10 us, 1.27 V at 1 ms,
  tt), and the charging current flows through sn's 1 MOhm into vsum: the output sits 1.5 to
  2 mV off until then and the integrator's release (about 1.2 ms) meets an amplifier not yet
  balanced. The startup bench gives 2242, 2932, 2275 and 1442 us at tt_1v8_27, ss_1v7_m40,
  ff_1v9_m40 and ff_1v9_125 (ss_1v7_125 did not finish within signoff's 30 minutes).
- The filtered well keeps the pair's DC bias, but its gates ride on the well as it charges
  through the resistor after the ramp, and sn's 1 MOhm carries that into vsum.
- In each option that removes path 1, the pair's gate-to-well capacitance ends on a node that
  settles well after vdd does, and the startup row pays for it. What would take both is a well that is quiet at 100 kHz and
  settled within a few us of the ramp (atail or a filtered well driven hard during the
  integrator's hold, the hold's own signal cutting the drive), or a nulling input that does
  not return the pair's gate current into vsum.

What is left once path 1 is gone is paths 2 and 3 and their cancellation, which moves with the
corner and the code (22.2 dB at ss_1v7_125, code 255, wells on atail). 40 dB at code 128 needs
both gone together (41.4 dB at ss_1v7_125 and 44.6 dB at tt with every other path left; 31 to
35 dB at code 255, where the switch gates and the V-to-I then lead): a compensation that leaves
XPO's gate free to follow vdd (the Miller capacitors returned into a cascode node rather than
onto gp and gn) and the fast pair's wells on its tail.

## Verilog-A model

`model/elver_dac.va` stands for the whole DAC in system simulations. Its static transfer is
out = vref + offset + the sum of the eight bit weights of the code, each pin read through a
tanh threshold at vdd / 2; the weights come from the transistors' operating points at codes
0, 1, 2, 4 ... 128 (and 255 as a check), so they carry the INL and DNL.

The dynamics are an internal node y with dy/dt = rate tanh(error / (rate tau)): a pole tau for
small errors and a slew limit for large ones, rate blending smoothly between the rise and
fall slew by the error's sign, and tau moving linearly with the code from tau_zero to
tau_full, because the ladder's channel charge on vsum grows with the code. The fall ends at
code 0, where the ladder adds nothing to the output, so slew_fall and tau_zero alone shape it.

A rise also disturbs the ladder's bias, and two further states carry that. The step pulls
vsum down, root and vg follow through the units switched to vsum, and the ladder's current
dips. The dip follows the loop's error with the loop's own pole tau and a gain k_dip. The vg
loop then drives vg above its rest, which lifts the current beyond its value (gain k_bias),
and the lift decays over tau_bias. The code's part of the output is raised by
code x (lift - dip). A full-scale rise therefore slews first, is held back by the dip, and
overshoots on the lift, and each of slew_rise, tau_full, k_dip, k_bias and tau_bias shapes a
different part of it. With the lift alone the fit traded the slew for a slower pole and left
slew_rise at its upper bound. In a trial fit with its own time constant free, on the model
bench's transistor rise at tt_1v8_27 and ss_1v7_125, the dip's time constant came out within
7 % of tau, so the model uses tau for both.

Each slew is fitted between 0.5 and 4 times the step's mean slope from 10 % to 70 % of the way.
At four times that slope the limiter no longer shapes the step, so a slew at that bound is not
a measurement. The bench prints each slew over the slope (slew_rise_per_slope,
slew_fall_per_slope) to show it. Every construct is continuous-time (no transition, cross,
timer, idtmod or absdelay). The command bench `model` (elver/model_bench.py) fits the
parameters to a full-scale rise and fall of the transistors at its corner (elver/model_fit.py,
scipy's Nelder-Mead with fixed iteration counts) and runs the compiled model on the same
steps; `make model` keeps each corner's parameters in model/params/.

## Code logic

`rtl/elver_ctrl.sv` drives the pins b7..b0 from a code register. A write (data and an update
strobe) sets a target; the ramp engine then walks the code one LSB per interval (12 bits of
clock cycles, 0 taken as 1) to the target, which gives the soft start from code 0 and the
voltage steps of the LDO and buck references, and raises done there. A power-down request
walks the code to 0 at the same rate and then raises ref_off. One clock (timed at 10 MHz by
the flow), an active-low reset asserted at once and released through a two-stage
synchroniser. The flow (flow/elver_ctrl.sh) takes it through ORFS on sky130hd, repaired at
the slow (ss 100 C 1.60 V) and fast (ff -40 C 1.95 V) Liberty corners, both outside the
1.7 to 1.9 V range on the pessimistic side, and times it at each with a 5 % derate.
