"""Ladder sweep: INL of elver_ladder alone against channel length, gate drive, drop and area."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import shutil
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from elver.measure import inl_dnl

ROOT_DIR = Path(__file__).resolve().parent.parent
LADDER = ROOT_DIR / "ip" / "elver_ladder.spice"
OUT_DIR = ROOT_DIR / "build" / "ladder_sweep"
PLOT = ROOT_DIR / "doc" / "plots" / "ladder_sweep.png"
LIB_DIR = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

VLINE = 0.5
VSET = 0.6
SAMPLES = 30
SEED = 1
RATIO = 4.5 / 36  # the product's unit W/L
PRODUCT = (4.5, 18.0, 2, 40.0)  # unit W, device L, devices in series, MSB switch W
# root as elver_vi holds it at each temperature (transfer bench, root_min_v)
ROOT_AT = {-40: 0.24, 27: 0.20, 125: 0.15}
CORNERS = {  # name: (process, vdd, temp, resistor and capacitor section)
    "tt_1v8_27": ("tt", 1.8, 27, "nom"),
    "ss_1v7_m40": ("ss", 1.7, -40, "high"),
    "ss_1v7_125": ("ss", 1.7, 125, "high"),
    "ff_1v9_m40": ("ff", 1.9, -40, "low"),
    "ff_1v9_125": ("ff", 1.9, 125, "low"),
}
LENGTHS = [4, 6, 8, 12, 16, 20, 36, 54]
SWITCH_WIDTHS = [10, 20, 40, 100, 400]
AREAS = [(2, 16, 1), (3, 12, 2), (4, 16, 2), (4.5, 18, 2), (5, 20, 2), (6, 16, 3)]  # W, device L, series (W/L 1/8)


class SweepError(RuntimeError):
    """A simulation did not give the data; the sweep prints no figure from it."""


# MODELS AND NETLIST

def _section(path, name):
    """Cards of one section of the model library, nested sections written out."""
    text = path.read_text()
    m = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not m:
        raise SweepError(f"{path}: no section {name}")
    for line in m.group(1).split("\n"):
        words = [w.strip("\"'") for w in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def header(corner, mismatch=False):
    process, vdd, temp, rc = CORNERS[corner]
    text = "\n".join(_section(LIB_DIR / "sky130.lib.spice", process + ("_mm" if mismatch else "")))
    if rc != "nom":
        text = text.replace("res_nom", f"res_{rc}").replace("cap_nom", f"cap_{rc}")
        text = text.replace("res_typical__cap_typical", f"res_{rc}__cap_{rc}")
    return f"{text}\n.option seed={SEED} reltol=1e-6\n.temp {temp}\n"


def _junctions(w):
    return f"ad={w * 0.29:.4g} as={w * 0.29:.4g} pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g}"


def switch_widths(wsw):
    """Switch width of each bit: wsw at the MSB, halving with the bit down to a quarter of it."""
    return {k: max(wsw / 4, wsw / 2 ** (7 - k)) for k in range(8)}


def ladder_netlist(w, length, series, wsw, form="switch"):
    """elver_ladder with units of `series` devices W x length; form 'units' is the published one.
    The MSB shunt is two series elements (R + R) in both forms."""
    dev = f"sky130_fd_pr__nfet_01v8 W={w:g} L={length:g} {_junctions(w)}"

    def unit(name, d, s, gate="vg"):
        nodes = [d] + [f"{name.lower()}_{i}" for i in range(1, series)] + [s]
        return [f"X{name}_{i} {nodes[i]} {gate} {nodes[i + 1]} vss {dev}" for i in range(series)]

    cell = "elver_ladder" if form == "switch" else "elver_ladder_units"
    out = [f".subckt {cell} vsum vdump root vg s7 s6 s5 s4 s3 s2 s1 s0 "
           "sb7 sb6 sb5 sb4 sb3 sb2 sb1 sb0 vss"]
    widths = switch_widths(wsw)
    out += unit("U7c", "h7", "root") + unit("U7d", "h7", "root")
    for k in range(8):
        lower = "h7" if k == 7 else f"n{k}"
        names = ["U7a", "U7b"] if k == 7 else [f"U{k}"]
        if form == "switch":
            sw = f"sky130_fd_pr__nfet_01v8 W={widths[k]:g} L=0.15 {_junctions(widths[k])}"
            for name in names:
                out += unit(name, f"d{k}", lower)
            out += [f"XS{k} vsum s{k} d{k} vss {sw}", f"XSB{k} vdump sb{k} d{k} vss {sw}"]
        else:
            # published form: the 2R leg is two units, gates switched between 0 and vg
            for name in names:
                out += unit(f"{name}s", "vsum", lower, f"s{k}") + unit(f"{name}d", "vdump", lower, f"sb{k}")
    for k in range(1, 8):
        nk = "root" if k == 7 else f"n{k}"
        out += unit(f"R{k}a", f"n{k - 1}", nk) + unit(f"R{k}b", f"n{k - 1}", nk)
    out += unit("T", "vdump", "n0")
    out.append(f".ends {cell}")
    return "\n".join(out) + "\n"


def _devices(text):
    """(length, width) of every nfet in a ladder netlist, and the count of nodes."""
    sizes = sorted(re.findall(r"nfet_01v8 W=(\S+) L=(\S+)", text))
    nodes = set()
    for line in text.splitlines():
        if line.startswith("X"):
            nodes.update(line.split()[1:5:2])
    return sizes, len(nodes)


def check_product():
    """The generated ladder at the product's size has the devices and nodes of the product's file."""
    mine = _devices(ladder_netlist(*PRODUCT))
    theirs = _devices(LADDER.read_text())
    if [(float(w), float(l)) for w, l in mine[0]] != [(float(w), float(l)) for w, l in theirs[0]] \
            or mine[1] != theirs[1]:
        raise SweepError(f"{LADDER} no longer matches the sweep's ladder at W={PRODUCT[0]} "
                         f"L={PRODUCT[2]}x{PRODUCT[1]}: update PRODUCT in elver/ladder_sweep.py")


def bit_sources(level, form):
    lines = []
    for k in range(8):
        c = "floor(V(code)+0.25)"
        bit = f"(floor({c}/{2 ** k}) - 2*floor({c}/{2 ** (k + 1)}))"
        lines.append(f"Bs{k} s{k} 0 V = {level}*{bit}")
        lines.append(f"Bsb{k} sb{k} 0 V = {level}*(1-{bit})")
    return "\n".join(lines)


# SIMULATION

def run(deck, workdir, name):
    path = Path(workdir) / f"{name}.sp"
    path.write_text(deck)
    r = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, capture_output=True, text=True,
                       timeout=900)
    log = r.stdout + r.stderr
    (Path(workdir) / f"{name}.log").write_text(log)
    if r.returncode != 0 or re.search(r"(?i)\berror\b|singular|timestep too small|"
                                      r"could not find a valid modelname", log):
        raise SweepError(f"ngspice failed on {path}: see {name}.log")
    return log


def load(path, ncols, nrows=None):
    if not path.exists():
        raise SweepError(f"{path}: no data written")
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        try:
            nums = [float(x) for x in line.split()]
        except ValueError:
            raise SweepError(f"{path}: unparsed line {line!r}") from None
        if len(nums) != ncols:
            raise SweepError(f"{path}: expected {ncols} columns, got {len(nums)}")
        rows.append(nums)
    if nrows is not None and len(rows) != nrows:
        raise SweepError(f"{path}: expected {nrows} rows, got {len(rows)}")
    return rows


_IREF_LOCK = threading.Lock()
_IREF = {}


def iref(corner, workdir):
    """0.6 V over the Rset string of elver_rnet (three res_high_po W=2.85 L=175) at the corner.
    One run a corner and work folder: parallel points of one corner would share its deck's name."""
    with _IREF_LOCK:
        if (corner, str(workdir)) not in _IREF:
            _IREF[corner, str(workdir)] = _iref(corner, workdir)
        return _IREF[corner, str(workdir)]


