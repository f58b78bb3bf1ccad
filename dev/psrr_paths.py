"""Development decks of the supply rejection's paths (doc/design.md, "Supply rejection"): not benches."""
import argparse
import cmath
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "dev"))
from op_states import CORNERS, SPICEINIT, header  # noqa: E402

OUT = os.path.join(ROOT, "build", "dev", "psrr_paths")
# elver_buf's devices that meet vdd, by group
BUF_GROUPS = [
    ("buf_src", "elver_buf: ib diode and the current sources gated from ib",
     "XPB XPB1 XPBC XPT XPBN XAT XRT1 XRT2 XRT3 XRT4 XRT5 XRT6 XCT"),
    ("buf_pairw", "elver_buf: the fast input pair's wells (XP1, XP2)", "XP1 XP2"),
    ("buf_mir", "elver_buf: the fold's top mirror (XP7, XP8)", "XP7 XP8"),
    ("buf_ab", "elver_buf: the class-AB replica (XPD1)", "XPD1"),
    ("buf_out", "elver_buf: the output device XPO (source and well)", "XPO"),
    ("buf_nulla", "elver_buf: the nulling pair's wells (XA1*, XA2*)", "XA1a XA1b XA1c XA1d XA2a XA2b XA2c XA2d"),
    ("buf_nullc", "elver_buf: the correction pair's wells (XC1, XC2)", "XC1 XC2"),
    ("buf_rlp", "elver_buf: the release inverter (XRLP)", "XRLP"),
]
BLOCKS = [
    ("bias", "elver_bias"),
    ("vi", "elver_vi"),
    ("drv", "elver_drv (the switch gates)"),
    ("pins", "the code pins' vdd logic (benches/pins.inc)"),
]
PROBES = ("out", "vg", "root", "vsum")


def split_buffer(wells_on_atail=False):
    """elver_buf with each group's vdd (source, drain, gate or well) on a port of its own;
    wells_on_atail moves the nulling pair's wells from vdd to the pair's source atail (the option
    of doc/design.md, "Supply rejection")."""
    where = {d: g for g, _, ds in BUF_GROUPS for d in ds.split()}
    out = []
    for line in open(os.path.join(ROOT, "ip", "elver_buf.spice")).read().splitlines():
        w = line.split()
        if wells_on_atail and w and w[0] in BUF_GROUPS[5][2].split() and w[4] == "vdd":
            line = " ".join(w[:4] + ["atail"] + w[5:])
        if line.startswith(".subckt elver_buf "):
            line = ".subckt elver_buf_split vdd vss inp inn out ib " + " ".join(g for g, _, _ in BUF_GROUPS)
        elif line.startswith(".ends elver_buf"):
            line = ".ends elver_buf_split"
        elif line.startswith("X"):
            w = line.split()
            if w[0] in where:
                w[1:5] = [where[w[0]] if n == "vdd" else n for n in w[1:5]]
                line = " ".join(w)
            elif "vdd" in w[1:5]:
                raise SystemExit(f"elver_buf: {w[0]} meets vdd and is in no group of dev/psrr_paths.py")
        out.append(line)
    return "\n".join(out) + "\n"


