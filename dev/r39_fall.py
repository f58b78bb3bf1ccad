"""Development decks of the buffer's full-scale steps (design review R39), not benches: python3 dev/r39_fall.py --help."""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from elver.measure import read_columns, reversal, settling_time  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "dev"))
import settling_budget  # noqa: E402
from op_states import header  # noqa: E402

OUT = os.path.join(ROOT, "build", "dev", "r39")
BEFORE = "4132af8"
CLAMPS = "7f71e69"
CELLS = ("elver_bias", "elver_vi", "elver_rnet", "elver_ladder", "elver_drv", "elver_buf", "elver_dac")
RISE, FALL, END = 100e-6, 140e-6, 150e-6
NODES = ["out", "xdac.vsum"] + ["xdac.xbuf." + n for n in
                                ("gp", "gn", "f1", "f2", "m", "sb1", "sb2", "cp", "cn", "nul", "nd", "tail",
                                 "vbpab", "vbnab")]
DEVICES = ("xpo", "xno", "xsb1", "xsb2", "xcl1", "xcl2", "xn5", "xn6", "xpf", "xnf", "xp8", "xp1", "xp2")


# DECKS

def source(cell, revision):
    if revision is None:
        with open(os.path.join(ROOT, "ip", cell + ".spice")) as f:
            return f.read()
    return subprocess.run(["git", "show", f"{revision}:ip/{cell}.spice"], cwd=ROOT, check=True,
                          capture_output=True, text=True).stdout


def cells(revision, edits):
    text = ""
    for cell in CELLS:
        s = source(cell, revision if cell == "elver_buf" else None)
        for old, new in edits:
            if cell == "elver_buf" and old not in s:
                raise SystemExit(f"{cell}: no line {old!r} to change")
            if cell == "elver_buf":
                s = s.replace(old, new)
        text += s + "\n"
    return text


def buffer_body(text):
    body = text[text.find(".subckt elver_buf"):]
    return body[:body.find(".ends")]


def nodes(text):
    """The probed nodes that the buffer of this deck has."""
    words = set(buffer_body(text).split())
    return [n for n in NODES if not n.startswith("xdac.xbuf.") or n[len("xdac.xbuf."):] in words]


def devices(text):
    """The probed devices that the buffer of this deck has, each with its model."""
    found = []
    for d in DEVICES:
        line = re.search(rf"(?im)^{d} .*?sky130_fd_pr__(\S+)", buffer_body(text))
        if line:
            found.append((d, f"@m.xdac.xbuf.{d}.msky130_fd_pr__{line.group(1)}[id]"))
    return found


def deck(corner, revision, edits, tmax):
    text = cells(revision, edits)
    pins = open(os.path.join(ROOT, "benches", "pins.inc")).read()
    bits = "".join(f"Vq{k} q{k} 0 DC 0 PWL(0 0 {RISE} 0 {RISE + 1e-9} {{vdd}} {FALL} {{vdd}} {FALL + 1e-9} 0)\n"
                   for k in range(8))
    probes = " ".join(f"v({n})" for n in nodes(text)) + " v(b7) " + " ".join(p for _, p in devices(text))
    return header(corner) + text + f"""
.param hold = 1
{settling_budget.fixture(bits, pins)}.save {probes}
.control
set num_threads=1
alterparam hold = 0
reset
tran 10n {END} 0 {tmax}
wrdata fall.dat {probes}
.endc
.end
"""


def simulate(name, corner, text):
    return settling_budget.simulate(name, corner, text, out=OUT)[0]


# WAVEFORMS

def waves(d):
    """Time and a dict of the saved waveforms of a run folder, by short name."""
    with open(os.path.join(d, "run.sp")) as f:
        text = f.read()
    names = [n.split(".")[-1] for n in nodes(text)] + ["b7"] + [name for name, _ in devices(text)]
    t, cols = read_columns(os.path.join(d, "fall.dat"), len(names))
    return t, dict(zip(names, cols))


def step(t, out, t0, t1):
    """Settling time (us) and largest reversal before the band (mV) of the step in [t0, t1)."""
    idx = [i for i in range(len(t)) if t0 - 1e-6 <= t[i] < t1]
    tw, vw = [t[i] for i in idx], [out[i] for i in idx]
    return 1e6 * settling_time(tw, vw, t0), 1e3 * reversal(tw, vw, t0, vw[-1])


def figures(d):
    t, w = waves(d)
    rise_us, rise_rev = step(t, w["out"], RISE, FALL)
    fall_us, fall_rev = step(t, w["out"], FALL, END)
    win = [i for i in range(len(t)) if FALL <= t[i] < FALL + 3e-6]
    rest = [i for i in range(len(t)) if FALL - 1e-6 <= t[i] < FALL]
    swings = {n: (min(v[i] for i in win), max(v[i] for i in win), v[rest[-1]]) for n, v in w.items()}
    return {"rise_us": rise_us, "rise_rev_mv": rise_rev, "fall_us": fall_us, "fall_rev_mv": fall_rev}, swings


# VARIANTS

