# Crossings beyond the five corners

Each block's shortest bench ran once, outside CI, at the crossings that the ranges allow
(`make crossings`: `signoff sim benches/crossings.toml driver biasloop bufloop transfer
startup --samples 0`, 2026-12-26 from 02:28 UTC, on commit 5daaa95: W/L 4.5/36 units, the
MSB shunt split, the slow vg loop with the slow output at 1/4 of a unit and the timer's hold).
Slow devices at 1.9 V and -40 C; fast devices at 1.7 V and both temperatures; passives
against transistors (slow devices with low R and C, fast devices with high R and C, each at
1.7 V and both temperatures). The figures are those that each run printed (its run.log and
post.log). The benches judge: elver_drv (driver, mbb_overlap), elver_vi and elver_bias's
loops (biasloop, pm_bias), elver_buf (bufloop, pm_buffer), the ladder and the resistor network
(transfer: inl, out_zero, out_full) and elver_bias's start-up (startup).

| crossing | bench | figure | limit | met |
|---|---|---|---|---|
| ss_1v9_m40 | driver | overlap 0.39 ns | >= 0.05 ns | yes |
| ss_1v9_m40 | biasloop | pm 67.6 deg; vg 1.428 V, 472 mV under vdd, vg loop 43.1 dB; M2 179 mV in saturation | >= 50 deg | yes |
| ss_1v9_m40 | bufloop | pm 74.0 deg (200 pF), 121.3 deg (10 pF) | >= 50 deg | yes |
| ss_1v9_m40 | transfer | INL 0.128 LSB, DNL 0.205 LSB without mismatch, out 0.5000 / 1.4951 V | 1.0 LSB, windows | yes |
| ss_1v9_m40 | startup | 77.9 us | <= 100 us | yes |
| ff_1v7_125 | driver | overlap 0.42 ns | >= 0.05 ns | yes |
| ff_1v7_125 | biasloop | no pm figure: the vg loop's gain -5.4 dB (under one), vg 1.618 V, 82 mV under vdd; M2 18.5 mV in saturation; the mirror's ratio error -0.29 % | >= 50 deg | no (ratio held; listed) |
| ff_1v7_125 | bufloop | pm 55.1 deg (200 pF), 99.5 deg (10 pF) | >= 50 deg | yes |
| ff_1v7_125 | transfer | INL 0.058 LSB, DNL 0.071 LSB without mismatch, out 0.5001 / 1.4932 V | 1.0 LSB, windows | yes |
| ff_1v7_125 | startup | 60.5 us | <= 100 us | yes |
| ff_1v7_m40 | driver | overlap 0.37 ns | >= 0.05 ns | yes |
| ff_1v7_m40 | biasloop | pm 70.6 deg; vg 1.474 V, 226 mV under vdd, vg loop 36.4 dB; M2 159 mV in saturation | >= 50 deg | yes |
| ff_1v7_m40 | bufloop | pm 60.6 deg (200 pF), 102.3 deg (10 pF) | >= 50 deg | yes |
| ff_1v7_m40 | transfer | INL 0.034 LSB, DNL 0.053 LSB without mismatch, out 0.5000 / 1.4949 V | 1.0 LSB, windows | yes |
| ff_1v7_m40 | startup | 49.9 us | <= 100 us | yes |
| ss_lowrc_1v7_m40 | driver | overlap 0.50 ns | >= 0.05 ns | yes |
| ss_lowrc_1v7_m40 | biasloop | pm 69.4 deg; vg 1.556 V, 144 mV under vdd, vg loop 24.9 dB; M2 171 mV in saturation | >= 50 deg | yes |
| ss_lowrc_1v7_m40 | bufloop | pm 61.6 deg (200 pF), 106.7 deg (10 pF) | >= 50 deg | yes |
| ss_lowrc_1v7_m40 | transfer | INL 0.026 LSB, DNL 0.034 LSB without mismatch, out 0.5000 / 1.4950 V | 1.0 LSB, windows | yes |
| ss_lowrc_1v7_m40 | startup | 47.5 us | <= 100 us | yes |
| ss_lowrc_1v7_125 | driver | overlap 0.57 ns | >= 0.05 ns | yes |
| ss_lowrc_1v7_125 | biasloop | no pm figure: the vg loop's gain -11.4 dB (under one), vg 1.657 V, 43 mV under vdd; M2 8.3 mV in saturation; the mirror's ratio error -0.15 % | >= 50 deg | no (ratio held; listed) |
| ss_lowrc_1v7_125 | bufloop | pm 54.9 deg (200 pF), 104.5 deg (10 pF) | >= 50 deg | yes |
| ss_lowrc_1v7_125 | transfer | INL 0.064 LSB, DNL 0.084 LSB without mismatch, out 0.5001 / 1.4948 V | 1.0 LSB, windows | yes |
| ss_lowrc_1v7_125 | startup | 53.0 us | <= 100 us | yes |
| ff_highrc_1v7_m40 | driver | overlap 0.37 ns | >= 0.05 ns | yes |
| ff_highrc_1v7_m40 | biasloop | pm 69.5 deg; vg 1.353 V, 347 mV under vdd, vg loop 42.8 dB; M2 163 mV in saturation | >= 50 deg | yes |
| ff_highrc_1v7_m40 | bufloop | pm 72.6 deg (200 pF), 113.3 deg (10 pF) | >= 50 deg | yes |
| ff_highrc_1v7_m40 | transfer | INL 0.229 LSB, DNL 0.368 LSB without mismatch, out 0.5000 / 1.4950 V | 1.0 LSB, windows | yes |
| ff_highrc_1v7_m40 | startup | 66.7 us | <= 100 us | yes |
| ff_highrc_1v7_125 | driver | overlap 0.42 ns | >= 0.05 ns | yes |
| ff_highrc_1v7_125 | biasloop | pm 73.4 deg; vg 1.433 V, 267 mV under vdd, vg loop 33.5 dB; M2 44 mV in saturation | >= 50 deg | yes |
| ff_highrc_1v7_125 | bufloop | pm 68.2 deg (200 pF), 105.1 deg (10 pF) | >= 50 deg | yes |
| ff_highrc_1v7_125 | transfer | INL 0.139 LSB, DNL 0.223 LSB without mismatch, out 0.5002 / 1.4949 V | 1.0 LSB, windows | yes |
| ff_highrc_1v7_125 | startup | 78.1 us | <= 100 us | yes |

What the crossings found:

- Hot at 1.7 V with a low sheet resistance (ff_1v7_125, ss_lowrc_1v7_125), Iref is high and
  the units are slow, so vg needs more than its driver reaches: vg sits 82 and 43 mV under
  vdd, the vg loop's gain is under one, and the biasloop bench prints no phase margin there
  (pm_bias not measured). The drain loop holds the mirror's ratio (error -0.29 and -0.15 %,
  M2 still 18.5 and 8.3 mV in saturation) and the output windows hold (full scale 1.4932 and
  1.4948 V, INL 0.058 and 0.064 LSB). This is the issue's fall-back, Iref's ratio held with vg
  at its rail; vg's room there stays on `signoff/pending` (crossing_vg_rail), and the
  settling note's vg window gives what each option would be worth. With the W/L 4/36 units
  of the third cut vg sat at its rail at both (1.640 and 1.674 V) and M2 was 10 to 27 mV out
  of saturation.
- At ss_lowrc_1v7_m40 the AC benches' operating point now converges (no transient op):
  pm_bias 69.4 deg with vg 144 mV under vdd. The transient op of the second cut was the
  simulator's, not a second state of the circuit (`failures.md` 16).
- The start-up row is met at every crossing (47.5 to 78.1 us), where the third cut missed it
  on the 1 ms ramp (905 to 1993 us) and did not finish at ss_lowrc_1v7_125.
- Cold with high passives (ff_highrc_1v7_m40) the ladder's systematic DNL is 0.368 LSB
  without mismatch (pinch-off margin 0.157 V, the least of any run), INL 0.229 LSB. The DNL
  row binds at tt only, but the margin for mismatch there is small; not judged over a
  mismatch run at that crossing.
- The reviewer's further cases at the crossings (the timer's cut at ff_1v7_125 on a 10 us
  ramp and the settling bench there, R26) are not among these shortest benches.
