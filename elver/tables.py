"""gm/ID tables of the 1.8 V devices (`make tables`), after Jespers and Murmann's."""
import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
LIB = os.path.join(PDK, "sky130A/libs.tech/combined/sky130.lib.spice")
GLOBAL = os.path.join(PDK, "sky130A/libs.tech/combined/continuous/models_global.spice")
OUT = "build/tables"
W = 10.0
VDS = 0.9
DEVICES = {  # name: (polarity, channel lengths in um, from the minimum to 16)
    "nfet_01v8": ("n", [0.15, 0.5, 1, 2, 4, 8, 16]),
    "nfet_01v8_lvt": ("n", [0.15, 0.5, 1, 2, 4, 8, 16]),
    "pfet_01v8": ("p", [0.15, 0.5, 1, 2, 4, 8, 16]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1, 2, 4, 8, 16]),
}
CORNERS = ("tt", "ss", "ff")


def avt_mv_um(device):
    """A_VT of a device, in mV um, read from the library's global parameters."""
    pat = re.compile(r"sw_mm_vth0_sky130_fd_pr__%s\s*=\s*([0-9.eE+-]+)" % re.escape(device))
    with open(GLOBAL) as f:
        m = pat.search(f.read())
    if not m:
        raise RuntimeError(f"no mismatch parameter for {device} in {GLOBAL}")
    return float(m.group(1)) * 1e3  # V x um (scale 1u) -> mV um


def deck(device, corner):
    pol, lengths = DEVICES[device]
    s = -1 if pol == "p" else 1
    lines = [f"* gm/ID sweep of {device} at {corner}", f".lib {LIB} {corner}", ".temp 27",
             f"Vd d 0 {s * VDS}", "Vg g 0 0"]
    saves = []
    for i, L in enumerate(lengths):
        lines.append(f"XM{i} d g 0 0 sky130_fd_pr__{device} W={W} L={L} nf=1")
        m = f"@m.xm{i}.msky130_fd_pr__{device}"
        saves += [f"{m}[id]", f"{m}[gm]", f"{m}[gds]", f"{m}[cgg]"]
    lines += [".save " + " ".join(saves), ".control", "set num_threads=1",
              f"dc Vg 0 {s * 1.8} {s * 0.01}", "wrdata sweep.dat " + " ".join(saves),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", lengths


def run(device, corner):
    text, lengths = deck(device, corner)
    avt = avt_mv_um(device)
    with tempfile.TemporaryDirectory(dir=OUT) as d:
        with open(os.path.join(d, "t.sp"), "w") as f:
            f.write(text)
        p = subprocess.run(["ngspice", "-b", "t.sp"], cwd=d, capture_output=True, text=True,
                           timeout=600)
        log = p.stdout + p.stderr
        if p.returncode != 0 or re.search(r"error|could not find", log, re.IGNORECASE):
            raise RuntimeError(f"{device} {corner}: ngspice failed:\n{log[-2000:]}")
        rows = []
        with open(os.path.join(d, "sweep.dat")) as f:
            for line in f:
                x = [float(v) for v in line.split()]
                vg = abs(x[0])
                for i, L in enumerate(lengths):
                    idd, gm, gds, cgg = (abs(x[8 * i + 2 * k + 1]) for k in range(4))
                    if idd < 1e-12 or gds <= 0 or cgg <= 0:
                        continue
                    gmid = gm / idd
                    rows.append({"L_um": L, "vgs_v": round(vg, 4),
                                 "id_per_w_ua_um": idd / W * 1e6, "gm_id": gmid,
                                 "gm_gds": gm / gds, "ft_mhz": gm / (2 * math.pi * cgg) / 1e6,
                                 "sigma_i_pct_um": gmid * avt * 1e-3 * 100})
    path = os.path.join(OUT, f"{device}_{corner}.csv")
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=list(rows[0]))
        w.writeheader()
        w.writerows(rows)
    return path


def load(device, corner):
    with open(os.path.join(OUT, f"{device}_{corner}.csv")) as f:
        return [{k: float(v) for k, v in r.items()} for r in csv.DictReader(f)]


def lookup(device, L, gmid, corner="tt"):
    """The row at the given L whose gm/ID is nearest (in strong to weak inversion)."""
    rows = [r for r in load(device, corner) if abs(r["L_um"] - L) < 1e-9]
    if not rows:
        raise SystemExit(f"no rows for {device} L={L} at {corner}: run make tables")
    return min(rows, key=lambda r: abs(r["gm_id"] - gmid))


def plots():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    os.makedirs("doc/plots", exist_ok=True)
    for device, fname in (("nfet_01v8", "tables_nfet_01v8.png"),
                          ("pfet_01v8_lvt", "tables_pfet_01v8_lvt.png")):
        fig, ax = plt.subplots(1, 3, figsize=(10, 3.2), dpi=80)
        for L in DEVICES[device][1]:
            r = [x for x in load(device, "tt") if x["L_um"] == L and 2 < x["gm_id"] < 30]
            g = [x["gm_id"] for x in r]
            ax[0].semilogy(g, [x["id_per_w_ua_um"] for x in r], label=f"L={L}")
            ax[1].plot(g, [x["gm_gds"] for x in r])
            ax[2].semilogy(g, [x["ft_mhz"] for x in r])
        for a, yl in zip(ax, ("ID/W (uA/um)", "gm/gds", "fT (MHz)")):
            a.set_xlabel("gm/ID (1/V)")
            a.set_ylabel(yl)
            a.grid(True, alpha=0.3)
        ax[0].legend(fontsize=6)
        fig.suptitle(f"{device}, tt 27 C, |VDS| 0.9 V (make tables)", fontsize=9)
        fig.tight_layout()
        fig.savefig(os.path.join("doc/plots", fname))
        plt.close(fig)


def main(argv):
    ap = argparse.ArgumentParser(prog="python3 -m elver.tables")
    ap.add_argument("what", nargs="?", default="all", choices=("all", "lookup"))
    ap.add_argument("device", nargs="?")
    ap.add_argument("--L", type=float)
    ap.add_argument("--gmid", type=float)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    if a.what == "lookup":
        r = lookup(a.device, a.L, a.gmid, a.corner)
        print(", ".join(f"{k} {v:.4g}" for k, v in r.items()))
        return 0
    os.makedirs(OUT, exist_ok=True)
    jobs = [(d, c) for d in DEVICES for c in CORNERS]
    with ThreadPoolExecutor(a.jobs) as ex:
        for path in ex.map(lambda dc: run(*dc), jobs):
            print("wrote", path)
    plots()
    print("wrote doc/plots/tables_nfet_01v8.png doc/plots/tables_pfet_01v8_lvt.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
