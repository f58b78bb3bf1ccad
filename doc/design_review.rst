Design review: findings, fixes and the tests that cover them
=============================================================

Findings R1 to R9 come from the review of the architecture before any circuit was drawn,
R10 to R13 from the first cut, and R14 to R18 from one reviewer's round on the revised
plan. C1 and C2 are the user's review cases. R19 to R23 come from the review of the third
cut, and R24 to R33 from one reviewer's round on the vg redesign (a helper given only the
specification, the design note and the netlists, who ran the benches and development decks
of its own; its decks are not kept in the repository). R34 to R38 come from a review of the
planned power states, and R39, R40 and R46 from a review of the fourth cut's waveforms. Each row gives the failing case, its
severity, the fix or the reason for none, the test or run that covers it, and its result
now. Results of R1 to R18, C1 and C2 are from `signoff run signoff/elver.toml` and `signoff
run signoff/ladder.toml` of 2026-12-25 on the third cut (the clean-clone run from 17:27 UTC),
except where a row names the CI run; results of R19 on are from the clean-clone CI run of
commit 83fe9d4, 2026-12-26 from 02:56 UTC ("the CI run"; the README's table gives the later run
of 6d8b83a),
unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 22 20 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result now
   * - R1
     - A full-scale step or 127 to 128 turns on unit-sized switch gates on the vg rail; vg dips, root falls below the mirror's compliance and Iref collapses.
     - high
     - The units keep one constant vg; small branch switches (nfet_01v8 W=40 L=0.15) between each shunt's drain and the lines are driven rail to rail from vdd logic; vg has a push-pull driver.
     - settling bench prints the lowest root and vg in each step (settling.*_root_min_v, *_vg_min_v); make ladder-sweep compares both gate-drive forms (doc/ladder.md)
     - met where measured: the lowest vg in any step is 1.42 V (ss_1v7_m40) against 1.47 V at rest, the lowest root 0.12 V (ss_1v7_125, rise) against 0.15 V; both forms give the same ladder INL within 0.03 LSB (make ladder-sweep)
   * - R2
     - Inverters on the vg rail break before they make: root drops below compliance and charge kicks vsum.
     - high
     - elver_drv: per bit, complementary gates from vdd logic, make-before-break.
     - driver bench as the row mbb_overlap (at least 0.05 ns, never both off) at every corner; settling covers 127 to 128 (settling.mid_us)
     - met: overlap 0.46 to 0.91 ns at every corner with the W=40 switches as the load, never both off; 127 to 128 settles in 1.3 to 2.2 us
   * - R3
     - elver_vi had no port to Rset.
     - high
     - Port rs, with the current directions written down.
     - transfer bench: full scale exists only if Iref reaches the ladder through rs (out_full, typical_full)
     - met: 1.4952 V at code 255, tt (typical_full)
   * - R4
     - Slew about 4 times short for 1 V into 50 pF at ss_1v7_m40.
     - high
     - Slew-boosted first stage, capped at about 18 uA a side; slewing printed apart.
     - settle_rise and settle_fall at every corner, with rise_slew_us and fall_slew_us
     - fall met (2.3 to 4.1 us, slewing 1.0 to 1.8 us); rise missed, 7.2 to 11.4 us (slewing 1.3 to 2.3 us), through the vg loop's recovery (R16 row, pending)
   * - R5
     - pfet_01v8 does not fit the pair and the class-AB stack at 1.7 V, -40 C.
     - high
     - pfet_01v8_lvt where a stack needs it; headroom of each stack in doc/design.md.
     - out_full at 1.7 V at every corner; transfer prints each output device's saturation margin (po_margin_c255_v, no_margin_c0_v)
     - met: out_full 1.4876 to 1.4962 V at 1.7 V; the PMOS output's saturation margin at code 255 and 1.7 V is 0.064 V at the least (ff_1v9_125)
   * - R6
     - The stability rule gave under 50 deg with 200 pF.
     - high
     - Output stage of about 40 uA (gm_p + gm_n about 1.4 mS at tt), Miller 5.05 pF with 33 kOhm, the Cf zero counted.
     - pm_buffer at codes 0, 85, 128 and 255, with 10 pF and 200 pF, every corner (bufloop, double injection at the buffer's input)
     - met: 55.9 deg worst (ff_1v9_125, 200 pF, code 0), 105 deg or more with 10 pF
   * - R7
     - The root-to-pinch-off window closes at 125 C; the division then relies on vsum = vdump.
     - high
     - Superseded by R10 and R14: units below pinch-off, root falling with temperature, line offset held by the buffer.
     - transfer prints root_min_v, pinchoff_margin_v and line_diff_max_mv at every corner; inl_line_offset
     - met: INL 0.05 to 0.17 LSB, pinch-off margin 0.22 V or more over the lines (ss_1v7_m40 at 1.7 V), vsum - vdump within 0.012 mV at every code without mismatch
   * - R8
     - A bench could read a half-started DAC as settled; power-up untested.
     - high
     - Benches start from zero with a vdd ramp (from the operating point at vdd = 0, or uic) or refuse a transient operating point; startup bench with 10 us and 1 ms ramps; the nulling loop's integrator is held shorted for about 1.2 ms after the bias starts, past the end of a 1 ms ramp (doc/failures.md 7).
     - startup row (locked) at every corner, runs of 3 ms after the ramp; planted fault no_startup (start-up devices removed) caught by it; post refuses a transient operating point (tests)
     - met: 41 to 55 us over both ramps and the three codes at every corner; the planted fault misses at four corners (never valid at three, 343 us at ss_1v7_125; 87 us at ff_1v9_125, where leakage starts the bias) and is caught; no loop latched at a rail, and every run ends inside its code's window; at the seven crossings 41 to 59 us (the startup bench alone, `signoff sim benches/crossings.toml startup`, 2026-12-25 18:00 and 18:27 UTC; doc/crossings.md holds the second cut's run)
   * - R9
     - Mismatch budget had the bins backwards and no room for systematic error.
     - high
     - Units W=4 L=18 inside one bin (W 3 to 5, L 8 to 20 um); DNL = systematic plus 3.3 sigma.
     - dnl row, 30 fixed-seed samples at tt; make ladder-sweep, worst DNL against unit area
     - met: DNL 0.05 to 0.28 LSB over 30 samples; make ladder-sweep gives the worst DNL of 30 against area (0.62 LSB at 36 um2, 0.20 at the product's 144 um2)
   * - R10
     - A saturated ladder cannot meet INL with the kit's BSIM4 card (2.2 LSB or more at any L, W/L, vg).
     - binding rows inl and dnl
     - Units below pinch-off (strong-inversion resistors), W/L 4/36 as two L=18 devices in series, drop about 0.3 V, switches of 0.05 % of a unit.
     - inl at every corner (whole DAC, drawn ladder), ladder's own inl on the RC-extracted ladder (signoff/ladder.toml), dnl; make ladder-sweep; doc/ladder.md
     - met: INL 0.05 to 0.17 LSB at every corner in the whole DAC, 0.05 to 0.18 LSB for the drawn ladder alone with resistance; DNL 0.28 LSB worst of 30
   * - R11
     - Default tolerances hide a quarter of an LSB (ladder sweep 1.18 against 0.26 LSB).
     - every INL, DNL, offset and output figure
     - reltol 1e-5 for every simulation of signoff/elver.toml ([vars] reltol), 1e-6 in the ladder's bench and the ladder sweep; abstol and vntol at their defaults.
     - make convergence (transfer, settling, startup at 1e-5 and 1e-6)
     - met at tt: from 1e-5 to 1e-6 INL and DNL move 1e-6 LSB at most, the line offset 1.1e-5 mV, the outputs 20 uV, settling times 0.07 us and start-up times 0.23 us at most (make convergence on the third cut, doc/convergence.md); the ladder's bench and the ladder sweep run at 1e-6
   * - R12
     - Below pinch-off, a 3 mV buffer offset adds about 0.9 LSB of INL.
     - binding row inl
     - The buffer's total offset within +-1 mV by a slow offset-nulling loop (composite amplifier); rows tightened to +-1 mV.
     - line_offset (mean +- 3 sigma over 30 samples, +-1 mV) and inl_line_offset (voff -1 and +1 mV, every corner)
     - met: offset -0.48 to +0.52 mV (mean +- 3 sigma of 30 samples); INL with +-1 mV 0.46 to 0.67 LSB at every corner
   * - R13
     - An extraction with capacitance only cannot move INL.
     - binding row inl on the extracted ladder
     - signoff/ladder.toml extracts the drawn ladder with resistance (parasitics = rc) and holds its own INL row at every corner.
     - ladder's inl row; planted fault ladder_strap (the MSB shunt's source through a long minimum-width li strap) caught by it
     - met: the drawn ladder's INL 0.05 to 0.18 LSB on its RC netlist; the strap fault reads 3.1 to 4.4 LSB and is caught at every corner
   * - R14
     - Holding root fixed does not hold the units' region over temperature: cold INL against hot vg.
     - high
     - Root held on vct = VGS x Rr / Rc, about 0.24 V at -40 C, 0.20 V at 27 C, 0.15 V at 125 C.
     - inl at every corner with vg_v, root_v and pinchoff_margin_v printed; make ladder-sweep at the corners
     - met: root 0.240 V (ss_1v7_m40), 0.202 V (tt), 0.151 V (ss_1v7_125); vg 1.47 to 1.77 V; INL 0.17 LSB worst
   * - R15
     - Root at about 0.15 V and the mirror's compliance at 125 C.
     - medium
     - A drain loop holds M1's drain at root, so M1 and M2 share one VDS in or out of saturation.
     - out_full at 1.7 V at every corner; transfer prints mirror_margin_v; biasloop prints root, x1 and M2's margin
     - met (the CI run): out_full 1.4932 to 1.4962 V at 1.7 V; M2 38 mV or more in saturation at the five corners (biasloop); at the crossings ff_1v7_125 and ss_lowrc_1v7_125 vg is at its driver's reach and M2 18.5 and 8.3 mV in saturation, with the ratio held (R20)
   * - R16
     - Below pinch-off the ladder loads vsum and slows the closed loop at code 255.
     - high
     - Buffer sized for code 255 at the slowest corner (12 uA tail, Cf 5.05 pF); phase margin judged at code 0.
     - settle_rise and settle_fall at every corner; bufloop at codes 0, 85, 128, 255; settling step to code 85 (c85_us)
     - met in the CI run (see R19): rise 2.77 to 7.62 us, fall 2.27 to 4.09 us, buffer phase margin 56.0 deg worst (ff_1v9_125, 200 pF)
   * - R17
     - The DNL budget had the wrong sensitivity (139 sigma_u, margin 0.15 to 0.25 V).
     - high
     - Units of 162 um2 (W/L 4.5/36 since R20) with the pinch-off margin that the falling root keeps; the buffer's random offset held by the nulling loop.
     - dnl over 30 samples; make ladder-sweep, sigma of the worst DNL against unit area
     - met (the CI run): DNL 0.227 LSB worst of 30 at tt with the buffer's random offset included, 0.202 LSB at ff_1v9_125 (dnl_fast)
   * - R18
     - A 1 mV offset from the pair alone would put pF on vsum and slow the loop.
     - high
     - Fast pair kept at 640 um2; a slow nulling pair of 8000 um2 a side senses vsum through 1 MOhm; integrator held for about 1.2 ms after power-up.
     - line_offset over 30 samples; settling after a long hold at code 0, 5 ms after power-up with the nulling loop free (hold_us, hold_tail_mv), at every corner
     - met: offset within -0.48 to +0.52 mV; the rise after the long hold settles within 0.17 us of the ordinary rise (whose steps come while the integrator is still held), with a tail of 0.08 mV or less at its end
   * - C1
     - vdump is the supplied line and vsum is held by the buffer, so the buffer's whole offset stands between the lines.
     - binding row inl
     - As R12: the offset has its own row over the mismatch run and INL runs with -1 and +1 mV at every corner.
     - line_offset, inl_line_offset
     - met: as R12
   * - C2
     - INL is a DC figure; a C-only netlist prints the schematic's INL whatever the wiring.
     - binding row inl
     - As R13: the ladder's configuration extracts resistance and judges INL on that netlist; the DAC's configuration simulates the drawn ladder extracted with capacitance, since the whole DAC on Magic's RC netlist runs far beyond CI's time.
     - ladder's inl row on the RC netlist; fault ladder_strap
     - met: as R13; the whole DAC runs on the ladder extracted with capacitance (doc/failures.md 9)
   * - R19
     - The full-scale rise is set by vg and the ladder's channel, not by the buffer: 11.4 us at ss_1v7_125 (10.2 us at tt).
     - high
     - vg's loop slow after start-up (a slow output of 1/8 unit always on, the start-up output cut by a timer), so that vg floats on the units' gate through a step; units of W/L 4.5/36 for vg's room (R20). Budgets in doc/settling.md.
     - settle_rise and settle_fall at every corner on the drawn ladder; the settling bench prints each step's lowest vsum and vg's excursion (rise_vsum_min_v, rise_vg_exc_mv); dev/settling_budget.py (development decks with ideal elements, doc/settling.md)
     - met (the CI run): rise 2.77 to 7.62 us (ss_1v7_125), fall 2.27 to 4.09 us, on the drawn ladder; lowest vsum 424 to 430 mV and vg's excursion -50.6 to -54.7 mV in the rise; budget and three recorded attempts in doc/settling.md
   * - R20
     - vg has no room at hot corners with low supply: at its rail at ff_1v7_125 and ss_lowrc_1v7_125, the vg loop without gain, M2 out of saturation.
     - high
     - Units of W/L 4.5/36 (vg some 80 mV lower); the biasloop bench prints vg's room, the mirror's ratio error, and no phase margin for a loop without gain.
     - biasloop at every corner (vg_room_mv, gain_vg_db, m2_margin_v, mirror_ratio_err_pct); make crossings (doc/crossings.md)
     - met at the five corners (the CI run): vg 188 to 421 mV under vdd, the vg loop 25.6 to 41.7 dB and 90 to 93 deg; at the crossings ff_1v7_125 and ss_lowrc_1v7_125 vg is 82 and 43 mV under vdd and the loop without gain, with the mirror's ratio held (-0.29 and -0.15 %) and the output windows met (make crossings, doc/crossings.md); listed on signoff/pending (crossing_vg_rail)
   * - R21
     - Start-up is judged without mismatch; the buffer's fast-pair offset stays uncorrected for about 2.5 ms after power-up.
     - medium
     - Not fixed in this cut: the nulling state held through power-down and the start-up over the mismatch run belong to the power-down work (the next issue).
     - none yet; signoff/pending row review_R21
     - open (signoff/pending)
   * - R22
     - Systematic DNL at the fast corners (0.34 LSB at ff_1v9_125 without mismatch, 0.46 LSB worst of 30 samples).
     - medium
     - The MSB shunt as R + R (four units), so that no unit takes the whole drop; switches halving with the bit from W=40 to W=10 (doc/ladder.md, doc/failures.md 15).
     - own row dnl_fast (30 mismatch samples at ff_1v9_125, 0.5 LSB) beside the locked dnl row at tt; the ladder's own sign-off
     - met (the CI run): dnl_fast 0.043 to 0.202 LSB over 30 samples at ff_1v9_125 (0.46 before), DNL at tt 0.051 to 0.227 LSB over 30 samples; the ladder's own sign-off passes with the strap fault caught (2.8 to 4.0 LSB)
   * - R23
     - Operating points that only a transient finds (ss_1v7_m40; the AC benches at ss_lowrc_1v7_m40).
     - medium
     - No second DC state in the supply range (candidate states held and released, dev/op_states.py); the fall-backs are ngspice's homotopy stalling on nA-level nodes (doc/failures.md 16). The transfer bench now powers up from vdd = 0 and reads code 0 after 0.1 s, since a mismatch sample at tt fell back again on the W/L 4.5/36 units. Below 1.3 V of vdd (outside the range) the vg loop has two states, which a rising supply passes.
     - python3 dev/op_states.py at ss_1v7_m40 and ss_lowrc_1v7_m40; the startup bench at every corner; every bench's post refuses a transient op
     - met: one DC state from 1.3 V up at ss_1v7_m40 and ss_lowrc_1v7_m40 (doc/failures.md 16); in the CI run no bench's operating point fell back on a transient op (the posts refuse one), after the transfer bench's power-up and the AC benches' timer nodesets (benches/settled.inc); the biasloop bench under mismatch is R32
   * - R24
     - (Reviewer of the vg redesign, from here on.) On a 1 ms vdd ramp the timer's ramp follows vdd and the start-up output is cut at vdd 0.36 to 1.1 V with vg near 0 V; the slow output alone then takes vg up: startup 270 us at ff_1v9_125 (limit 100), 262 to 336 us at ff_1v9_125 and ff_1v7_125 on the schematic.
     - high
     - The timer's ramp held at vss while vg is under about vdd / 2, which removes the cut at 0.7 V (and the simulation's crawl at ss_1v7_125), and the slow output at 1/4 of a unit, which lifts vg in time after the cut: alone, the hold left 223 us at ff_1v9_125. Holds from the loop's state (a current comparison of the pair's sides) failed to converge at the ss corners and were dropped (doc/failures.md 18).
     - the startup row (10 us and 1 ms ramps at codes 0, 128, 255, every corner)
     - met (the CI run): the start-up row 46.6 to 73.6 us at the five corners on 10 us and 1 ms ramps (ff_1v9_125 63.4 us); 47.5 to 78.1 us at the seven crossings (make crossings); 10 ms ramps are R30
   * - R25
     - A mismatch sample latches at power-up: vg at its rail, root at about 8 mV, the mirror's ratio +250 % (sample 5 at ss_1v7_125, ss_1v7_m40, ss_lowrc_1v7_125, ff_1v7_125), the output 0.25 to 0.7 V off. While root sits low during start-up, M1 and M2 are in deep triode and the drain loop's offset sets their ratio; an offset of -10 mV at x1 latches at ss_1v7_125, tt and ss_1v7_m40 (reviewer's decks).
     - high
     - Not fixed in this cut. Candidate fixes: Iref to M2 only once vg is up, a systematic offset of the drain loop so that x1 stays at or above root, larger load mirrors in the drain loop.
     - none in the sign-off yet (the only mismatch rows are at tt and ff_1v9_125, where it does not latch); signoff/pending row review_R25
     - open (signoff/pending)
   * - R26
     - On a 10 us ramp at the ff crossings the timer cuts while vg is still far from rest (ff_1v7_125: vg 1.348 V of 1.616 V); the settling bench's rise at ff_1v7_125 is then 29.4 us, since its step at 100 us lands while vg creeps.
     - medium
     - As R24: the hold at vdd / 2 does not cover it. Open.
     - make crossings with the settling bench (not in its shortest benches yet)
     - open (signoff/pending row review_R26)
   * - R27
     - vg's headroom at the low-supply hot crossings after the W/L 4.5/36 units: 43 mV at ss_lowrc_1v7_125 and 82 mV at ff_1v7_125, the vg loop's gain -11.4 and -5.6 dB, no phase margin printed; vg follows vdd at 0.7 to 0.8 V/V at 100 Hz there.
     - medium
     - As R20; the crossings stay on signoff/pending (crossing_vg_rail). Left: a slow output that reaches nearer vdd.
     - biasloop at the crossings (make crossings)
     - open: INL 0.057 and 0.061 LSB and full scale 1.4932 and 1.4948 V there (reviewer's transfer runs on the schematic)
   * - R28
     - After a supply dip the timer was not re-armed (no discharge of its ramp), so vg recovered through the slow output alone: 282 to 559 us after dips to 0.9 to 1.5 V for 20 to 50 us. A restart after vdd has been off for 20 to 200 us fails the start-up row at ss_1v7_m40: nothing discharges the buffer's nulling timer's ramp while vdd is off, so the integrator is not held again.
     - medium
     - The hold of R24 discharges the ramp whenever vg falls under about vdd / 2, so a dip that takes vg that far down re-arms the start-up output; a shallower dip still recovers through the slow output.
     - none in the sign-off (no brown-out case in the startup bench yet); signoff/pending row review_R28
     - open
   * - R29
     - A code step before the cut overshoots and settles in 27 to 37 us (ss corners, steps at 30 and 40 us after a 10 us ramp); the cut itself kicks the output by about 2 LSB for 2.5 us.
     - medium
     - Not fixed: a reference is used after its start-up time (datasheet); the cut's kick stays within the start-up row's window.
     - startup row (the cut lies inside its 100 us)
     - open (signoff/pending row review_R29)
   * - R30
     - On a 10 ms vdd ramp the output is 5 LSB off at the ramp's end and 1.3 to 2.4 LSB off 4 ms later: the buffer's nulling integrator is released 1.2 ms after the bias starts, while vdd still ramps.
     - medium
     - Not fixed (the buffer's release from a supply-good signal).
     - none yet; signoff/pending row review_R30
     - open
   * - R31
     - root rises 0.3 to 0.98 V above vdd during start-up (2.0 to 2.77 V on 10 us ramps) while vg is near 0 V, pumped through M2's gate as din rises; partly the model's charge partition, not separated.
     - low
     - Not fixed.
     - none yet; signoff/pending row review_R31
     - open
   * - R32
     - The biasloop bench's operating point falls back on a transient op under mismatch at ss_1v7_m40 (10 of 30) and tt (1 of 30).
     - low
     - Not fixed in the AC benches (the transfer bench's power-up of R23 is the candidate; an AC bench needs an operating point, so its own sweep would need one taken at the end of a start-up transient).
     - none yet; signoff/pending row review_R32
     - open
   * - R33
     - Supply rejection 14 to 19.7 dB at 100 kHz at every corner and code, code 0 included, so the buffer's own.
     - low
     - The path found block by block (design note, "Supply rejection"; doc/failures.md 17); no fix within the start-up row yet.
     - stretch row psrr
     - open (stretch row, signoff/pending stretch_psrr)
   * - R34
     - The power states' plan freed the nulling integrator at ready, some 50 us after the bias starts, while its amplifier needs about 150 us to come up; the output would take about 1.5 ms to settle.
     - high
     - Not built yet: the release counted apart from ready, after the amplifier is up at its slowest corner (the power states' issue). The fourth cut holds the integrator 1.2 ms with its analog timer.
     - the start-up row at every corner (once the sequence is built)
     - open (signoff/pending review_R34)
   * - R35
     - A wake-up through start would clear the held nulling state, and about one sample in five would then miss 0.5 LSB at tt.
     - high
     - Not built yet: a clear given only after rst_n, and an isolation of the integrator through off, start and settle (the power states' issue).
     - the wake-up row over the mismatch run at tt, and the held state's droop at 125 C
     - open (signoff/pending review_R35)
   * - R36
     - A 30-sample row cannot see the drain loop's latch (R25) or its cure: the latch's threshold lies near 1.2 to 2 sigma, and new devices reorder the draws.
     - high
     - Not built yet: a deterministic row with the drain loop's offset forced to -10 and +10 mV at every corner, through the start-up and through a release of the wrong state.
     - the forced-offset row
     - open (signoff/pending review_R36)
   * - R37
     - The power states' rows were not priced against a CI already over its 30 minutes.
     - medium
     - This issue brought the whole CI from 183 to the core-minutes of the README's run (doc/benches.md gives each bench's price); the power states' rows are priced in their own issue.
     - the clean-clone `.ci/run`
     - open for the power states' rows (signoff/pending review_R37)
   * - R38
     - The plan timed the start-up row from rst_n's release, which the reset contract leaves unbounded.
     - medium
     - Not built yet: the locked figure stays timed from the end of the vdd ramp, and the bench will release rst_n at the latest point of the datasheet's contract.
     - the start-up row
     - open (signoff/pending review_R38)
   * - R39
     - The full-scale fall slewed in bursts: at ss_1v7_m40 the output swung between about 0.4 and 1.2 V at about 7 MHz for 2 us and reversed by 521 mV before first entering its band, while settle_fall was met.
     - high
     - The switched slew boosts, whose gates were the flooded fold nodes, replaced by diode clamps on the fold nodes, each mirrored four times into the output gates (design note, "Slewing"; doc/failures.md 19).
     - rows reversal_rise and reversal_fall (settling bench, 1 LSB, every corner)
     - met in the clean-clone run of 6d8b83a (2026-12-26 from 08:51 UTC): reversal_rise 0.46 to 0.60 LSB, reversal_fall 0.65 to 0.93 LSB at the five corners; 0.47 to 0.48 and 0.72 to 0.73 LSB at ss_1v9_m40 and ff_1v7_m40 in development runs
   * - R40
     - The biasloop bench's operating point can land in a second DC state (root 4 mV, the mirror's ratio 88 % low) without a transient op, and still print a phase margin that meets pm_bias.
     - high
     - Not built yet: every AC bench to refuse an operating point that is not the intended one (the mirror's ratio, root against its target, M2's saturation); the cure of R25 and R36 removes the second state.
     - the AC benches at the corners and crossings, and the forced-offset row
     - open (signoff/pending review_R40)
   * - R46
     - The output overshoots its code by up to 0.68 V during start-up (1.68 V at code 128, ss_1v7_m40, 10 us ramp); the start-up row judges only the time to settle.
     - high
     - Not built yet: the output held at vss in off and brought up by the power states' sequence without passing above its code's window.
     - a row of the output's peak from the ramp's start at every corner (0.52, 1.025 and 1.526 V)
     - open (signoff/pending review_R46)