def _iref(corner, workdir):
    r = "sky130_fd_pr__res_high_po W=2.85 L=175"
    deck = (f"* Iref at {corner}\n{header(corner)}Vset rs 0 {VSET}\nX1 rs a 0 {r}\nX2 a b 0 {r}\n"
            f"X3 b 0 0 {r}\n.control\nset num_threads=1\nop\nprint -i(Vset)\n.endc\n.end\n")
    log = run(deck, workdir, f"iref_{corner}")
    m = re.search(r"-i\(vset\)\s*=\s*(\S+)", log, re.I)
    if not m:
        raise SweepError(f"Iref at {corner}: no value in the log")
    return float(m.group(1))


def _ladder_deck(corner, size, form, lines, root, voff=0.0):
    vdd = CORNERS[corner][1]
    cell = "elver_ladder" if form == "switch" else "elver_ladder_units"
    level = vdd if form == "switch" else "V(vg)"
    root_src = f"Iroot root 0 {root[1]}" if root[0] == "sink" else f"Vroot root 0 {root[1]}"
    return "\n".join([
        f"* ladder alone at {corner}, W={size[0]} L={size[2]}x{size[1]}, form {form}",
        header(corner), ladder_netlist(*size, form=form),
        f"Vsum vsum 0 {VLINE + voff}", f"Vdump vdump 0 {VLINE}", root_src,
        "Vg vg 0 1.2", "Vcode code 0 0", bit_sources(level, form),
        f"X1 vsum vdump root vg s7 s6 s5 s4 s3 s2 s1 s0 sb7 sb6 sb5 sb4 sb3 sb2 sb1 sb0 0 {cell}",
        ".control", "set num_threads=1", "set wr_singlescale"] + lines + [".endc", ".end", ""])