SB1 = "XSB1 gn f1 sb1 vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
SB2 = "XSB2 m  f2 sb2 vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
SL1 = "XSL1 sb1 nb vss vss sky130_fd_pr__nfet_01v8 W=39 L=16 ad=11.31 as=11.31 pd=78.58 ps=78.58"
SL2 = "XSL2 sb2 nb vss vss sky130_fd_pr__nfet_01v8 W=39 L=16 ad=11.31 as=11.31 pd=78.58 ps=78.58"
RZP = "XRZP cp out vss sky130_fd_pr__res_high_po W=1 L=100"
RZN = "XRZN cn out vss sky130_fd_pr__res_high_po W=1 L=100"


def rz(length):
    return [(RZP, RZP.replace("L=100", f"L={length}")), (RZN, RZN.replace("L=100", f"L={length}"))]


def clamp(w, length=1):
    """The boosts removed and each fold node held by an lvt diode to vss."""
    dev = f"sky130_fd_pr__nfet_01v8_lvt W={w} L={length}"
    return [(SB1, f"XCL1 f1 f1 vss vss {dev}"), (SB2, f"XCL2 f2 f2 vss vss {dev}"), (SL1, "*"), (SL2, "*")]


CL2 = "XCL2 f2 f2 vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58"


def mirror_rise(w):
    """A rising boost that mirrors the clamp XCL1's current into gn, w / 1 times."""
    return [(CL2, CL2 + f"\nXSB1 gn f1 vss vss sky130_fd_pr__nfet_01v8_lvt W={w} L=2")]


def mirror_both(w):
    """Rising and falling boosts that mirror the clamps' currents into gn and m, w / 1 times."""
    return [(CL2, CL2 + f"\nXSB1 gn f1 vss vss sky130_fd_pr__nfet_01v8_lvt W={w} L=2"
             f"\nXSB2 m  f2 vss vss sky130_fd_pr__nfet_01v8_lvt W={w} L=2")]


CL1 = "XCL1 f1 f1 vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58"


def clamps_mirrored(model, length, ratio=4):
    """Clamps of W=1 and mirrors of W=ratio, both of this model and length."""
    dev = f"vss vss sky130_fd_pr__{model}"
    return [(CL1, f"XCL1 f1 f1 {dev} W=1 L={length}"),
            (CL2, f"XCL2 f2 f2 {dev} W=1 L={length}\nXSB1 gn f1 {dev} W={ratio} L={length}"
                  f"\nXSB2 m  f2 {dev} W={ratio} L={length}")]


NO_BOOST = [(SB1, SB1.replace("gn f1", "gn vss")), (SB2, SB2.replace("m  f2", "m  vss"))]

# name: (revision of elver_buf, or None for ip/; edits of its lines)
VARIANTS = {
    "design": (None, []),
    "before": (BEFORE, []),
    "before_rz50": (BEFORE, rz(50)),
    "before_rz25": (BEFORE, rz(25)),
    "no_boost": (BEFORE, NO_BOOST),
    "no_boost_rz75": (BEFORE, NO_BOOST + rz(75)),
    "clamp2": (BEFORE, clamp(2)),
    "clamp8": (BEFORE, clamp(8)),
    "clamp1l2": (BEFORE, clamp(1, 2)),
    "clamps": (CLAMPS, []),
    "mirror_rise2": (CLAMPS, mirror_rise(2)),
    "mirror_rise4": (CLAMPS, mirror_rise(4)),
    "mirror_both2": (CLAMPS, mirror_both(2)),
    "mirror_both4": (CLAMPS, mirror_both(4)),
    "mirror_rvt_l2": (CLAMPS, clamps_mirrored("nfet_01v8", 2)),
    "mirror_lvt_l4": (CLAMPS, clamps_mirrored("nfet_01v8_lvt", 4)),
}


def run(name, corner, tmax="20n"):
    revision, edits = VARIANTS[name]
    return simulate(name + ("" if tmax == "20n" else "_" + tmax), corner, deck(corner, revision, edits, tmax))


def main(argv):
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", nargs="+", default=["ss_1v7_m40"])
    ap.add_argument("--only", nargs="*")
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--tmax", default="20n")
    ap.add_argument("--swings", action="store_true")
    args = ap.parse_args(argv)
    todo = [(n, c) for c in args.corner for n in VARIANTS if not args.only or n in args.only]

    def one(job):
        name, corner = job
        return name, corner, figures(run(name, corner, args.tmax))
    print("| variant | corner | rise (us) | rise reversal (mV) | fall (us) | fall reversal (mV) |")
    print("|---|---|---|---|---|---|")
    results = []
    with ThreadPoolExecutor(args.jobs) as pool:
        for name, corner, (f, sw) in pool.map(one, todo):
            results.append((name, corner, sw))
            print(f"| {name} | {corner} | {f['rise_us']:.2f} | {f['rise_rev_mv']:.1f} | {f['fall_us']:.2f} "
                  f"| {f['fall_rev_mv']:.1f} |")
    if args.swings:
        for name, corner, sw in results:
            print(f"\n{name} {corner}: node low / high in 3 us after the fall's edge, and at rest before it")
            for n, (lo, hi, r) in sw.items():
                scale, unit = (1e6, "uA") if n.startswith("x") else (1e3, "mV")
                print(f"  {n:8s} {scale * lo:9.2f} {scale * hi:9.2f} {scale * r:9.2f} {unit}")


if __name__ == "__main__":
    main(sys.argv[1:])
