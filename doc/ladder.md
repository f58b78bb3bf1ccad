# The ladder: what changed from the published circuit, and why

The ladder of elver-ladder is Vittoz's MOS R-2R ladder ("A basic property of MOS
transistors and its circuit implications", sections "Concept of pseudo-resistor" and
"R-2R D/A converter"): identical nfet_01v8 units that share one gate voltage vg, all in the
one substrate, with 8 shunt units (2R), 7 series elements (R, two units in parallel) and a
termination (2R). Bit k steers the current of shunt k to the output line vsum or to the
dump line vdump. We keep that network and change four things. Each is backed by
`make ladder-sweep` (the ladder alone, lines held at 0.5 V, root held at the voltage that
elver_vi gives it, vg set for the corner's Iref, reltol 1e-6). All figures in this note come
from one run of `python3 -m elver.ladder_sweep --all` on this ladder (2026-12-26, 00:41 to 00:49 UTC); its data are in
build/ladder_sweep/*.csv and its plot is `plots/ladder_sweep.png`.

## The region: units below pinch-off

In the published circuit the shunts and the termination are saturated, so both lines are
pseudo-grounds and the split does not depend on their voltages. We built that first. With
the kit's BSIM4 card, a unit at the LSB end works in weak inversion at a VDS of about
UT ln 2 and conducts about 8 % more than F(VS) - F(VD). The split ratio then runs from 1.83
to 2.04 and the INL stayed above 2.1 LSB at every L, W/L and vg tried (failures note 1).

The units now work with their pinch-off above the lines at every corner. They are
strong-inversion resistors, where the card keeps forward/reverse superposition, and the
network is linear in its pseudo-voltages, so the division does not depend on vg. The price
is that the lines are no longer pseudo-grounds. The division needs vsum = vdump, and a
difference between them is an error (see "The lines" below).

The unit is W/L = 4.5/36, drawn as two nfet_01v8 W=4.5 L=18 in series. Both sizes lie inside
the kit's bins (W 3 to 5 um, L 8 to 20 um) and away from their edges. It was 4/36 until vg's
room at the hot corners called for a lower vg (`settling.md`, "The vg window").

## Channel length

At the product's W/L of 1/8, INL against the unit's length (one device up to 20 um, series
devices beyond; root 0.24 V at -40 C, 0.20 V at 27 C, 0.15 V at 125 C):

| unit length | devices | INL tt 27 C | INL ss -40 C | INL ss 125 C | vg at ss 125 C |
|---|---|---|---|---|---|
| 4 um | 1 x 4 | 0.06 | 0.04 | 0.15 | 1.67 V |
| 6 um | 1 x 6 | 0.01 | 0.02 | 0.08 | 1.62 V |
| 8 um | 1 x 8 | 0.01 | 0.04 | 0.04 | 1.60 V |
| 12 um | 1 x 12 | 0.03 | 0.07 | 0.07 | 1.55 V |
| 16 um | 1 x 16 | 0.05 | 0.08 | 0.12 | 1.52 V |
| 20 um | 1 x 20 | 0.06 | 0.10 | 0.15 | 1.51 V |
| 36 um | 2 x 18 | 0.08 | 0.14 | 0.11 | 1.48 V |
| 54 um | 3 x 18 | 0.08 | 0.13 | 0.12 | 1.47 V |

Below 20 um the units are narrow (W = L / 8, under 2.5 um and outside the W 3 to 5 um bin),
so these rows carry narrow-width effects as well as short-channel ones. With the MSB shunt
split (below) the short single devices read the lowest INL (0.01 to 0.04 LSB at 8 um), but
their area is 8 um2 or less, so their mismatch (the area table below, extrapolated) would take
the whole DNL budget, and a unit outside the W bin draws another bin's model. We take two
devices of 18 um: the ladder-alone INL is 0.08 to 0.14 LSB at tt and both temperature
extremes, inside the architecture's 0.25 LSB for the ladder alone. A longer unit adds gate
capacitance on vg and area with no gain in INL. (At W/L 1/9 and before the split, the INL
fell with length until 36 um, 0.05 to 0.10 LSB there; the run of this note replaced those
figures.)

## Gate drive

The units keep one constant vg; only the branch switches move. The switches are nfet_01v8
W=40 L=0.15, driven rail to rail from vdd logic by elver_drv, so their gate charge never
touches vg. The published form, each 2R leg split into two units whose gates swing between
0 and vg, is the comparison. With an ideal 10 uA sink at root (tt), INL against vg:

| vg | root | product's switches | units gated 0 / vg |
|---|---|---|---|
| 1.40 V | 0.16 V | 0.21 LSB | 0.21 LSB |
| 1.45 V | 0.18 V | 0.13 LSB | 0.13 LSB |
| 1.50 V | 0.20 V | 0.07 LSB | 0.08 LSB |
| 1.55 V | 0.22 V | 0.03 LSB | 0.04 LSB |
| 1.60 V | 0.24 V | 0.01 LSB | 0.02 LSB |
| 1.65 V | 0.25 V | 0.02 LSB | 0.01 LSB |
| 1.70 V | 0.27 V | 0.04 LSB | 0.02 LSB |
| 1.75 V | 0.28 V | 0.05 LSB | 0.03 LSB |
| 1.80 V | 0.29 V | 0.05 LSB | 0.04 LSB |

Both forms give the same INL to within 0.03 LSB, so the choice rests on the gate rail. In
the published form a full-scale step charges eight units' gates from the vg rail, 162 um2
each (an estimate of 1.4 pF each at the kit's 8.9 fF/um2, about 17 pC at vg 1.5 V, design
review R1), while the product's switches take their few tens of fF from vdd. Below 1.5 V the
pinch-off comes near the lines and the INL rises. Above 1.6 V the units' resistance falls,
so the switches' resistance weighs more.

The switches' width trades their resistance against their junction leakage at 125 C
(INL in LSB, product's units, root as elver_vi holds it):

| MSB switch W | tt_1v8_27 | ss_1v7_125 | ff_1v9_125 |
|---|---|---|---|
| 10 um | 0.08 | 0.13 | 0.11 |
| 20 um | 0.08 | 0.11 | 0.07 |
| 40 um | 0.08 | 0.11 | 0.06 |
| 100 um | 0.09 | 0.11 | 0.07 |
| 400 um | 0.09 | 0.20 | 0.20 |

From 10 to 40 um the worst corner moves by less than 0.02 LSB. We take W=40 at the MSB,
whose resistance (about 30 Ohm at vdd 1.8 V) is 0.05 % of the MSB unit, so a slower switch
driver or a lower supply leaves the INL where it is, and halve it with the bit down to W=10
(next section).

## The MSB shunt and the switches

Without mismatch the DNL at code 128 was 0.34 LSB at ff_1v9_125 and 0.27 LSB at ff_1v9_m40,
against 0.09 LSB at tt (design review R22). Two causes, each found with the ladder alone on
its schematic (lines held at 0.5 V, root at the corner's vct, each corner's Iref, reltol
1e-6; failures note 15):

- The MSB shunt was the only unit across the whole drop from the lines to root. A unit across
  that drop conducted 0.19 % (ff_1v9_m40) and 0.12 % (ff_1v9_125) less than two units across
  its halves, mostly from velocity saturation. The MSB shunt is now R + R: two series
  elements of two units each, so that no unit takes more than half the drop.
- Every W=40 switch leaked about 0.4 nA from its diffusion at ff_1v9_125, the same for every
  bit whatever its weight. The switches now halve with the bit: W=40 at the MSB, 20 at bit 6
  and 10 at bits 5 to 0, so that a pair's leakage and drop scale with its bit's current.

The split alone left 0.23 LSB at ff_1v9_125, the switches alone 0.27 LSB at both fast
corners; both together are the product (the corners table below and the DAC's transfer
rows). The split adds three units, 486 um2 and about 4.3 pF of gate on vg at the kit's 8.9 fF/um2.

## The lines

The dump line vdump is the supplied vline, and vsum is held at vref by the buffer, so the
buffer's offset stands between the lines. With the units as resistors, the error of a
difference dV is about 256 x dV / (2 x drop) LSB, and the drop from the lines to root sets
it. At tt, INL with 0 and +-1 mV between the lines against root:

| root | drop | INL, 0 mV | INL, worst of +-1 mV | vg |
|---|---|---|---|---|
| 0.08 V | 0.42 V | 0.64 | 0.70 | 1.26 V |
| 0.12 V | 0.38 V | 0.40 | 0.51 | 1.32 V |
| 0.16 V | 0.34 V | 0.21 | 0.43 | 1.40 V |
| 0.20 V | 0.30 V | 0.08 | 0.46 | 1.49 V |
| 0.24 V | 0.26 V | 0.01 | 0.54 | 1.60 V |

A lower root gives a larger drop but brings the pinch-off down towards the lines, so the
INL at 0 mV rises below 0.16 V. We hold root near 0.2 V at 27 C, where 1 mV costs about 0.4
LSB. Nothing in the ladder holds the lines equal. The buffer does that, and its total offset
(systematic plus random 3 sigma) is held within +-1 mV by its own offset-nulling loop,
which the rows `line_offset` and `inl_line_offset` judge.

## Temperature and process

The units' current factor swings with mobility (about x1.6 at -40 C and x0.6 at 125 C) and
Iref with the sheet resistance (8.3 to 12.0 uA). With root held flat, the pinch-off margin
shrinks at the cold corners while vg rises past vdd at ss_1v7_125. elver_vi therefore holds
root on a voltage that falls with temperature. With root at 0.24 V, 0.20 V and 0.15 V:

| corner | Iref | root | vg | INL | INL, worst of +-1 mV | DNL |
|---|---|---|---|---|---|---|
| tt_1v8_27 | 9.96 uA | 0.20 V | 1.49 V | 0.08 | 0.46 | 0.14 |
| ss_1v7_m40 | 9.04 uA | 0.24 V | 1.42 V | 0.14 | 0.47 | 0.23 |
| ss_1v7_125 | 8.28 uA | 0.15 V | 1.48 V | 0.11 | 0.41 | 0.16 |
| ff_1v9_m40 | 11.98 uA | 0.24 V | 1.49 V | 0.02 | 0.48 | 0.03 |
| ff_1v9_125 | 10.97 uA | 0.15 V | 1.66 V | 0.06 | 0.42 | 0.07 |

vg stays 0.22 V under vdd at ss_1v7_125 and 0.24 V under it at ff_1v9_125 here (the DAC's
biasloop, with root where elver_vi holds it, reads 188 and 219 mV). The cold slow corner reads
the highest INL and systematic DNL (0.14 and 0.23 LSB), where vg is lowest and the pinch-off
comes nearest the lines.

## Mismatch and area

sigma of the worst DNL against unit area at W/L 1/8, 30 fixed-seed samples (tt_mm, seed 1)
with root at 0.20 V:

| unit | area | worst DNL of 30 | mean | sigma |
|---|---|---|---|---|
| 2 x 16 (one device) | 32 um2 | 0.29 | 0.14 | 0.058 |
| 3 x 24 (2 x 12) | 72 um2 | 0.22 | 0.10 | 0.050 |
| 4 x 32 (2 x 16) | 128 um2 | 0.23 | 0.12 | 0.043 |
| 4.5 x 36 (2 x 18), the product | 162 um2 | 0.23 | 0.13 | 0.039 |
| 5 x 40 (2 x 20) | 200 um2 | 0.24 | 0.14 | 0.037 |
| 6 x 48 (3 x 16) | 288 um2 | 0.19 | 0.12 | 0.035 |

The worst DNL hardly moves with area here: its mean (0.10 to 0.14 LSB) is mostly the
ladder's systematic DNL at tt with root at 0.20 V, and sigma falls only from 0.058 to 0.035
LSB. The product's 162 um2 units leave about 0.27 LSB of the 0.5 LSB DNL limit for the
buffer's random offset, which enters DNL through the lines. These runs use the benches' library
(libs.tech/combined); the kit's per-bin files give a larger A_VT for some bins, which is one
more reason to keep the units inside one bin.

## The ladder loads vsum

Below pinch-off the shunts on vsum are resistors to the rest of the ladder. With root open,
the conductance from vsum to vdump is 0 at code 0, about 0.67 / R_unit at code 255 and
2.0 / R_unit at code 85, with R_unit about 60 kOhm. The buffer's noise gain is then about
2.1 at code 255 and 4.3 at code 85 against 1 for the saturated ladder, and its closed-loop
bandwidth falls by those factors. The buffer's gain-bandwidth is sized for code 255 at the
slowest corner, and its phase margin is judged at code 0, where the ladder adds nothing.