def deck(corner, code, freq, wells_on_atail):
    text = header(corner)
    for cell in ("elver_bias", "elver_vi", "elver_rnet", "elver_ladder", "elver_drv"):
        text += open(os.path.join(ROOT, "ip", cell + ".spice")).read() + "\n"
    text += split_buffer(wells_on_atail)
    groups = " ".join(g for g, _, _ in BUF_GROUPS)
    # elver_dac's top (ip/elver_dac.spice), one supply a block; the pins' logic stays on vdd
    text += f"""
Xbias vdd_bias 0 ib ib_vi elver_bias
Xvi   vdd_vi 0 vset vline rs vg root ib_vi elver_vi
Xrnet rs out vsum 0 elver_rnet
Xlad  vsum vline root vg s7 s6 s5 s4 s3 s2 s1 s0 sb7 sb6 sb5 sb4 sb3 sb2 sb1 sb0 0 elver_ladder
Xdrv  b7 b6 b5 b4 b3 b2 b1 b0 s7 s6 s5 s4 s3 s2 s1 s0 sb7 sb6 sb5 sb4 sb3 sb2 sb1 sb0 vdd_drv 0 elver_drv
Xbuf  vdd_buf 0 vref inn out ib {groups} elver_buf_split
Vlp_buf vsum inn DC 0
Cw_vsum vsum 0 50f
Cw_vg   vg   0 30f
Cw_root root 0 30f
Cw_rs   rs   0 30f
Rload out 0 100k
Cload out 0 50p
Vref  vref 0 {{vline}}
Vline vline 0 {{vline}}
Vset  vset 0 {{vset}}
Vcode code 0 {code}
.include {ROOT}/benches/code.inc
"""
    supplies = [("pins", "vdd")] + [(b, "vdd_" + b) for b, _ in BLOCKS if b != "pins"] + [("buf", "vdd_buf")]
    supplies += [(g, g) for g, _, _ in BUF_GROUPS]
    for name, node in supplies:
        text += f"Vs_{name} {node} 0 DC {{vdd}} AC 0\n"
    names = [n for n, _ in supplies]
    ctl = ["set num_threads=1", "op"]
    for run in names + ["all"]:
        ctl += [f"alter @vs_{n}[acmag] = {1 if run in (n, 'all') else 0}" for n in names]
        ctl += [f"ac lin 1 {freq} {freq}", f"echo PATH {run}", "let zre = real(v(out))", "let zim = imag(v(out))"]
        ctl += [f"let zm{p} = mag(v({p}))" for p in PROBES]
        ctl += ["print zre zim " + " ".join(f"zm{p}" for p in PROBES)]
    return text + ".control\n" + "\n".join(ctl) + "\n.endc\n.end\n"


def simulate(corner, code, freq, wells_on_atail):
    d = os.path.join(OUT, f"{corner}_c{code}" + ("_wells_atail" if wells_on_atail else ""))
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, "run.sp"), "w") as f:
        f.write(deck(corner, code, freq, wells_on_atail))
    with open(os.path.join(d, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    env = dict(os.environ, ROOT=ROOT, SPICE_USERINIT_DIR=d)
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=d, capture_output=True, text=True, env=env)
    log = r.stdout + r.stderr
    with open(os.path.join(d, "run.log"), "w") as f:
        f.write(log)
    if r.returncode or re.search(r"(?i)transient op|timestep too small|^error", log, re.M):
        raise SystemExit(f"{corner} code {code}: ngspice failed or fell back on a transient op, see {d}/run.log")
    paths, cur = {}, None
    for line in log.splitlines():
        if line.startswith("PATH "):
            cur = line.split()[1]
            paths[cur] = {}
        m = re.match(r"^(\w+) = ([-+0-9.eE]+)$", line.strip())
        if m and cur:
            paths[cur][m.group(1)] = float(m.group(2))
    return {k: (complex(v["zre"], v["zim"]), v) for k, v in paths.items()}


def main(argv):
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", nargs="+", default=["tt_1v8_27", "ss_1v7_125"])
    ap.add_argument("--code", nargs="+", type=int, default=[128, 255])
    ap.add_argument("--freq", type=float, default=100e3)
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--nulling-wells-on-atail", action="store_true",
                    help="the nulling pair's wells on its source atail in the copy (the option of the design note)")
    args = ap.parse_args(argv)
    runs = [(c, k) for c in args.corner for k in args.code]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda r: simulate(r[0], r[1], args.freq, args.nulling_wells_on_atail), runs))
    about = dict(BLOCKS + [("buf", "elver_buf (all its devices but the groups below)")])
    about.update({g: a for g, a, _ in BUF_GROUPS})
    about["all"] = "every supply together (the psrr bench)"

    def cell(z):
        return "inf" if abs(z) == 0 else f"{-20 * math.log10(abs(z)):.1f} ({math.degrees(cmath.phase(z)):+.0f})"
    print(f"Supply rejection at {args.freq / 1e3:g} kHz, dB (phase of the output in degrees), one supply rippled at a time"
          + (", the nulling pair's wells on atail" if args.nulling_wells_on_atail else ""))
    print()
    print("| supply | " + " | ".join(f"{c} code {k}" for c, k in runs) + " |")
    print("|---|" + "---|" * len(runs))
    for name in results[0]:
        print(f"| {about.get(name, name)} | " + " | ".join(cell(r[name][0]) for r in results) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
