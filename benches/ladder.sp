elver ladder: the ladder alone, 256 codes between ideal lines (INL)
* vg is found once at code 0 by a bounded ideal servo that holds root at vroot, then held
* for the sweep: a linear servo found false solutions with vg of 14 V to kV.
.param iref = 10u
Vsum   vsum 0 {vline}
Vdump  vdump 0 {vline}
Iref   root 0 {iref}
Vroot  target 0 {vroot}
Vservo servo 0 1
Vhold  hold 0 0
Bvg    vg 0 V = v(hold) + v(servo) * 1.25 * (1 + tanh(2000 * (v(target) - v(root))))

* CODE
Vcode code 0 0
Bs7 s7 0 V = {vdd} * (floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256))
Bs6 s6 0 V = {vdd} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
Bs5 s5 0 V = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
Bs4 s4 0 V = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
Bs3 s3 0 V = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
Bs2 s2 0 V = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
Bs1 s1 0 V = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
Bs0 s0 0 V = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
Bsb7 sb7 0 V = {vdd} - v(s7)
Bsb6 sb6 0 V = {vdd} - v(s6)
Bsb5 sb5 0 V = {vdd} - v(s5)
Bsb4 sb4 0 V = {vdd} - v(s4)
Bsb3 sb3 0 V = {vdd} - v(s3)
Bsb2 sb2 0 V = {vdd} - v(s2)
Bsb1 sb1 0 V = {vdd} - v(s1)
Bsb0 sb0 0 V = {vdd} - v(s0)

Xladder vsum vdump root vg s7 s6 s5 s4 s3 s2 s1 s0 sb7 sb6 sb5 sb4 sb3 sb2 sb1 sb0 0 elver_ladder
.options reltol=1e-6
.control
set num_threads=1
op
let vgop = v(vg)
alter Vservo dc = 0
alter Vhold dc = vgop
dc Vcode 0 255 1
let isum = -i(Vsum)
let lsb = (isum[255] - isum[0]) / 255
let err = abs(isum - isum[0] - lsb * v(code)) / lsb
let inl = vecmax(err)
let vg128 = v(vg)[128]
let root128 = v(root)[128]
let rootmin = vecmin(v(root))
let rootmax = vecmax(v(root))
echo "inl_lsb = $&inl"
echo "vg_v = $&vg128"
echo "root_v = $&root128"
echo "root_min_v = $&rootmin"
echo "root_max_v = $&rootmax"
.endc
.end
