# elver-ladder

An 8-bit reference-setting DAC for a PMIC's LDO and buck references, on SKY130 with the
1.8 V devices: a MOS-only R-2R current-division ladder (Vittoz's pseudo-resistor ladder)
whose units work below pinch-off as strong-inversion resistors, a V-to-I bias that sets the
ladder's current from the supplied 0.6 V and holds its root on a voltage that falls with
temperature, and a class-AB buffer with a slow offset-nulling loop that turns the ladder's
output current into 0.5 V + code x 1.0 V / 256 into 100 kOhm || 50 pF. Supply 1.7 to 1.9 V,
-40 to 125 C, untrimmed. This is the second cut: every block on transistors at the five
corners, the ladder drawn (gdstk) and extracted (Magic). The Verilog-A model, the code logic
and the datasheet are not built yet (`signoff/pending`).

```
 vset 0.6V ─►┌───────────┐ root (sinks Iref)         vsum (held at vref by the buffer loop)
 vline ─────►│ elver_vi  │──────────────┐   ┌─────────────┬───────── Rf ─────┐
             │ OTA, pass,│ rs ◄──► elver_rnet (Rset, Rf, Cf)     (+Cf)       │
             │ mirror,   │ vg           ▼   │             ▼                  │
             │ vg loop   │──────►┌──────────────┐    ┌──────────┐            │
             └───────────┘       │ elver_ladder │    │elver_buf │── out ─────┴─► 100k || 50pF
  b7..b0 ─►┌───────────┐ s,sb    │ 23 units at  │    │ 2-stage  │
  (pins)   │ elver_drv │────────►│ vg + 8 switch│    │ class-AB │◄─ vref 0.5 V (+ input)
           │ vdd logic │         │ pairs (drawn)│    │ + nulling│
           └───────────┘         └──────┬───────┘    └──────────┘
                                        ▼ vdump = vline   ▲ ib
                                                   elver_bias (start-up) ─► ib, ib_vi
```

## Results

All figures are from one run of each configuration on this commit, 2026-12-25:
`signoff run signoff/elver.toml` (the whole DAC, with the drawn ladder extracted with
capacitance) and `signoff run signoff/ladder.toml` (the drawn ladder alone, extracted with
resistance and capacitance). The verdict of the DAC's run is SIGNOFF OPEN: not signed off,
with every miss on `signoff/pending`. Worst figure over the corners that the row names;
margin is the distance to the limit.

| row | limit | result | worst at | margin | status |
|---|---|---|---|---|---|
| INL, whole DAC | <= 1.0 LSB, every corner | 0.063 to 0.197 LSB | ff_1v9_125 | 0.80 LSB | met |
| INL, drawn ladder alone (RC) | <= 1.0 LSB, every corner | 0.052 to 0.176 LSB | ss_1v7_125 | 0.82 LSB | met |
| DNL, 30 mismatch samples | <= 0.5 LSB, tt | 0.043 to 0.299 LSB | tt | 0.20 LSB | met |
| output at code 0, 1.7 V | 0.48 to 0.52 V | 0.49999 to 0.50037 V | ss_1v7_125 | 19.6 mV | met |
| output at code 255, 1.7 V | 1.466 to 1.526 V | 1.4878 to 1.4965 V | ff_1v9_125 | 21.8 mV | met |
| settling, rise | <= 10 us | 7.24 to 11.44 us | ss_1v7_125 | -1.44 us | missed (pending) |
| settling, fall | <= 10 us | 2.27 to 4.08 us | ss_1v7_125 | 5.92 us | met |
| buffer phase margin, 10 and 200 pF | >= 50 deg | 55.9 to 123.3 deg | ff_1v9_125, 200 pF | 5.9 deg | met |
| bias-loop phase margin | >= 50 deg | 68.0 to 74.2 deg | ss_1v7_m40 | 18.0 deg | met |
| supply current, code 128 | <= 120 uA, tt | 106.7 uA | tt | 13.3 uA | met |
| start-up, 10 us and 1 ms ramps | <= 100 us | 57 to 2151 us | ss_1v7_125, 1 ms ramp | -2051 us | missed (pending) |
| model settling | within 15 % | | | | not built (pending) |
| logic bench, reset, flow | 0 failures, 0 unknowns, no violation, slack >= 0 | | | | not built (pending) |
| noise, 10 Hz to 1 MHz (stretch) | <= 200 uVrms, tt | 193.4 uVrms | code 255 | 6.6 uVrms | met |
| PSRR at 100 kHz (stretch) | >= 40 dB | 19.1 to 19.9 dB | ss_1v7_125 | -20.9 dB | missed (pending) |
| own: buffer offset, mean +- 3 sigma of 30 | -1 to +1 mV | -0.45 to +0.52 mV | tt | 0.48 mV | met |
| own: INL with -1 and +1 mV between the lines | <= 1.0 LSB | 0.47 to 0.67 LSB | ff_1v9_m40, +1 mV | 0.33 LSB | met |
| own: make-before-break overlap | >= 0.05 ns | 0.46 to 0.91 ns | ff_1v9_m40 | 0.41 ns | met |
| own: typical INL and outputs, 1.8 V | 1.0 LSB, windows | 0.063 LSB, 0.5000 / 1.4954 V | tt | | met |
| drawn ladder: DRC, LVS | clean, match | clean (KLayout and Magic), match | | | met |
| drawn ladder: area | | 12586 um2 (141.4 x 89.0 um) | | | |

The two misses come from the blocks meeting together. The rise after a full-scale step
leaves a 35 mV overshoot that the V-to-I's vg loop and the ladder's own RC return slowly
(`doc/failures.md` 10). The buffer's offset-nulling integrator, released by a timer, winds
up on a 1 ms supply ramp and takes about 2 ms to unwind; on 10 us ramps the DAC is valid
after 50 to 57 us (`doc/failures.md` 7). Planted faults: a long narrow strap to the MSB unit's
source in the layout (`ladder_strap`) is caught by the drawn ladder's INL row at 3.1 to 4.4
LSB; the start-up devices removed (`no_startup`) can catch nothing while the start-up row
fails without it, and stands on the pending list.

## Commands

Two commands do all the set-up on a fresh clone (each installs the Python packages that the
project imports, with pip, and draws the ladder's GDS under build/):

    make dac CORNER=ss_1v7_m40   # the main job: code sweep, settling and both loop gains at one
                                 # corner through `signoff sim`, then a summary of each row's
                                 # limit and status and every figure
    make test                    # the tests: pytest known-answer tests, then the whole sign-off
                                 # runs of signoff/elver.toml and signoff/ladder.toml, then the
                                 # pending list

Other targets: `make tables` (gm/ID tables of the devices), `make ladder-sweep` (the ladder
alone against length, gate drive, drop, corners and area, `doc/ladder.md`; `L=4` for one
length), `make layout extract` (the ladder drawn and extracted), `make convergence` (the
judging benches at reltol 1e-5 and 1e-6) and `make crossings` (each block's shortest bench
at the crossings beyond the five corners, `doc/crossings.md`).

A whole `make test` took about an hour on 8 cores in this cut (the DAC's run alone 60
minutes, 308 core-minutes), over the 30 minutes that
the architecture aims at: the transfer staircase with the drawn ladder, its 30 mismatch
samples and the 3 ms start-up runs dominate.

## Tools

The project needs ngspice, Magic, netgen, KLayout, Python 3 with pip (numpy, matplotlib,
pytest, gdstk), GNU make and **`signoff`**, the machine's sign-off command, which is the
project's sign-off (`signoff help`). Its last line is the verdict: only **SIGNOFF PASS** is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list
(`signoff/pending`), which `make test` prints; the DAC is not signed off while any row stands
there. The limits are the specification's, in `signoff/elver.limits.toml` (a locked copy);
`signoff/elver.toml` adds the benches, the cells, the drawn ladder and the project's own
rows, and `signoff/ladder.toml` judges the drawn ladder alone.

## Layout of the repository

    ip/         one block a file; elver_dac.spice is the top that the benches include
    benches/    plain ngspice decks, one per group of rows; pins.inc and code.inc drive the
                code pins through kit inverters; crossings.toml adds the crossing corners
    layout/     ladder.py (gdstk): the ladder drawn for Magic and netgen
    elver/      measure.py (INL, DNL, settling, loop gain), post.py (the decks' post scripts),
                tables.py, ladder_sweep.py, summary.py, convergence.py, crossings.py
    tests/      known-answer tests of elver/measure.py; inputs in tests/cases/ (with their
                generator); faults/ (planted bugs, each a patch)
    signoff/    elver.toml, elver.limits.toml (locked), ladder.toml, pending
    doc/        design_review.rst, ladder.md, design.md, failures.md, crossings.md, plots/
