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

Until a block is drawn, its long and high-impedance nodes carry estimated wire loads in
`elver_dac.spice`, each from a route length at about 0.1 fF/um of met2 over substrate plus
its vias. The ladder's share of vsum, vg and root goes when the drawn ladder is simulated,
since its extraction holds its own wiring.

| node | route | load |
|---|---|---|
| vsum | buffer input, switch row of the ladder, Rf array | 100 fF |
| vg | vg driver to the 23 units | 100 fF |
| root | MSB end of the ladder to the mirror's output device | 50 fF |
| rs | pass device to the Rset array | 30 fF |
| gp, gn (buffer) | floating class-AB pair to the output devices | see the buffer |

## Ladder

The region, unit length, gate drive, switches, line offset and area are argued in
`ladder.md` from `make ladder-sweep`. In short: 23 units of two nfet_01v8 W=4 L=18 in
series (W/L 4/36, 144 um2), all gates on vg and bodies on vss, pinch-off above the lines at
every corner; switches nfet_01v8 W=40 L=0.15 between each shunt's drain and the lines,
driven rail to rail. The termination carries Iref / 256 and has no switch. Junction areas
assume no shared diffusion (ad = as = W x 0.29 um).

## Switch drivers

Each bit's pair of switch gates comes from `elver_drv_bit`, with bn = NOT b:

- s = NAND(bn, sbd) = b OR NOT sbd
- sb = NAND(b, sd) = bn OR NOT sd

where sd and sbd are s and sb through two slow inverters (L = 0.5 um). When b rises, s rises
at once through bn and sb falls only once sd has risen. When b falls, sb rises at once and s
falls only once sbd has risen. Each NAND output can be low only while the other output,
delayed, is high, so both gates are never low together: the pair makes before it breaks
(design review R2). The driver bench measures the overlap at every crossing of every bit,
with the ladder's W=40 switches as the load.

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
