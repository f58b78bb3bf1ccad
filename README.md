# elver-ladder

An 8-bit reference-setting DAC for a PMIC's LDO and buck references, on SKY130 with the
1.8 V devices: a MOS-only R-2R current-division ladder (Vittoz's pseudo-resistor ladder)
whose units work below pinch-off as strong-inversion resistors, a V-to-I bias that sets the
ladder's current from the supplied 0.6 V and holds its root on a voltage that falls with
temperature, and a class-AB buffer with a slow offset-nulling loop that turns the ladder's
output current into 0.5 V + code x 1.0 V / 256 into 100 kOhm || 50 pF. Supply 1.7 to 1.9 V,
-40 to 125 C, untrimmed. Beside the transistors (every block at the five corners, the
ladder drawn with gdstk and extracted with Magic) the IP has a Verilog-A model fitted at
each corner, its code logic in SystemVerilog (code register, ramp engine, power-down) taken
through the stock OpenROAD flow on sky130hd, and a datasheet generated from the sign-off
run (`doc/datasheet.md`).

```
   data[7:0], update, interval, power_down ─►┌──────────────────────────┐ done, ref_off
                                clk, rst_n ─►│ elver_ctrl (rtl/)        │─►
                                             │ code register, ramp      │
                                             └────────────┬─────────────┘
                                                          │ b7..b0 (pins, CMOS at vdd)
 vset 0.6V ─►┌───────────┐ root (sinks Iref)         vsum (held at vref by the buffer loop)
 vline ─────►│ elver_vi  │──────────────┐   ┌─────────────┬───────── Rf ─────┐
             │ OTA, pass,│ rs ◄──► elver_rnet (Rset, Rf, Cf)     (+Cf)       │
             │ mirror,   │ vg           ▼   │             ▼                  │
             │ vg loop   │──────►┌──────────────┐    ┌──────────┐            │
             └───────────┘       │ elver_ladder │    │elver_buf │── out ─────┴─► 100k || 50pF
  b7..b0 ─►┌───────────┐ s,sb    │ 26 units at  │    │ 2-stage  │
           │ elver_drv │────────►│ vg + 8 switch│    │ class-AB │◄─ vref 0.5 V (+ input)
           │ vdd logic │         │ pairs (drawn)│    │ + nulling│
           └───────────┘         └──────┬───────┘    └──────────┘
                                        ▼ vdump = vline   ▲ ib
                                                   elver_bias (start-up) ─► ib, ib_vi
```

## Results

All figures are from one clean-clone run of `.ci/run` on commit f45f867, 2026-12-25 from
17:27 UTC (25.8 minutes on 8 cores): `signoff run signoff/elver.toml` (the whole DAC, with
the drawn ladder extracted with capacitance) and `signoff run signoff/ladder.toml` (the drawn
ladder alone, extracted with resistance and capacitance). A second clean-clone run, of
commit 2dc5dc8 from 18:00 UTC (the own rows reordered, two benches' shared code drawn
together), gave the same spec/values.csv figure for figure and the same verdicts in 22.8
minutes; the commits after it change only documents and signoff/pending's own keys. The verdict of the
DAC's run is SIGNOFF OPEN: not signed off, with its one miss on `signoff/pending`; the
ladder's is SIGNOFF PASS. Worst figure over the corners that the row names; margin is the
distance to the limit. The datasheet (`doc/datasheet.md`) gives every corner.

| row | limit | result | worst at | margin | status |
|---|---|---|---|---|---|
| INL, whole DAC | <= 1.0 LSB, every corner | 0.051 to 0.169 LSB | ff_1v9_125 | 0.83 LSB | met |
| INL, drawn ladder alone (RC) | <= 1.0 LSB, every corner | 0.052 to 0.176 LSB | ss_1v7_125 | 0.82 LSB | met |
| DNL, 30 mismatch samples | <= 0.5 LSB, tt | 0.050 to 0.276 LSB | tt, sample 24 | 0.22 LSB | met |
| output at code 0, 1.7 V | 0.48 to 0.52 V | 0.50000 to 0.50037 V | ss_1v7_125 | 19.6 mV | met |
| output at code 255, 1.7 V | 1.466 to 1.526 V | 1.4876 to 1.4962 V | ff_1v9_125 | 21.6 mV | met |
| settling, rise | <= 10 us | 7.28 to 11.47 us | ss_1v7_125 | -1.47 us | missed (pending) |
| settling, fall | <= 10 us | 2.26 to 4.07 us | ss_1v7_125 | 5.93 us | met |
| buffer phase margin, 10 and 200 pF | >= 50 deg | 55.9 to 123.3 deg | ff_1v9_125, 200 pF | 5.9 deg | met |
| bias-loop phase margin | >= 50 deg | 68.0 to 74.2 deg | ss_1v7_m40 | 18.0 deg | met |
| supply current, code 128 | <= 120 uA, tt | 106.2 uA | tt | 13.8 uA | met |
| start-up, 10 us and 1 ms ramps | <= 100 us | 41.3 to 54.9 us | ss_1v7_m40 | 45.1 us | met |
| model settling against the transistors | within 15 % | 1.19 to 5.73 % | ss_1v7_m40 (fall) | 9.3 % | met |
| logic bench (Verilator, reference model) | 0 failures | 0 | | | met |
| logic reset (Icarus) | 0 unknown outputs | 0 | | | met |
| logic flow, sky130hd: routing, setup, hold | 0, >= 0 ns, >= 0 ns | 0, 74.22 ns, 0.135 ns | slow and fast, 5 % derate | 0.135 ns (hold) | met |
| noise, 10 Hz to 1 MHz (stretch) | <= 200 uVrms, tt | 193.4 uVrms | code 255 | 6.6 uVrms | met |
| PSRR at 100 kHz (stretch) | >= 40 dB | 19.1 to 19.9 dB | ss_1v7_125 | -20.9 dB | missed (pending) |
| own: soft start by the logic in d_cosim, 0 to 255 | no fall, end within 0.5 LSB | no fall; 0.024 to 0.064 LSB | ff_1v9_125 | 0.44 LSB | met |
| own: buffer offset, mean +- 3 sigma of 30 | -1 to +1 mV | -0.48 to +0.52 mV | tt | 0.48 mV | met |
| own: INL with -1 and +1 mV between the lines | <= 1.0 LSB | 0.46 to 0.67 LSB | ff_1v9_m40, +1 mV | 0.33 LSB | met |
| own: make-before-break overlap | >= 0.05 ns | 0.46 to 0.91 ns | ff_1v9_m40 | 0.41 ns | met |
| own: typical INL and outputs, 1.8 V | 1.0 LSB, windows | 0.051 LSB, 0.5000 / 1.4952 V | tt | | met |
| drawn ladder: DRC, LVS | clean, match | clean (KLayout and Magic), match | | | met |
| drawn ladder: area | | 12586 um2 (141.4 x 89.0 um) | | | |

Every figure comes from transistors (the schematic, with the drawn ladder extracted) except
the model row, which sets the compiled Verilog-A model against the transistors in the same
run, and the logic rows (RTL and the routed block). The one binding miss comes from the
blocks meeting together: the rise after a full-scale step leaves a 35 mV overshoot that the
V-to-I's vg loop and the ladder's own RC return slowly; five attempts are recorded
(`doc/failures.md` 10) and the row stands on the pending list with its best figure.
Planted faults, each a patch applied to a copy and each caught: a long narrow strap to the
MSB unit's source in the layout (`ladder_strap`, the drawn ladder's INL at 3.1 to 4.4 LSB),
the start-up devices removed (`no_startup`, the start-up row missed at four corners: never
valid at three, 343 us at ss_1v7_125; at ff_1v9_125 leakage starts the bias in 87 us), one Rf
unit shorted (`rf_short`, out_full at 1.290 to 1.297 V; on a patched copy the model bench's
fitted gain_v at tt falls from 0.995 to 0.796 V, `signoff sim signoff/elver.toml model`) and
the ramp's interval counter one bit short (`ramp_counter`, 1.8e7 mismatches in the logic
bench).

