"""Development decks of the full-scale rise's budget (doc/settling.md): not benches."""
import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from elver.measure import HALF_LSB_V, read_columns  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "dev"))
from op_states import CORNERS, SPICEINIT, header  # noqa: E402  (the corner's model header, as the benches load it)

OUT = os.path.join(ROOT, "build", "dev", "settling_budget")
CELLS = ("elver_bias", "elver_vi", "elver_rnet", "elver_ladder", "elver_drv", "elver_buf", "elver_dac")
STEP = 100e-6
SPAN = 40e-6
UNIT = "W=4.5 L=18 ad=1.305 as=1.305 pd=9.58 ps=9.58"


def fixture(bits, pins):
    """The DAC powered up from vdd = 0 (param hold), its code pins and the load."""
    return f"""Vdd vdd 0 PWL(0 {{hold * vdd}} 10u {{vdd}})
Vref vref 0 {{vline}}
Vline vline 0 {{vline}}
Vset vset 0 {{vset}}
{bits}{pins}
Xdac vdd 0 vref vline vset b7 b6 b5 b4 b3 b2 b1 b0 out elver_dac
Rload out 0 100k
Cload out 0 50p
"""


def cells(edits):
    text = ""
    for cell in CELLS:
        with open(os.path.join(ROOT, "ip", cell + ".spice")) as f:
            s = f.read()
        for old, new in edits.get(cell, ()):
            if old not in s:
                raise SystemExit(f"{cell}: no line {old!r} to change")
            s = s.replace(old, new)
        text += s + "\n"
    return text


def deck(corner, edits, extra, op_only=False):
    pins = open(os.path.join(ROOT, "benches", "pins.inc")).read()
    bits = "".join(f"Vq{k} q{k} 0 DC 0 PWL(0 0 {STEP} 0 {STEP + 1e-9} {{vdd}})\n" for k in range(8))
    high = "".join(f"alter vq{k} dc = vddc\n" for k in range(8))
    low = "".join(f"alter vq{k} dc = 0\n" for k in range(8))
    probes = "v(out) v(xdac.vsum) v(xdac.vg) v(xdac.root) v(b7)"
    m2 = "@m.xdac.xvi.xn2.msky130_fd_pr__nfet_01v8"
    m2_print = f"print v(xdac.vg) {m2}[id] {m2}[vdsat]\n" if op_only else ""
    run = f"""alterparam hold = 0
reset
tran 10n {STEP + SPAN} 0 20n
wrdata rise.dat {probes}
"""
    return header(corner) + cells(edits) + f"""
.param hold = 1
.csparam vddc = {{vdd}}
{fixture(bits, pins)}{extra}
.save {probes}
.control
set num_threads=1
op
{m2_print}{high}op
wrdata final.dat v(out)
{low}{'' if op_only else run}.endc
.end
"""


