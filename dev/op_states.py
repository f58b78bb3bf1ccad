"""Development decks of the DAC's DC states (design review R23, doc/failures.md 16): not benches."""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
OUT = os.path.join(ROOT, "build", "dev", "op_states")
# process, vdd, temperature, resistor and capacitor corner: the five of signoff/elver.limits.toml
# and the crossing of benches/crossings.toml where the AC benches once took a transient op
CORNERS = {
    "tt_1v8_27": ("tt", 1.8, 27, "nom"),
    "ss_1v7_m40": ("ss", 1.7, -40, "high"),
    "ss_1v7_125": ("ss", 1.7, 125, "high"),
    "ff_1v9_m40": ("ff", 1.9, -40, "low"),
    "ff_1v9_125": ("ff", 1.9, 125, "low"),
    "ss_lowrc_1v7_m40": ("ss", 1.7, -40, "low"),
}
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
CELLS = ("elver_bias", "elver_vi", "elver_rnet", "elver_ladder", "elver_drv", "elver_buf", "elver_dac")
# candidate second states at code 0: nodes held, "vdd" for the corner's supply
STATES = [
    ("bias_off", "elver_bias at zero current (both loops off, start-up node high)",
     "xdac.xbias.pg=vdd xdac.xbias.pc=vdd xdac.xbias.n1=0 xdac.xbias.b=0 xdac.xbias.a=0 xdac.xbias.nsum=0 "
     "xdac.ib=vdd xdac.ib_vi=vdd xdac.xbias.su=vdd"),
    ("vg_low", "vg and root at 0 V", "xdac.vg=0 xdac.root=0"),
    ("vg_high", "vg at vdd", "xdac.vg=vdd"),
    ("buf_high", "buffer output and its nulling integrator at the top rail", "out=vdd xdac.xbuf.nul=vdd xdac.xbuf.nd=0"),
    ("buf_low", "buffer output and its nulling integrator at the bottom rail", "out=0 xdac.xbuf.nul=0 xdac.xbuf.nd=vdd"),
    ("drain_low", "drain loop's cascode gate vbc at 0 V", "xdac.xvi.vbc=0"),
    ("drain_high", "drain loop's cascode gate vbc at vdd", "xdac.xvi.vbc=vdd"),
    ("pass_off", "V-to-I pass gate at vdd (no Iref)", "xdac.xvi.pg=vdd"),
    ("pass_on", "V-to-I pass gate at 0 V", "xdac.xvi.pg=0"),
    ("vct_high", "root target vct at 0.6 V", "xdac.xvi.vct=0.6 xdac.xvi.ctb=0"),
]
PROBES = ("out", "xdac.vg", "xdac.root", "xdac.rs", "xdac.xbuf.nul", "xdac.xbuf.nd")
STAGES = [("Transient op finished", "transient op"), ("Source stepping completed", "source stepping"),
          ("True gmin stepping completed", "true gmin stepping"), ("Dynamic gmin stepping completed", "dynamic gmin stepping")]


def header(corner, vdd=None):
    process, vdd0, temp, rc = CORNERS[corner]
    rescap = "res_typical__cap_typical" if rc == "nom" else f"res_{rc}__cap_{rc}"
    lines = [f"* DC states at {corner}"]
    lines += [f".param {p}=1" for p in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0"]
    for f in (f"parameters_fet_{process}", f"parameters_res_{rc}", f"parameters_cap_{rc}", "models_global",
              "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"):
        lines.append(f".include {KIT}/continuous/{f}.spice")
    lines += [f".include {KIT}/corners/{process}.spice", f".include {KIT}/corners/{process}/specialized_cells.spice",
              f".include {KIT}/rescap/{rescap}.spice", f".include {KIT}/rescap/{rescap}__lin.spice",
              ".option reltol=1e-5", f".temp {temp}", f".param vdd={vdd or vdd0} vline=0.5 vset=0.6"]
    return "\n".join(lines) + "\n"


def deck(corner, code, extra, control, vdd=None, supply="{vdd}"):
    text = header(corner, vdd)
    for cell in CELLS:
        text += open(os.path.join(ROOT, "ip", cell + ".spice")).read() + "\n"
    return text + f"""
Vdd   vdd 0 {supply}
Vref  vref 0 {{vline}}
Vline vline 0 {{vline}}
Vset  vset 0 {{vset}}
Vcode code 0 {code}
.include {ROOT}/benches/code.inc
Xdac vdd 0 vref vline vset b7 b6 b5 b4 b3 b2 b1 b0 out elver_dac
Rload out 0 100k
Cload out 0 50p
{extra}
.control
set num_threads=1
{control}
.endc
.end
"""


def simulate(name, text):
    d = os.path.join(OUT, name)
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, "run.sp"), "w") as f:
        f.write(text)
    with open(os.path.join(d, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    env = dict(os.environ, ROOT=ROOT, SPICE_USERINIT_DIR=d)
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=d, capture_output=True, text=True, env=env)
    log = r.stdout + r.stderr
    with open(os.path.join(d, "run.log"), "w") as f:
        f.write(log)
    if r.returncode:
        raise SystemExit(f"{name}: ngspice exited {r.returncode}, see {d}/run.log")
    stage = next((s for key, s in STAGES if key in log), "direct Newton")
    values = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\S+) = ([-+0-9.eE]+)$", log, re.M)}
    return stage, values


