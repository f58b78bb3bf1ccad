elver supply: vdd current at code 128, no load, from a settled transient
.include $ROOT/ip/elver_dac.spice
Vdd   vdd 0 PWL(0 0 10u {vdd})
Vref  vref 0 {vline}
Vline vline 0 {vline}
Vset  vset 0 {vset}
Vcode code 0 128
.include $ROOT/benches/code.inc
Xdac vdd 0 vref vline vset b7 b6 b5 b4 b3 b2 b1 b0 out elver_dac
* device bypass and KLU, as in the start-up bench
.option bypass=1 klu
.save i(vdd) i(vline)
.control
set num_threads=1
tran 50n 200u 0 100n uic
meas tran idd_avg avg i(vdd) from=180u to=200u
meas tran iline_avg avg i(vline) from=180u to=200u
let idd_ua = -idd_avg * 1e6
let iline_ua = -iline_avg * 1e6
print idd_ua iline_ua
.endc
.end