## Commands

Two commands do all the set-up on a fresh clone (each installs the Python packages that the
project imports, with pip, and draws the ladder's GDS under build/):

    make dac CORNER=ss_1v7_m40   # the main job: code sweep, settling and both loop gains at one
                                 # corner through `signoff sim`, then a summary of each row's
                                 # limit and status and every figure
    make test                    # the tests: pytest known-answer tests, then the whole sign-off
                                 # runs of signoff/elver.toml and signoff/ladder.toml, then the
                                 # pending list

Other targets: `make model` (the Verilog-A model compiled with OpenVAF and its agreement run
at the five corners, `CORNER=...` for one; writes model/params/), `make datasheet`
(doc/datasheet.md and its plots from the last sign-off runs, which it makes first when they
are missing), `make logic` (the logic's Verilator bench and Icarus reset bench), `make flow`
(the logic through ORFS on sky130hd, build/flow/), `make cosim` (the logic as a d_cosim
library for the soft-start bench), `make tables` (gm/ID tables of the devices), `make
ladder-sweep` (the ladder alone against length, gate drive, drop, corners and area,
`doc/ladder.md`; `L=4` for one length), `make layout extract` (the ladder drawn and
extracted), `make convergence` (the judging benches at reltol 1e-5 and 1e-6) and `make
crossings` (each block's shortest bench at the crossings beyond the five corners,
`doc/crossings.md`).

In the second clean-clone run named above, `.ci/run` took 22.8 minutes on 8 cores (the first,
before the own rows were reordered, 25.8): the DAC's rows 16.3 minutes, its planted faults
5.2 minutes, the drawn ladder's run about a minute. The soft start through d_cosim (about 8 minutes a corner) and the 51 code sweeps
(about a minute each) are the longest parts; core-minutes were not measured.

## Tools

The project needs ngspice, Magic, netgen, KLayout, OpenVAF, Verilator (with g++), Icarus
Verilog, Yosys, OpenROAD with its flow scripts (ORFS, `$FLOW_HOME`), Python 3 with pip
(numpy, scipy, matplotlib, pillow, pytest, gdstk), GNU make and **`signoff`**, the machine's sign-off
command, which is the project's sign-off (`signoff help`). Its last line is the verdict:
only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list (`signoff/pending`), which `make test` prints; the DAC is not signed off while
any row stands there. The limits are the specification's, in `signoff/elver.limits.toml` (a
locked copy); `signoff/elver.toml` adds the benches, the cells, the drawn ladder and the
project's own rows, and `signoff/ladder.toml` judges the drawn ladder alone.

## Layout of the repository

    ip/         one block a file; elver_dac.spice is the top that the benches include
    benches/    plain ngspice decks, one per group of rows; pins.inc and code.inc drive the
                code pins through kit inverters; softstart.sp runs the logic in d_cosim;
                crossings.toml adds the crossing corners
    layout/     ladder.py (gdstk): the ladder drawn for Magic and netgen
    model/      elver_dac.va (Verilog-A) and params/ (per corner, generated by make model)
    rtl/        elver_ctrl.sv, the code logic
    tb/         the logic's benches (Verilator, Icarus) and its d_cosim wrapper
    flow/       the ORFS configuration, SDC and timing script of the logic
    elver/      measure.py (INL, DNL, settling, loop gain, ramp), post.py (the decks' post
                scripts), model_bench.py and model_fit.py (the model's command bench),
                datasheet.py, tables.py, ladder_sweep.py, summary.py, convergence.py,
                crossings.py
    tests/      known-answer tests; inputs in tests/cases/ (with their generator); faults/
                (planted bugs, each a patch)
    signoff/    elver.toml, elver.limits.toml (locked), ladder.toml, pending
    doc/        datasheet.md, design_review.rst, design.md, ladder.md, failures.md,
                convergence.md, crossings.md, plots/