def wave_at(path, names, times):
    """Values of wrdata columns (time, value pairs) at the given times."""
    rows = [list(map(float, line.split())) for line in open(path) if line.strip()]
    out = []
    for t in times:
        row = min(rows, key=lambda r: abs(r[0] - t))
        out.append({n: row[2 * k + 1] for k, n in enumerate(names)})
    return out


def survey(corner):
    rows = []
    for code in (0, 128, 255):
        stage, v = simulate(f"survey_{corner}_c{code}", deck(corner, code, "", "op\nprint v(out) v(xdac.vg) v(xdac.root)"))
        rows.append(f"| {corner} | {code} | {stage} | {v.get('v(xdac.vg)', float('nan')):.4f} | "
                    f"{v.get('v(xdac.root)', float('nan')):.4f} | {v.get('v(out)', float('nan')):.4f} |")
    return rows


def held(corner, code, name, nodes, tstop, vdd=None):
    v0 = vdd or CORNERS[corner][1]
    ic = " ".join(f"v({k})={v0 if v == 'vdd' else v}" for k, v in (n.split("=") for n in nodes.split()))
    vecs = " ".join(f"v({p})" for p in PROBES) + " i(vdd)"
    ctl = f"tran 1u {tstop} 0 5u\nwrdata held.dat {vecs}"
    tag = f"states_{name}_{corner}_c{code}" + (f"_v{vdd}" if vdd else "")
    stage, _ = simulate(tag, deck(corner, code, f".ic {ic}\n.save {vecs}", ctl, vdd))
    start, end = wave_at(os.path.join(OUT, tag, "held.dat"), list(PROBES) + ["idd"], (0, float(tstop[:-1]) * 1e-3))
    return stage, start, end


def states(corner, tstop, jobs):
    def one(s):
        name, about, nodes = s
        stage, a, b = held(corner, 0, name, nodes, tstop)
        return (f"| {corner} | {about} | {stage} | {a['xdac.vg']:.3f} / {a['xdac.root']:.3f} / {a['out']:.3f} | "
                f"{b['xdac.vg']:.4f} / {b['xdac.root']:.4f} / {b['out']:.4f} | {1e3 * (b['xdac.xbuf.nul'] - b['xdac.xbuf.nd']):+.0f} | "
                f"{-1e6 * b['idd']:.1f} |")
    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(one, STATES))


def powerup(corner):
    vecs = " ".join(f"v({p})" for p in PROBES)
    name = f"powerup_{corner}_c128"
    simulate(name, deck(corner, 128, f".save {vecs}", f"tran 100n 2m 0 2u uic\nwrdata up.dat {vecs}"))
    times = (10e-6, 20e-6, 50e-6, 2e-3)
    return [f"| {corner} | {1e6 * t:.0f} | {v['xdac.vg']:.4f} | {v['xdac.root']:.4f} | {v['xdac.rs']:.4f} | {v['out']:.4f} |"
            for t, v in zip(times, wave_at(os.path.join(OUT, name, "up.dat"), PROBES, times))]


def lowvdd(corner, jobs):
    todo = [(v, lo) for v in (1.2, 1.3, 1.4, 1.5) for lo in (True, False)]

    def one(job):
        vdd, low = job
        nodes = "xdac.vg=0 xdac.root=0" if low else f"xdac.vg={vdd - 0.2:.2f}"
        stage, a, b = held(corner, 128, "lowvg" if low else "highvg", nodes, "3m", vdd)
        return (f"| {corner} | {vdd:.1f} | {nodes.split()[0].split('=')[1]} | {stage} | {a['xdac.vg']:.3f} | "
                f"{b['xdac.vg']:.4f} | {b['xdac.root']:.4f} | {b['out']:.4f} |")
    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(one, todo))


def main(argv):
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", nargs="+", default=["ss_1v7_m40", "ss_lowrc_1v7_m40"])
    ap.add_argument("--part", nargs="+", default=["survey", "states", "powerup", "lowvdd"])
    ap.add_argument("--tstop", default="2m", help="the held states' transient, in ms (e.g. 2m)")
    ap.add_argument("--jobs", type=int, default=4)
    args = ap.parse_args(argv)
    if "survey" in args.part:
        print("| corner | code | found by | vg (V) | root (V) | out (V) |\n|---|---|---|---|---|---|")
        with ThreadPoolExecutor(args.jobs) as pool:
            for rows in pool.map(survey, args.corner):
                print("\n".join(rows))
        print()
    if "states" in args.part:
        print(f"| corner | held at t = 0 | held state found by | vg / root / out at 0 (V) | vg / root / out at {args.tstop}s (V) | "
              "nul - nd at the end (mV) | idd at the end (uA) |\n|---|---|---|---|---|---|---|")
        for corner in args.corner:
            print("\n".join(states(corner, args.tstop, args.jobs)))
        print()
    if "powerup" in args.part:
        print("| corner | t (us) | vg (V) | root (V) | rs (V) | out (V) |\n|---|---|---|---|---|---|")
        with ThreadPoolExecutor(args.jobs) as pool:
            for rows in pool.map(powerup, args.corner):
                print("\n".join(rows))
        print()
    if "lowvdd" in args.part:
        print("| corner | vdd (V) | vg held at (V) | held state found by | vg at 0 (V) | vg at 3 ms (V) | root at 3 ms (V) | "
              "out at 3 ms (V) |\n|---|---|---|---|---|---|---|---|")
        for corner in args.corner:
            print("\n".join(lowvdd(corner, args.jobs)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
