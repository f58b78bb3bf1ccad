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

All figures are from one clean-clone run of `.ci/run` on commit 6d8b83a, 2026-12-26 from
08:51 UTC, with an empty HOME (25.7 minutes on 8 cores and 157.6 core-minutes, over the
100-core-minute aim of this cut: see `signoff/pending`, ci_core_minutes): `signoff run
signoff/elver.toml` (the whole DAC, with the drawn ladder extracted with capacitance) and
`signoff run signoff/ladder.toml` (the drawn ladder alone, extracted with resistance and
capacitance). The commits after it change only documents, signoff/pending, development
scripts, comments in two decks and in the buffer's netlist, a shared waveform check in
elver/measure.py (the known-answer tests pass as before), and the datasheet regenerated from
that run. The verdict of both runs is SIGNOFF PASS:
every binding row is met at every corner. The project's own open items stand on
`signoff/pending` (printed by `make test`): the missed stretch row psrr, vg's room at two
crossings, and review findings not yet fixed, among them R25 (a mismatch sample that latches at
power-up, which no row judges yet), R28 (a restart after vdd has been off for 20 to 200 us
fails the start-up row at ss_1v7_m40, because nothing discharges the buffer's nulling timer's
ramp while vdd is off) and the power states' findings. Worst figure over the
corners that the row names; margin is the distance to the limit. The datasheet
(`doc/datasheet.md`) gives every corner.

| row | limit | result | worst at | margin | status |
|---|---|---|---|---|---|
| INL, whole DAC | <= 1.0 LSB, every corner | 0.031 to 0.134 LSB | ss_1v7_m40 | 0.87 LSB | met |
| INL, drawn ladder alone (RC) | <= 1.0 LSB, every corner | 0.065 to 0.106 LSB | ff_1v9_m40 | 0.89 LSB | met |
| DNL, 30 mismatch samples | <= 0.5 LSB, tt | 0.051 to 0.227 LSB | tt, sample 30 | 0.27 LSB | met |
| output at code 0, 1.7 V | 0.48 to 0.52 V | 0.50000 to 0.50018 V | ss_1v7_125 | 19.8 mV | met |
| output at code 255, 1.7 V | 1.466 to 1.526 V | 1.4932 to 1.4962 V | ff_1v9_125 | 27.2 mV | met |
| settling, rise | <= 10 us | 2.84 to 7.71 us | ss_1v7_125 | 2.29 us | met |
| settling, fall | <= 10 us | 2.22 to 4.04 us | ss_1v7_125 | 5.96 us | met |
| buffer phase margin, 10 and 200 pF | >= 50 deg | 55.5 to 117.8 deg | ff_1v9_125, 200 pF | 5.5 deg | met |
| bias-loop phase margin | >= 50 deg | 67.9 to 74.2 deg | ss_1v7_m40 | 17.9 deg | met |
| supply current, code 128 | <= 120 uA, tt | 104.3 uA | tt | 15.7 uA | met |
| start-up from cold, 10 us and 1 ms ramps | <= 100 us | 45.1 to 73.6 us | ss_1v7_m40 | 26.4 us | met |
| model settling against the transistors | within 15 % | 0.52 to 1.39 % | ss_1v7_125 | 13.6 % | met |
| logic bench (Verilator, reference model) | 0 failures | 0 | | | met |
| logic reset (Icarus) | 0 unknown outputs | 0 | | | met |
| logic flow, sky130hd: routing, setup, hold | 0, >= 0 ns, >= 0 ns | 0, 74.22 ns, 0.135 ns | slow and fast, 5 % derate | 0.135 ns (hold) | met |
| noise, 10 Hz to 1 MHz (stretch) | <= 200 uVrms, tt | 197.4 uVrms | code 255 | 2.6 uVrms | met |
| PSRR at 100 kHz (stretch) | >= 40 dB | 18.3 to 19.9 dB | ss_1v7_125 | -21.7 dB | missed (pending) |
| own: soft start by the logic in d_cosim, 0 to 255 | no fall, end within 0.5 LSB | no fall; 0.022 to 0.071 LSB | ff_1v9_125 | 0.43 LSB | met |
| own: reversal of the output before its band, rise and 127 -> 128 (R39) | <= 1 LSB | 0.46 to 0.60 LSB | ss_1v7_125 | 0.40 LSB | met |
| own: reversal of the output before its band, fall and 255 -> 85 (R39) | <= 1 LSB | 0.65 to 0.93 LSB | ff_1v9_125 | 0.07 LSB | met |
| own: buffer offset, mean +- 3 sigma of 30 | -1 to +1 mV | -0.65 to +0.66 mV | tt | 0.34 mV | met |
| own: INL with -1 and +1 mV between the lines | <= 1.0 LSB | 0.49 to 0.56 LSB | ss_1v7_m40, -1 mV | 0.44 LSB | met |
| own: DNL, 30 mismatch samples at ff_1v9_125 (R22) | <= 0.5 LSB | 0.043 to 0.202 LSB | sample 3 | 0.30 LSB | met |
| own: make-before-break overlap, drivers in the DAC | >= 0.05 ns | 0.30 to 0.57 ns | ff_1v9_m40 | 0.25 ns | met |
| own: typical INL and outputs, 1.8 V | 1.0 LSB, windows | 0.071 LSB, 0.5000 / 1.4952 V | tt | | met |
| drawn ladder: DRC, LVS | clean, match | clean (KLayout and Magic), match | | | met |
| drawn ladder: area | | 15535 um2 (170.8 x 91.0 um) | | | |

Every figure comes from transistors (the schematic, with the drawn ladder extracted) except
the model row, which sets the compiled Verilog-A model against the transistors in the same
run, and the logic rows (RTL and the routed block). The full-scale rise, the third cut's one
binding miss (11.47 us), is met since the vg loop is slow after start-up, so that vg floats
on the ladder's gate through a step (`doc/settling.md`, with its budget and three recorded
attempts). Planted faults, each a patch applied to a copy and each caught in the same run: a
long narrow strap to the MSB shunt's units in the layout (`ladder_strap`, the drawn ladder's
INL at 2.8 to 4.0 LSB), the start-up devices removed (`no_startup`, never valid in the bench's
3 ms at ss_1v7_m40, the corner of its row), one Rf unit shorted (`rf_short`, the output at
code 255 at 1.296 V at tt) and the ramp's interval counter one bit short (`ramp_counter`,
1.8e7 mismatches in the logic bench). The full-scale fall no longer slews in bursts
(design review R39): the fold clamps and their mirrors (design note, "Slewing") took the
output's reversal before its band from 132 LSB to 0.65 LSB at ss_1v7_m40.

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

In the clean-clone run named above, `.ci/run` took 25.7 minutes on 8 cores and 157.6
core-minutes of user and system time (183 in the run before this cut): the DAC's rows 18.9
minutes, its planted faults 0.9, the drawn ladder's run 5.2 (2.6 of it its planted fault) and
the tests 0.7. The code sweeps took 60 core-minutes (70 sweeps, about 52 s each) and the soft
start 30. Each bench's price is in `doc/benches.md`. A second clean-clone run, of commit
7a3109b (2026-12-26 from 10:03 UTC), gave every figure the same and SIGNOFF PASS for both
configurations, in 27.4 minutes and 170.0 core-minutes.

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
