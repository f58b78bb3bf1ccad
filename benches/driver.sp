elver driver: make-before-break overlap of every switch pair (R2)
* elver_drv in the DAC after its power-up, so the switches see the ladder at its own vg and root;
* a measure that does not run leaves its sentinel (-1) and no figure is printed.

.include $ROOT/ip/elver_dac.spice
Vdd   vdd 0 PWL(0 0 10u {vdd})
Vref  vref 0 {vline}
Vline vline 0 {vline}
Vset  vset 0 {vset}

* bit sources: code 127 from power-up, 128 at 100.2 us, 127 at 100.3 us, 0 at 100.4 us,
* 255 at 100.5 us, 0 at 100.6 us; edges 1 ns
Vq7 q7 0 PWL(0 0 100.2u 0 100.201u {vdd} 100.3u {vdd} 100.301u 0 100.5u 0 100.501u {vdd} 100.6u {vdd} 100.601u 0)
Vq6 q6 0 PWL(0 {vdd} 100.2u {vdd} 100.201u 0 100.3u 0 100.301u {vdd} 100.4u {vdd} 100.401u 0 100.5u 0 100.501u {vdd} 100.6u {vdd} 100.601u 0)
Vq5 q5 0 PWL(0 {vdd} 100.2u {vdd} 100.201u 0 100.3u 0 100.301u {vdd} 100.4u {vdd} 100.401u 0 100.5u 0 100.501u {vdd} 100.6u {vdd} 100.601u 0)
Vq4 q4 0 PWL(0 {vdd} 100.2u {vdd} 100.201u 0 100.3u 0 100.301u {vdd} 100.4u {vdd} 100.401u 0 100.5u 0 100.501u {vdd} 100.6u {vdd} 100.601u 0)
Vq3 q3 0 PWL(0 {vdd} 100.2u {vdd} 100.201u 0 100.3u 0 100.301u {vdd} 100.4u {vdd} 100.401u 0 100.5u 0 100.501u {vdd} 100.6u {vdd} 100.601u 0)
Vq2 q2 0 PWL(0 {vdd} 100.2u {vdd} 100.201u 0 100.3u 0 100.301u {vdd} 100.4u {vdd} 100.401u 0 100.5u 0 100.501u {vdd} 100.6u {vdd} 100.601u 0)
Vq1 q1 0 PWL(0 {vdd} 100.2u {vdd} 100.201u 0 100.3u 0 100.301u {vdd} 100.4u {vdd} 100.401u 0 100.5u 0 100.501u {vdd} 100.6u {vdd} 100.601u 0)
Vq0 q0 0 PWL(0 {vdd} 100.2u {vdd} 100.201u 0 100.3u 0 100.301u {vdd} 100.4u {vdd} 100.401u 0 100.5u 0 100.501u {vdd} 100.6u {vdd} 100.601u 0)
.include $ROOT/benches/pins.inc
Xdac vdd 0 vref vline vset b7 b6 b5 b4 b3 b2 b1 b0 out elver_dac
Rload out 0 100k
Cload out 0 50p

* time points at most 200 ps apart through the code edges: the pulse's corners are breakpoints
Vtick tick 0 PULSE(0 1 100.1u 100p 100p 0 200p)
Rtick tick 0 1k

* gear took 40 % fewer iterations than trapezoidal through the power-up, for the same crossings
.option method=gear bypass=1 klu
.save v(vdd) v(xdac.s7) v(xdac.s6) v(xdac.s5) v(xdac.s4) v(xdac.s3) v(xdac.s2) v(xdac.s1) v(xdac.s0) v(xdac.sb7) v(xdac.sb6) v(xdac.sb5) v(xdac.sb4) v(xdac.sb3) v(xdac.sb2) v(xdac.sb1) v(xdac.sb0)

.control
set num_threads=1
* power-up from vdd = 0, code 127 settled by 100 us (startup bench)
tran 10n 100.7u 0 10u
* crossings read against the window's start: meas prints times to 7 digits
let trel = time - 100u
setscale trel
let th = v(vdd)[length(v(vdd))-1] / 2
let ovmin = 1
let gapmax = 0
let bad = 0
* bit 7: rises at 200 ns and 500 ns, falls at 300 ns and 600 ns
foreach te 199n 499n
  let tup = -1
  let tdn = -1
  meas tran tup when v(xdac.s7)=$&th rise=1 td=$te
  meas tran tdn when v(xdac.sb7)=$&th fall=1 td=$te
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
  meas tran tup when v(xdac.sb7)=$&th rise=1 td=$te
  meas tran tdn when v(xdac.s7)=$&th fall=1 td=$te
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
    meas tran tup when v(xdac.s$k)=$&th rise=1 td=$te
    meas tran tdn when v(xdac.sb$k)=$&th fall=1 td=$te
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
    meas tran tup when v(xdac.sb$k)=$&th rise=1 td=$te
    meas tran tdn when v(xdac.s$k)=$&th fall=1 td=$te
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