def find_vg(corner, size, root, current, workdir, tag):
    """The vg at which the ladder, root held at `root`, sinks `current` (code 0)."""
    name = f"vg_{tag}"
    run(_ladder_deck(corner, size, "switch", ["dc Vg 0.6 2.2 0.005", f"wrdata {name}.dat i(Vroot)"],
                     ("volt", root)), workdir, name)
    pts = load(Path(workdir) / f"{name}.dat", 2)
    for (v0, i0), (v1, i1) in zip(pts, pts[1:]):
        if i0 <= current <= i1:
            return v0 + (current - i0) * (v1 - v0) / (i1 - i0)
    raise SweepError(f"{tag}: the ladder never sinks {current:.3g} A with root at {root} V")


def code_sweep(corner, size, vg, root, workdir, tag, form="switch", voff=0.0):
    """INL and DNL (LSB of the sweep's own span) of the current into vsum; root a source or sink."""
    name = f"codes_{tag}"
    run(_ladder_deck(corner, size, form, [f"alter Vg dc={vg}", "dc Vcode 0 255 1",
                                          f"wrdata {name}.dat i(Vsum) v(root)"], root, voff),
        workdir, name)
    rows = load(Path(workdir) / f"{name}.dat", 3, 256)
    isum = [-r[1] for r in rows]
    lsb = abs(isum[-1] - isum[0]) / 255
    inl, dnl, inl_k, _ = inl_dnl(isum, lsb=lsb)
    return inl, dnl, inl_k, rows[0][2]


def point(corner, size, workdir, tag, root=None, voffs=(0.0,)):
    """vg for the corner's Iref with root held, then INL at each line offset."""
    temp = CORNERS[corner][2]
    root = ROOT_AT[temp] if root is None else root
    current = iref(corner, workdir)
    vg = find_vg(corner, size, root, current, workdir, tag)
    res = {"corner": corner, "W": size[0], "L_unit": size[1] * size[2], "series": size[2],
           "root": root, "iref_ua": current * 1e6, "vg": vg}
    for voff in voffs:
        inl, dnl, inl_k, _ = code_sweep(corner, size, vg, ("volt", root), workdir,
                                        f"{tag}_{voff * 1e3:+.0f}", voff=voff)
        key = "" if voff == 0 else f"_{voff * 1e3:+.0f}mv"
        res[f"inl{key}"], res[f"dnl{key}"] = inl, dnl
        if voff == 0:
            res["inl_curve"] = inl_k
    return res


def unit_of_length(total):
    """Unit of total length `total` at the product's W/L: one device up to 20 um, else series."""
    series = max(1, math.ceil(total / 20 - 1e-9))
    return (round(total * RATIO, 3), total / series, series, PRODUCT[3])


# PARTS OF THE SWEEP

def lengths(lens, workdir, pool):
    jobs = [(c, L) for L in lens for c in ("tt_1v8_27", "ss_1v7_m40", "ss_1v7_125")]
    return list(pool.map(lambda j: point(j[0], unit_of_length(j[1]), workdir, f"len{j[1]}_{j[0]}"),
                         jobs))


