# elver-ladder

An 8-bit reference-setting DAC for a PMIC's LDO and buck references, on SKY130 with the
1.8 V devices: a MOS-only R-2R current-division ladder (Vittoz's pseudo-resistor ladder),
a V-to-I bias that sets the ladder's current from the supplied 0.6 V, and a class-AB
buffer that turns the ladder's output current into 0.5 V + code x 1.0 V / 256 into
100 kOhm || 50 pF. Supply 1.7 to 1.9 V, -40 to 125 C, untrimmed. This is the first cut:
the whole DAC on transistors at the typical corner, every row's bench run at every corner
it names; the ladder's layout, the Verilog-A model and the logic are not built yet
(`signoff/pending`).

```
 vset 0.6V ─►┌───────────┐ root (sinks Iref)         vsum (held at vref by the buffer loop)
 vline ─────►│ elver_vi  │──────────────┐   ┌─────────────┬───────── Rf ─────┐
             │ OTA, pass,│ rs ◄──► elver_rnet (Rset, Rf, Cf)     (+Cf)       │
             │ mirror,   │ vg           ▼   │             ▼                  │
             │ vg loop   │──────►┌──────────────┐    ┌──────────┐            │
             └───────────┘       │ elver_ladder │    │elver_buf │── out ─────┴─► 100k || 50pF
  b7..b0 ─►┌───────────┐ s,sb    │ 23 units at  │    │ 2-stage  │
  (pins)   │ elver_drv │────────►│ vg + 8 switch│    │ class-AB │◄─ vref 0.5 V (+ input)
           │ vdd logic │         │ pairs        │    └──────────┘
           └───────────┘         └──────┬───────┘        ▲ ib
                                        ▼ vdump = vline   elver_bias (start-up) ─► ib, ib_vi
```

## Results

All figures are from one run, `signoff run signoff/elver.toml` (`make test`) on the
first-cut schematic, 2026-12-25 (the CI run of `.ci/run` on a clean clone); the verdict of that run is not a sign-off (SIGNOFF OPEN with
the misses on `signoff/pending`). Worst figure over the corners that the row names.

| row | limit | result | worst at | status |
|---|---|---|---|---|
| INL | <= 1.0 LSB, every corner | 1.75 to 3.32 LSB | ff_1v9_125 | missed (pending) |
| DNL, 30 mismatch samples | <= 0.5 LSB, tt | 1.86 to 2.60 LSB | tt, sample 18 | missed (pending) |
| output at code 0, 1.7 V | 0.48 to 0.52 V | 0.5000 to 0.5001 V | | met |
| output at code 255, 1.7 V | 1.466 to 1.526 V | 1.492 to 1.497 V | ss_1v7_m40 | met |
| settling, rise | <= 10 us | 2.08 to 9.92 us | ss_1v7_125 | met |
| settling, fall | <= 10 us | 1.39 to 2.76 us | ss_1v7_125 | met |
| buffer phase margin, 10 and 200 pF | >= 50 deg | 54.0 to 119.5 deg | ff_1v9_125, 200 pF | met |
| bias-loop phase margin | >= 50 deg | 68.1 to 75.8 deg | ss_1v7_m40 | met |
| supply current, code 128 | <= 120 uA, tt | 91.6 uA | tt | met |
| model settling | within 15 % | | | not built (pending) |
| noise, 10 Hz to 1 MHz (stretch) | <= 200 uVrms, tt | 229 uVrms | code 255 | missed (pending) |
| PSRR at 100 kHz (stretch) | >= 40 dB | 26.7 to 40.1 dB | ss_1v7_125 | missed (pending) |
| own: typical INL | <= 1.0 LSB, tt | 2.34 LSB | tt | missed (pending) |
| own: typical outputs, 1.8 V | code 0 / 255 windows | 0.5000 / 1.493 V | tt | met |
| own: start-up, 10 us and 1 ms ramps | <= 100 us | 25.5 to 40.3 us | ss_1v7_m40 | met |
| own: buffer offset (vsum - vdump), mean +- 3 sigma | -3 to 3 mV | -2.69 to 2.33 mV | tt, 30 samples | met |
| own: INL with +-3 mV between the lines | <= 1.0 LSB | 1.75 to 3.37 LSB | ff_1v9_125, +3 mV | missed (pending) |
| own: make-before-break overlap | >= 0.05 ns | 0.25 to 0.48 ns | ff_1v9_m40 | met |
| own: planted fault, start-up removed | caught by the start-up row | caught | | met |

The INL miss is the ladder's: with its shunt units saturated (as the lines' offset demands),
the kit's BSIM4 card does not keep the forward/reverse superposition that the pseudo-resistor
ladder relies on, and the lowest INL the sweeps found is 2.2 LSB (`doc/failures.md`).

## Commands

Two commands do all the set-up on a fresh clone (each installs the Python packages that the
project imports, with pip):

    make dac CORNER=ss_1v7_m40   # the main job: code sweep, settling and both loop gains at one
                                 # corner through `signoff sim`, then a short summary
    make test                    # the tests: pytest known-answer tests, then the whole sign-off
                                 # run `signoff run signoff/elver.toml`, then the pending list

`make tables` writes the gm/ID tables of the four devices (build/tables, doc/plots) and
`make ladder-sweep L=8` the ladder alone against channel length and gate drive
(build/ladder_sweep, doc/plots/ladder_sweep.png).

## Tools

The project needs ngspice, Python 3 with pip, GNU make and **`signoff`**, the machine's
sign-off command, which is the project's sign-off (`signoff help`). Its last line is the
verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list (`signoff/pending`), which `make test` prints; the DAC is
not signed off while any row stands there. The limits are the specification's, in
`signoff/elver.limits.toml` (a locked copy); `signoff/elver.toml` adds the benches, the
cells and the project's own rows.

## Layout of the repository

    ip/         one block a file; elver_dac.spice is the top that the benches include
    benches/    plain ngspice decks, one per group of rows
    elver/      measure.py (INL, DNL, settling, loop gain), post.py (the decks' post scripts),
                tables.py, ladder_sweep.py, summary.py
    tests/      known-answer tests of elver/measure.py; inputs in tests/cases/ (with their generator)
    signoff/    elver.toml, elver.limits.toml (locked), pending
    doc/       review.md (the design review's findings and their tests), failures.md, plots/
