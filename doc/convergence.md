# Convergence record: reltol 1e-5 against 1e-6

Generated on the second cut, 2026-12-25, outside CI, by the two `signoff sim` runs that
`make convergence CORNER=tt_1v8_27` makes (run here with `-j 3`) and elver/convergence.py: the benches that judge INL, DNL, an offset or an output level (transfer,
settling, startup) run once at the configuration's reltol 1e-5 and once with
`-D reltol=1e-6`. Every figure in LSB moves by at most 0.0016 LSB, every figure in mV by
at most 0.0009 mV and every output level by at most 10 uV, all under the bound of 0.02 LSB
(0.02 mV); settling and start-up times move by at most 0.01 us. The output follows as
printed.

```
bench      where                    figure                    reltol 1e-5    reltol 1e-6        moves
settling   tt_1v8_27                c85_root_min_v               0.199066       0.199065        1e-06
settling   tt_1v8_27                c85_slew_us                   1.99724        1.99728       -4e-05
settling   tt_1v8_27                c85_us                        6.85438        6.85452     -0.00014
settling   tt_1v8_27                c85_vg_min_v                  1.55432        1.55432            0
settling   tt_1v8_27                fall_root_min_v              0.201954       0.201953        1e-06
settling   tt_1v8_27                fall_slew_us                   1.3244        1.32451     -0.00011
settling   tt_1v8_27                fall_us                       3.04961        3.04953        8e-05
settling   tt_1v8_27                fall_vg_min_v                 1.56672        1.56672            0
settling   tt_1v8_27                hold_tail_mv                0.0715779      0.0715808     -2.9e-06
settling   tt_1v8_27                hold_us                       10.1236        10.1236            0
settling   tt_1v8_27                mid_root_min_v               0.199414       0.199417       -3e-06
settling   tt_1v8_27                mid_slew_us                   1.74491        1.74455      0.00036
settling   tt_1v8_27                mid_us                        1.74491        1.74455      0.00036
settling   tt_1v8_27                mid_vg_min_v                  1.56634        1.56634            0
settling   tt_1v8_27                rise_root_min_v              0.161612       0.161602        1e-05
settling   tt_1v8_27                rise_slew_us                  1.76301        1.76302       -1e-05
settling   tt_1v8_27                rise_us                       10.0802         10.082      -0.0018
settling   tt_1v8_27                rise_vg_min_v                 1.51861        1.51858        3e-05
settling   tt_1v8_27                root_min_v                   0.161612       0.161602        1e-05
settling   tt_1v8_27                vg_min_v                      1.51861        1.51858        3e-05
startup    tt_1v8_27                idd_10u_c0_ua                 105.132         105.13        0.002
startup    tt_1v8_27                idd_10u_c128_ua               113.994        113.995       -0.001
startup    tt_1v8_27                idd_10u_c255_ua               123.635        123.636       -0.001
startup    tt_1v8_27                idd_1m_c0_ua                  105.134        105.134            0
startup    tt_1v8_27                idd_1m_c128_ua                    114            114            0
startup    tt_1v8_27                idd_1m_c255_ua                123.659        123.659            0
startup    tt_1v8_27                t_10u_c0_us                   49.5799        49.5802      -0.0003
startup    tt_1v8_27                t_10u_c128_us                  49.886        49.8867      -0.0007
startup    tt_1v8_27                t_10u_c255_us                 49.9264        49.9287      -0.0023
startup    tt_1v8_27                t_1m_c0_us                    450.364        450.372       -0.008
startup    tt_1v8_27                t_1m_c128_us                  954.044        954.048       -0.004
startup    tt_1v8_27                t_1m_c255_us                  2032.85        2032.86        -0.01
startup    tt_1v8_27                t_valid_us                    2032.85        2032.86        -0.01
startup    tt_1v8_27                vout_10u_c0_v                0.499991       0.499991            0
startup    tt_1v8_27                vout_10u_c128_v               0.99934        0.99934            0
startup    tt_1v8_27                vout_10u_c255_v               1.49514        1.49514            0
startup    tt_1v8_27                vout_1m_c0_v                 0.500304       0.500304            0
startup    tt_1v8_27                vout_1m_c128_v               0.999843       0.999843            0
startup    tt_1v8_27                vout_1m_c255_v                1.49691        1.49691            0
transfer   tt_1v8_27                dnl_lsb                      0.113869       0.112458      0.00141
transfer   tt_1v8_27                inl_lsb                     0.0632767      0.0621197      0.00116
transfer   tt_1v8_27                line_diff_max_mv            0.0183775      0.0185852    -0.000208
transfer   tt_1v8_27                line_offset_mv             0.00953422     0.00987685    -0.000343
transfer   tt_1v8_27                mirror_margin_v              0.114261       0.114261            0
transfer   tt_1v8_27                no_margin_c0_v               0.404591       0.404591            0
transfer   tt_1v8_27                no_margin_c255_v              1.40645        1.40645            0
transfer   tt_1v8_27                pinchoff_margin_v             0.38047       0.380471       -1e-06
transfer   tt_1v8_27                po_margin_c0_v                1.21251        1.21251            0
transfer   tt_1v8_27                po_margin_c255_v             0.195711       0.195717       -6e-06
transfer   tt_1v8_27                root_min_v                   0.202238       0.202238            0
transfer   tt_1v8_27                root_v                       0.202241       0.202241            0
transfer   tt_1v8_27                vg_v                          1.56747        1.56747            0
transfer   tt_1v8_27                vout_full_v                   1.49535        1.49534        1e-05
transfer   tt_1v8_27                vout_zero_v                  0.499998       0.499998            0
transfer   tt_1v8_27_vdd_1.7        dnl_lsb                      0.105064       0.103591      0.00147
transfer   tt_1v8_27_vdd_1.7        inl_lsb                     0.0607344      0.0591731      0.00156
transfer   tt_1v8_27_vdd_1.7        line_diff_max_mv            0.0187707      0.0179069     0.000864
transfer   tt_1v8_27_vdd_1.7        line_offset_mv             0.00970945     0.00999849    -0.000289
transfer   tt_1v8_27_vdd_1.7        mirror_margin_v              0.111316       0.111317       -1e-06
transfer   tt_1v8_27_vdd_1.7        no_margin_c0_v               0.406124       0.406124            0
transfer   tt_1v8_27_vdd_1.7        no_margin_c255_v              1.40807        1.40806        1e-05
transfer   tt_1v8_27_vdd_1.7        pinchoff_margin_v            0.373624       0.373625       -1e-06
transfer   tt_1v8_27_vdd_1.7        po_margin_c0_v                1.11309        1.11309            0
transfer   tt_1v8_27_vdd_1.7        po_margin_c255_v             0.094776      0.0947835     -7.5e-06
transfer   tt_1v8_27_vdd_1.7        root_min_v                   0.199307       0.199307            0
transfer   tt_1v8_27_vdd_1.7        root_v                        0.19931        0.19931            0
transfer   tt_1v8_27_vdd_1.7        vg_v                          1.55926        1.55926            0
transfer   tt_1v8_27_vdd_1.7        vout_full_v                   1.49538        1.49537        1e-05
transfer   tt_1v8_27_vdd_1.7        vout_zero_v                  0.499999       0.499999            0
0 figures move by the bound or more; 0 missing
```