def gate(workdir, pool):
    """INL against vg at tt with an ideal 10 uA sink, both switch forms."""
    size = PRODUCT
    vgs = [round(1.40 + 0.05 * i, 2) for i in range(9)]

    def one(job):
        form, vg = job
        inl, dnl, _, root = code_sweep("tt_1v8_27", size, vg, ("sink", 10e-6), workdir,
                                       f"gate_{form}_{vg}", form=form)
        return {"form": form, "vg": vg, "root": root, "inl": inl, "dnl": dnl}
    return list(pool.map(one, [(f, v) for f in ("switch", "units") for v in vgs]))


def switches(workdir, pool):
    """INL against the MSB switches' width at tt and both hot corners (Ron against leakage)."""
    jobs = [(c, w) for w in SWITCH_WIDTHS for c in ("tt_1v8_27", "ss_1v7_125", "ff_1v9_125")]

    def one(job):
        corner, w = job
        r = point(corner, PRODUCT[:3] + (w,), workdir, f"switch{w}_{corner}")
        r["W_switch"] = w
        return r
    return list(pool.map(one, jobs))


def drop(workdir, pool):
    roots = [0.08, 0.12, 0.16, 0.20, 0.24]
    return list(pool.map(lambda r: point("tt_1v8_27", PRODUCT, workdir, f"drop{r}", root=r,
                                         voffs=(0.0, 1e-3, -1e-3)), roots))


def corners(workdir, pool):
    return list(pool.map(lambda c: point(c, PRODUCT, workdir, f"corner_{c}",
                                         voffs=(0.0, 1e-3, -1e-3)), CORNERS))


def area(workdir, pool):
    """Worst DNL over SAMPLES ladder copies in one deck (tt_mm, fixed seed) per unit size."""
    def one(size):
        w, length, series = size
        full = (w, length, series, PRODUCT[3])
        tag = f"area_{w}_{series}x{length}"
        current = iref("tt_1v8_27", workdir)
        vg = find_vg("tt_1v8_27", full, ROOT_AT[27], current, workdir, tag)
        d = [f"* mismatch, {SAMPLES} ladders, W={w} L={series}x{length}",
             header("tt_1v8_27", mismatch=True), ladder_netlist(*full), f"Vdump vdump 0 {VLINE}",
             f"Vg vg 0 {vg}", "Vcode code 0 0", bit_sources(1.8, "switch")]
        for j in range(SAMPLES):
            d += [f"Vsum{j} vsum{j} 0 {VLINE}", f"Vroot{j} root{j} 0 {ROOT_AT[27]}",
                  f"X{j} vsum{j} vdump root{j} vg s7 s6 s5 s4 s3 s2 s1 s0 sb7 sb6 sb5 sb4 sb3 "
                  "sb2 sb1 sb0 0 elver_ladder"]
        d += [".control", "set num_threads=1", "set wr_singlescale", "dc Vcode 0 255 1",
              f"wrdata {tag}.dat " + " ".join(f"i(Vsum{j})" for j in range(SAMPLES)),
              ".endc", ".end", ""]
        run("\n".join(d), workdir, tag)
        rows = load(Path(workdir) / f"{tag}.dat", SAMPLES + 1, 256)
        worst = []
        for j in range(SAMPLES):
            col = [-r[j + 1] for r in rows]
            worst.append(inl_dnl(col, lsb=abs(col[-1] - col[0]) / 255)[1])
        mean = sum(worst) / SAMPLES
        sd = math.sqrt(sum((x - mean) ** 2 for x in worst) / (SAMPLES - 1))
        return {"W": w, "L_unit": length * series, "area_um2": w * length * series, "vg": vg,
                "dnl_max": max(worst), "dnl_mean": mean, "dnl_sigma": sd}
    return list(pool.map(one, AREAS))


PARTS = {"lengths": lambda workdir, pool: lengths(LENGTHS, workdir, pool), "gate": gate,
         "switches": switches, "drop": drop, "corners": corners, "area": area}


# OUTPUT

