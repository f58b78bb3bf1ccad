elver driver: make-before-break overlap of every switch pair (R2)
* Codes 127 -> 128 -> 127 -> 0 -> 255 -> 0 with 1 ns bit edges: every bit rises and falls at
* least twice; a measure that does not run leaves its sentinel (-1) and no figure is printed.

* vg: the first-cut ladder gate level (root about 0.28 V at tt, ladder sweep); the
* switches' load hardly depends on it.
.param vg_fixed = 0.97

Vdd vdd 0 PWL(0 0 100n {vdd})
Vsum vsum 0 {vline}
Vdump vdump 0 {vline}
Vg vg 0 {vg_fixed}
Iroot root 0 10u

* bit sources: code 127 until 200 ns, 128 at 200 ns, 127 at 300 ns, 0 at 400 ns,
* 255 at 500 ns, 0 at 600 ns; edges 1 ns
Vq7 q7 0 PWL(0 0 200n 0 201n {vdd} 300n {vdd} 301n 0 500n 0 501n {vdd} 600n {vdd} 601n 0)
Vq6 q6 0 PWL(0 {vdd} 200n {vdd} 201n 0 300n 0 301n {vdd} 400n {vdd} 401n 0 500n 0 501n {vdd} 600n {vdd} 601n 0)
Vq5 q5 0 PWL(0 {vdd} 200n {vdd} 201n 0 300n 0 301n {vdd} 400n {vdd} 401n 0 500n 0 501n {vdd} 600n {vdd} 601n 0)
Vq4 q4 0 PWL(0 {vdd} 200n {vdd} 201n 0 300n 0 301n {vdd} 400n {vdd} 401n 0 500n 0 501n {vdd} 600n {vdd} 601n 0)
Vq3 q3 0 PWL(0 {vdd} 200n {vdd} 201n 0 300n 0 301n {vdd} 400n {vdd} 401n 0 500n 0 501n {vdd} 600n {vdd} 601n 0)
Vq2 q2 0 PWL(0 {vdd} 200n {vdd} 201n 0 300n 0 301n {vdd} 400n {vdd} 401n 0 500n 0 501n {vdd} 600n {vdd} 601n 0)
Vq1 q1 0 PWL(0 {vdd} 200n {vdd} 201n 0 300n 0 301n {vdd} 400n {vdd} 401n 0 500n 0 501n {vdd} 600n {vdd} 601n 0)
Vq0 q0 0 PWL(0 {vdd} 200n {vdd} 201n 0 300n 0 301n {vdd} 400n {vdd} 401n 0 500n 0 501n {vdd} 600n {vdd} 601n 0)
.include $ROOT/benches/pins.inc

Xdrv b7 b6 b5 b4 b3 b2 b1 b0 s7 s6 s5 s4 s3 s2 s1 s0 sb7 sb6 sb5 sb4 sb3 sb2 sb1 sb0 vdd 0 elver_drv
Xlad vsum vdump root vg s7 s6 s5 s4 s3 s2 s1 s0 sb7 sb6 sb5 sb4 sb3 sb2 sb1 sb0 0 elver_ladder

.save v(vdd) v(s7) v(s6) v(s5) v(s4) v(s3) v(s2) v(s1) v(s0) v(sb7) v(sb6) v(sb5) v(sb4) v(sb3) v(sb2) v(sb1) v(sb0)

.control
set num_threads=1
* steps of at most 200 ps, finer through the edges: 10 ps moved no crossing by more than 0.5 ps
tran 5p 700n 0 200p uic
let th = v(vdd)[length(v(vdd))-1] / 2
let ovmin = 1
let gapmax = 0
let bad = 0
* bit 7: rises at 200 ns and 500 ns, falls at 300 ns and 600 ns
foreach te 199n 499n
  let tup = -1
  let tdn = -1
  meas tran tup when v(s7)=$&th rise=1 td=$te
  meas tran tdn when v(sb7)=$&th fall=1 td=$te
  if (tup < 0) | (tdn < 0)
    let bad = bad + 1
  end
  let ov = (tdn - tup) * 1e9
  if ov < ovmin
    let ovmin = ov
  end
  if -ov > gapmax
    let gapmax = -ov
  end
end
foreach te 299n 599n
  let tup = -1
  let tdn = -1
  meas tran tup when v(sb7)=$&th rise=1 td=$te
  meas tran tdn when v(s7)=$&th fall=1 td=$te
  if (tup < 0) | (tdn < 0)
    let bad = bad + 1
  end
  let ov = (tdn - tup) * 1e9
  if ov < ovmin
    let ovmin = ov
  end
  if -ov > gapmax
    let gapmax = -ov
  end
end
* bits 6..0: rise at 300 ns and 500 ns, fall at 200, 400 and 600 ns
foreach k 6 5 4 3 2 1 0
  foreach te 299n 499n
    let tup = -1
    let tdn = -1
    meas tran tup when v(s$k)=$&th rise=1 td=$te
    meas tran tdn when v(sb$k)=$&th fall=1 td=$te
    if (tup < 0) | (tdn < 0)
      let bad = bad + 1
    end
    let ov = (tdn - tup) * 1e9
    if ov < ovmin
      let ovmin = ov
    end
    if -ov > gapmax
      let gapmax = -ov
    end
  end
  foreach te 199n 399n 599n
    let tup = -1
    let tdn = -1
    meas tran tup when v(sb$k)=$&th rise=1 td=$te
    meas tran tdn when v(s$k)=$&th fall=1 td=$te
    if (tup < 0) | (tdn < 0)
      let bad = bad + 1
    end
    let ov = (tdn - tup) * 1e9
    if ov < ovmin
      let ovmin = ov
    end
    if -ov > gapmax
      let gapmax = -ov
    end
  end
end
if bad > 0
  echo driver: $&bad crossing measures did not run: no figures
else
  if ovmin < 0
    let ovmin = 0
  end
  echo overlap_ns = $&ovmin
  echo gap_ns = $&gapmax
end
.endc
.end
