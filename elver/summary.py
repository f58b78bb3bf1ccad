"""Short summary of `make dac`: the rows and figures that signoff sim printed at one corner."""

import csv
import glob
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "signoff", "elver.toml")
BENCHES = ("transfer", "settling", "bufloop", "biasloop")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
BAR = re.compile(r"(?<!\\)\|")


def figures(run_dir):
    """Figures printed by one run: its post script's output, else the deck's own prints."""
    for name in ("post.log", "run.log"):
        path = os.path.join(run_dir, name)
        if os.path.exists(path):
            with open(path, errors="replace") as f:
                found = [m.groups() for m in map(FIGURE.match, f) if m]
            if found or name == "run.log":
                return found
    return []


def row_names():
    """Row name of each `about` text, from the configuration and the files it includes."""
    names, todo = {}, [CONFIG]
    while todo:
        with open(todo.pop(), "rb") as f:
            cfg = tomllib.load(f)
        inc = cfg.get("include", [])
        todo += [os.path.join(ROOT, p) for p in ([inc] if isinstance(inc, str) else inc)]
        for spec in cfg.get("spec", []):
            names[spec.get("about", spec["name"])] = spec["name"]
    return names


def table_rows(spec_dir):
    """Rows of signoff's spec/table.md: name, limit, worst, unit, where, status."""
    path = os.path.join(spec_dir, "table.md")
    if not os.path.exists(path):
        return None
    names = row_names()
    rows = []
    with open(path) as f:
        lines = [line.rstrip("\n") for line in f if line.startswith("|")]
    for line in lines[2:]:
        # a cell may hold an escaped bar (\|)
        line = line.strip()
        cells = [c.strip().replace("\\|", "|") for c in BAR.split(line[1:-1])]
        if not line.endswith("|") or line.endswith("\\|") or len(cells) != 8:
            raise SystemExit(f"{path}: unparsed line {line!r}")
        about, limit, worst, unit, where, _, _, status = cells
        rows.append((names.get(about, about), limit, worst, unit, where, status))
    return rows


def main(argv):
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    corner = argv[0]
    missing = []
    print(f"elver-ladder at {corner} (signoff sim; not a sign-off)")
    for bench in BENCHES:
        spec = os.path.join(ROOT, "build", "signoff", f"elver.sim.{bench}", "spec")
        runs = sorted(glob.glob(os.path.join(spec, bench, corner + "*")))
        if not runs:
            missing.append(f"{bench}: no run folder for {corner} under {spec}")
            continue
        print(f"{bench}")
        rows = table_rows(spec)
        if rows is None:
            missing.append(f"{bench}: no spec/table.md under {spec}")
        else:
            for name, limit, worst, unit, where, status in rows:
                print(f"  row {name:<16} limit {limit} {unit}: {worst} {unit} at {where}, {status}")
        for run in runs:
            figs = figures(run)
            if not figs:
                missing.append(f"{bench}: {os.path.basename(run)} printed no figure (see its logs)")
                continue
            print(f"  figures {os.path.basename(run)}: " + ", ".join(f"{k} = {v}" for k, v in figs))
    for m in missing:
        print("  missing: " + m)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