def write_csv(name, rows):
    OUT_DIR.mkdir(parents=True, exist_ok=True)
    keys = [k for k in rows[0] if k != "inl_curve"]
    with open(OUT_DIR / f"{name}.csv", "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=keys, extrasaction="ignore")
        w.writeheader()
        for r in rows:
            w.writerow({k: (f"{v:.5g}" if isinstance(v, float) else v) for k, v in r.items()
                        if k in keys})


def plot(parts):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(2, 2, figsize=(9, 6.5))
    names = {"tt_1v8_27": "tt 27 C", "ss_1v7_m40": "ss -40 C", "ss_1v7_125": "ss 125 C"}
    for corner, label in names.items():
        pts = sorted((r["L_unit"], r["inl"]) for r in parts["lengths"] if r["corner"] == corner)
        ax[0, 0].plot(*zip(*pts), "o-", label=label)
    ax[0, 0].set(xlabel="unit length (um), W/L 1/8", ylabel="INL (LSB)", yscale="log",
                 title="INL against unit length")
    for form, label in (("switch", "switches rail to rail"), ("units", "units gated 0 / vg")):
        pts = [(r["vg"], r["inl"]) for r in parts["gate"] if r["form"] == form]
        ax[0, 1].plot(*zip(*pts), "o-", label=label)
    ax[0, 1].set(xlabel="vg (V), 10 uA sink, tt", ylabel="INL (LSB)", yscale="log",
                 title="INL against gate drive")
    rows = parts["drop"]
    ax[1, 0].plot([VLINE - r["root"] for r in rows], [r["inl"] for r in rows], "o-", label="0 mV")
    ax[1, 0].plot([VLINE - r["root"] for r in rows],
                  [max(r["inl_+1mv"], r["inl_-1mv"]) for r in rows], "o-", label="+-1 mV")
    ax[1, 0].set(xlabel="drop from the lines to root (V), tt", ylabel="INL (LSB)",
                 title="line offset against drop")
    rows = parts["area"]
    ax[1, 1].plot([r["area_um2"] for r in rows], [r["dnl_max"] for r in rows], "o-",
                  label="worst of 30")
    ax[1, 1].plot([r["area_um2"] for r in rows], [r["dnl_sigma"] for r in rows], "o-",
                  label="sigma")
    ax[1, 1].set(xlabel="unit area (um2), W/L 1/8", ylabel="DNL (LSB)",
                 title="mismatch run, tt")
    for a in ax.flat:
        a.grid(True, which="both", alpha=0.3)
        a.legend(fontsize=8)
    fig.suptitle("elver_ladder alone: make ladder-sweep (lines 0.5 V, reltol 1e-6)")
    fig.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(PLOT, dpi=80)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    g = ap.add_mutually_exclusive_group(required=True)
    g.add_argument("--L", type=float, help="one unit length in um")
    g.add_argument("--all", action="store_true", help="the whole sweep and its plot")
    g.add_argument("--part", choices=list(PARTS), help="one part of the sweep, without the plot")
    ap.add_argument("--jobs", type=int, default=4, help="simulations at once (default 4)")
    args = ap.parse_args(argv)
    check_product()
    workdir = OUT_DIR / "runs"
    if workdir.exists():
        shutil.rmtree(workdir)
    workdir.mkdir(parents=True)
    with ThreadPoolExecutor(max(1, min(args.jobs, os.cpu_count() or 1))) as pool:
        try:
            if args.part:
                parts = {args.part: PARTS[args.part](workdir, pool)}
            elif args.L:
                rows = lengths([args.L], workdir, pool)
                write_csv(f"length_{args.L:g}", rows)
                for r in rows:
                    print(f"L = {r['L_unit']:g} um ({r['series']} x {r['L_unit'] / r['series']:g}), "
                          f"W = {r['W']:g} um, {r['corner']}: root {r['root']} V, vg {r['vg']:.3f} V, "
                          f"INL {r['inl']:.3f} LSB, DNL {r['dnl']:.3f} LSB")
                return 0
            else:
                parts = {name: part(workdir, pool) for name, part in PARTS.items()}
        except SweepError as e:
            print(f"ladder-sweep: {e}", file=sys.stderr)
            return 1
    for name, rows in parts.items():
        write_csv(name, rows)
        print(f"{name}:")
        for r in rows:
            print("  " + ", ".join(f"{k} {v:.4g}" if isinstance(v, float) else f"{k} {v}"
                                   for k, v in r.items() if k != "inl_curve"))
    if args.part:
        print(f"wrote {OUT_DIR}/{args.part}.csv")
        return 0
    plot(parts)
    print(f"wrote {OUT_DIR}/*.csv and {PLOT.relative_to(ROOT_DIR)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