def simulate(name, corner, text, out=OUT):
    d = os.path.join(out, f"{name}_{corner}")
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, "run.sp"), "w") as f:
        f.write(text)
    with open(os.path.join(d, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=d, capture_output=True, text=True)
    log = r.stdout + r.stderr
    with open(os.path.join(d, "run.log"), "w") as f:
        f.write(log)
    if r.returncode or re.search(r"(?i)transient op|timestep too small|error", log):
        raise SystemExit(f"{name} at {corner}: ngspice failed or fell back on a transient op, see {d}/run.log")
    return d, log


def rest(corner):
    """vg, M2's current and VDSAT at code 0 from the design's operating point."""
    _, log = simulate("rest", corner, deck(corner, {}, "", op_only=True))
    values = [float(m.group(1)) for m in re.finditer(r"^(?:v\(|@m)\S* = ([-+0-9.eE]+)$", log, re.M)]
    if len(values) < 3:
        raise SystemExit(f"rest at {corner}: the operating point printed {len(values)} values")
    return values[0], values[1], values[2]


def figures(d):
    _, (final,) = read_columns(os.path.join(d, "final.dat"), 1)
    t, (out, vsum, vg, root, b7) = read_columns(os.path.join(d, "rise.dat"), 5)
    edge = next(t[i] for i in range(len(t)) if t[i] > STEP - 1e-6 and b7[i] > max(b7) / 2)
    before = [i for i in range(len(t)) if STEP - 2e-6 < t[i] < STEP]
    after = [i for i in range(len(t)) if t[i] >= edge]
    outside = [i for i in after if abs(out[i] - final[0]) > HALF_LSB_V]
    if outside and outside[-1] == len(t) - 1:
        rise = math.inf
    else:
        rise = (t[outside[-1] + 1] - edge) if outside else 0.0
    vg0 = sum(vg[i] for i in before) / len(before)
    return {"rise_us": 1e6 * rise, "vsum_min_mv": 1e3 * min(vsum[i] for i in after),
            "overshoot_mv": 1e3 * (max(out[i] for i in after) - final[0]),
            "vg_exc_mv": 1e3 * max((vg[i] - vg0 for i in after), key=abs),
            "root_min_mv": 1e3 * min(root[i] for i in after)}


def variants(vg0, m2_current):
    cut_vg = {"elver_vi": [("Vlp_vg vgo vg DC 0", "Vlp_vg vgo vgcut DC 0\nRcut vgcut vss 1e12")]}
    fast = {"elver_vi": [("XPFS  pfs  fstb vdd", "XPFS  pfs  vss vdd"), ("XNFS  nfs  fst  vss", "XNFS  nfs  vdd  vss")]}
    ideal_m2 = ("XN2   root din vss vss sky130_fd_pr__nfet_01v8 W=240 L=20 ad=69.6 as=69.6 pd=480.6 ps=480.6",
                f"Im2 root vss DC {m2_current:.6e}")

    def merge(*parts):
        out = {}
        for p in parts:
            for k, v in p.items():
                out.setdefault(k, []).extend(v)
        return out

    def held(r):
        return f"Vvgh vgh 0 {vg0:.6f}\nRvgh vgh xdac.vg {r}"

    def amplifier(f):
        return (f"Gbuf 0 xb vref xdac.inn 1m\nRbuf xb 0 1e8\nCbuf xb 0 {1e-3 / (2 * math.pi * f):.4e}\n"
                "Ebuf out 0 xb 0 1")
    ideal_buf = {"elver_dac": [("Xbuf  vdd vss vref inn out ib elver_buf", "Rbuf_ib ib vdd 300k")]}

    def unit(w, l):
        ad = 0.29 * w
        return {"elver_ladder": [(UNIT, f"W={w:g} L={l:g} ad={ad:.4g} as={ad:.4g} pd={2 * w + 0.58:.4g} ps={2 * w + 0.58:.4g}")]}

    return [
        ("design", "the design: vg loop slow after start-up", {}, ""),
        ("fast_vg", "vg loop kept fast (start-up output never cut), as in the third cut", fast, ""),
        ("fast_vg_held3k", "fast vg loop cut, vg held by a fixed source through 3 kOhm", merge(fast, cut_vg), held("3k")),
        ("fast_vg_held10k", "the same through 10 kOhm", merge(fast, cut_vg), held("10k")),
        ("fast_vg_held30k", "the same through 30 kOhm", merge(fast, cut_vg), held("30k")),
        ("fast_vg_boot", "vg loop cut, vg follows vsum (ideal bootstrap)", merge(fast, cut_vg),
         f"Vvgb vgb 0 {vg0:.6f}\nEvgb xdac.vg vgb xdac.vsum vref 1"),
        ("fast_vg_res100p", "fast vg loop with 100 pF from vg to vss", fast, "Cvgr xdac.vg 0 100p"),
        ("fast_vg_m2", "fast vg loop, M2 an ideal sink of its rest current", merge(fast, {"elver_vi": [ideal_m2]}), ""),
        ("fast_vg_m2_held", "M2 an ideal sink and vg held (3 kOhm)", merge(fast, cut_vg, {"elver_vi": [ideal_m2]}), held("3k")),
        ("fast_vg_amp1m", "fast vg loop, buffer an ideal single-pole amplifier of 1 MHz", merge(fast, ideal_buf), amplifier(1e6)),
        ("fast_vg_amp3m", "the same, 3 MHz", merge(fast, ideal_buf), amplifier(3e6)),
        ("fast_vg_amp10m", "the same, 10 MHz", merge(fast, ideal_buf), amplifier(10e6)),
        ("fast_vg_amp10m_held", "10 MHz amplifier and vg held (3 kOhm)", merge(fast, cut_vg, ideal_buf), held("3k") + "\n" + amplifier(10e6)),
        ("fast_vg_unit2", "fast vg loop, units W=2.25 L=9 (a quarter of the area)", merge(fast, unit(2.25, 9)), ""),
        ("fast_vg_unit3", "fast vg loop, units W=3.4 L=13.5 (57 % of the area)", merge(fast, unit(3.4, 13.5)), ""),
        ("fast_vg_drain_slow", "fast vg loop, drain loop 4 times slower (7.2 pF at vbc)",
         merge(fast, {"elver_vi": [("XCDR  vbc  vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30", "XCDR  vbc  vss sky130_fd_pr__cap_mim_m3_1 W=60 L=60")]}), ""),
        ("design_drain_slow", "the design, drain loop 4 times slower (7.2 pF at vbc)",
         {"elver_vi": [("XCDR  vbc  vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30", "XCDR  vbc  vss sky130_fd_pr__cap_mim_m3_1 W=60 L=60")]}, ""),
        ("design_drain_fast", "the design, drain loop 4 times faster (0.45 pF at vbc)",
         {"elver_vi": [("XCDR  vbc  vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30", "XCDR  vbc  vss sky130_fd_pr__cap_mim_m3_1 W=15 L=15")]}, ""),
        ("design_m2", "the design, M2 an ideal sink of its rest current", {"elver_vi": [ideal_m2]}, ""),
        ("design_amp10m", "the design, buffer an ideal 10 MHz amplifier", ideal_buf, amplifier(10e6)),
        ("design_unit2", "the design, units W=2.25 L=9 (a quarter of the area)", unit(2.25, 9), ""),
        ("design_unit3", "the design, units W=3.4 L=13.5 (57 % of the area)", unit(3.4, 13.5), ""),
        ("design_cf4", "the design, Cf 4.1 pF (MIM 45 x 45)",
         {"elver_rnet": [("XCF rf_sum rf_out sky130_fd_pr__cap_mim_m3_1 W=50 L=50", "XCF rf_sum rf_out sky130_fd_pr__cap_mim_m3_1 W=45 L=45")]}, ""),
        ("design_cf6", "the design, Cf 6.1 pF (MIM 55 x 55)",
         {"elver_rnet": [("XCF rf_sum rf_out sky130_fd_pr__cap_mim_m3_1 W=50 L=50", "XCF rf_sum rf_out sky130_fd_pr__cap_mim_m3_1 W=55 L=55")]}, ""),
    ]


def main(argv):
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", nargs="+", default=["ss_1v7_125", "tt_1v8_27"])
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--only", nargs="*")
    args = ap.parse_args(argv)
    rows = []
    for corner in args.corner:
        vg0, m2_current, m2_vdsat = rest(corner)
        todo = [v for v in variants(vg0, m2_current) if not args.only or v[0] in args.only]

        def one(v):
            name, about, edits, extra = v
            d, _ = simulate(name, corner, deck(corner, edits, extra))
            return name, about, figures(d)
        with ThreadPoolExecutor(args.jobs) as pool:
            for name, about, f in pool.map(one, todo):
                rows.append((corner, about, f, m2_vdsat))
    print("| corner | change | rise to 0.5 LSB (us) | lowest vsum (mV) | overshoot (mV) | vg excursion (mV) | lowest root less M2's VDSAT at rest (mV) |")
    print("|---|---|---|---|---|---|---|")
    for corner, about, f, vdsat in rows:
        print(f"| {corner} | {about} | {f['rise_us']:.2f} | {f['vsum_min_mv']:.0f} | {f['overshoot_mv']:.0f} | "
              f"{f['vg_exc_mv']:+.0f} | {f['root_min_mv'] - 1e3 * vdsat:+.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
