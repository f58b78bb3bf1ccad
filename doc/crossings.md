# Crossings beyond the five corners

Each block's shortest bench ran once, outside CI, at the crossings that the ranges allow
(`make crossings`: `signoff sim benches/crossings.toml driver biasloop bufloop transfer
startup --samples 0` on the second cut, 2026-12-25). Slow devices at 1.9 V and -40 C; fast
devices at 1.7 V and both temperatures; passives against transistors (slow devices with low
R and C, fast devices with high R and C, each at 1.7 V and both temperatures). The figures
are those that each run printed (its post.log). The benches judge: elver_drv (driver,
mbb_overlap), elver_vi and elver_bias's loops (biasloop, pm_bias), elver_buf (bufloop,
pm_buffer), the ladder and the resistor network (transfer: inl, out_zero, out_full) and
elver_bias's start-up (startup).

| crossing | bench | figure | limit | met |
|---|---|---|---|---|
| ss_1v9_m40 | driver | overlap 0.62 ns | >= 0.05 ns | yes |
| ss_1v9_m40 | biasloop | pm 67.6 deg | >= 50 deg | yes |
| ss_1v9_m40 | bufloop | pm 74.2 deg (200 pF), 123.1 deg (10 pF) | >= 50 deg | yes |
| ss_1v9_m40 | transfer | INL 0.074 LSB, out 0.5000 / 1.4953 V | 1.0 LSB, windows | yes |
| ss_1v9_m40 | startup | 54.6 us | <= 100 us | yes |
| ff_1v7_125 | driver | overlap 0.67 ns | >= 0.05 ns | yes |
| ff_1v7_125 | biasloop | no figure: the vg loop's gain at 1 Hz is 0.23, vg 1.640 V at its rail, M2 10 mV out of saturation | >= 50 deg | no (listed) |
| ff_1v7_125 | bufloop | pm 54.9 deg (200 pF), 103.7 deg (10 pF) | >= 50 deg | yes |
| ff_1v7_125 | transfer | INL 0.120 LSB, out 0.5003 / 1.4878 V | 1.0 LSB, windows | yes |
| ff_1v7_125 | startup | 905 us (1 ms ramp; 46 to 48 us after the 10 us ramp) | <= 100 us | no (as at the corners) |
| ff_1v7_m40 | driver | overlap 0.57 ns | >= 0.05 ns | yes |
| ff_1v7_m40 | biasloop | pm 70.6 deg | >= 50 deg | yes |
| ff_1v7_m40 | bufloop | pm 60.5 deg (200 pF), 114.3 deg (10 pF) | >= 50 deg | yes |
| ff_1v7_m40 | transfer | INL 0.140 LSB, out 0.5000 / 1.4950 V | 1.0 LSB, windows | yes |
| ff_1v7_m40 | startup | 1623 us (1 ms ramp) | <= 100 us | no (as at the corners) |
| ss_lowrc_1v7_m40 | driver | overlap 0.78 ns | >= 0.05 ns | yes |
| ss_lowrc_1v7_m40 | biasloop | no figure: the operating point was found by a transient (vg 0 V), refused | >= 50 deg | no (listed) |
| ss_lowrc_1v7_m40 | bufloop | no figure: the same refused operating point | >= 50 deg | no (listed) |
| ss_lowrc_1v7_m40 | transfer | INL 0.206 LSB, DNL 0.41 LSB without mismatch, out 0.5000 / 1.4951 V | 1.0 LSB, windows | yes |
| ss_lowrc_1v7_m40 | startup | 1646 us (1 ms ramp) | <= 100 us | no (as at the corners) |
| ss_lowrc_1v7_125 | driver | overlap 0.91 ns | >= 0.05 ns | yes |
| ss_lowrc_1v7_125 | biasloop | no figure: the vg loop's gain at 1 Hz is 0.13, vg 1.674 V at its rail, M2 27 mV out of saturation | >= 50 deg | no (listed) |
| ss_lowrc_1v7_125 | bufloop | pm 54.7 deg (200 pF), 107.1 deg (10 pF) | >= 50 deg | yes |
| ss_lowrc_1v7_125 | transfer | INL 0.138 LSB, out 0.5003 / 1.4916 V | 1.0 LSB, windows | yes |
| ss_lowrc_1v7_125 | startup | no figure: ngspice had not finished after 30 minutes (signoff's time-out) | <= 100 us | no (listed) |
| ff_highrc_1v7_m40 | driver | overlap 0.57 ns | >= 0.05 ns | yes |
| ff_highrc_1v7_m40 | biasloop | pm 69.5 deg | >= 50 deg | yes |
| ff_highrc_1v7_m40 | bufloop | pm 72.7 deg (200 pF), 122.9 deg (10 pF) | >= 50 deg | yes |
| ff_highrc_1v7_m40 | transfer | INL 0.139 LSB, out 0.5000 / 1.4952 V | 1.0 LSB, windows | yes |
| ff_highrc_1v7_m40 | startup | 1246 us (1 ms ramp) | <= 100 us | no (as at the corners) |
| ff_highrc_1v7_125 | driver | overlap 0.67 ns | >= 0.05 ns | yes |
| ff_highrc_1v7_125 | biasloop | pm 73.4 deg | >= 50 deg | yes |
| ff_highrc_1v7_125 | bufloop | pm 68.1 deg (200 pF), 113.7 deg (10 pF) | >= 50 deg | yes |
| ff_highrc_1v7_125 | transfer | INL 0.138 LSB, out 0.5004 / 1.4949 V | 1.0 LSB, windows | yes |
| ff_highrc_1v7_125 | startup | 1993 us (1 ms ramp) | <= 100 us | no (as at the corners) |

What the crossings found, each listed on `signoff/pending` (not mended in this cut):

- Hot at 1.7 V with a low sheet resistance (ff_1v7_125, ss_lowrc_1v7_125), Iref is high and
  the ladder's units are slow, so vg needs more than vdd allows: vg sits at its rail, the vg
  loop has no gain left, root falls and the mirror's output device leaves saturation by 10
  to 27 mV. The drain loop keeps the mirror's ratio, and the transfer rows still hold there
  (out_full 1.4878 and 1.4916 V).
- At ss_lowrc_1v7_m40 the operating point of the AC benches was found only by a transient,
  with vg at 0 V, and the post scripts refused it. The transfer and startup benches, which
  start from their own ramp or operating point, ran there.
- The start-up miss of the 1 ms ramp (the nulling integrator's windup) shows at the
  crossings as at the corners. At ss_lowrc_1v7_125 the start-up bench's ngspice run did not
  finish within signoff's 30 minutes and gave no figure.

Rerun at ss_lowrc_1v7_m40 on the circuit with the W=4.5 L=18 units (`signoff sim
benches/crossings.toml biasloop bufloop --corner ss_lowrc_1v7_m40`): the operating point
converges by gmin stepping, with no transient op, and the benches give pm_bias 69.3 deg (vg
1.559 V) and pm_buffer 61.6 deg (200 pF) and 106.3 deg (10 pF). The transient op of the second cut was a simulator's failure, not a second state of the
circuit (`doc/failures.md` 16).
