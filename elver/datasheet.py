"""The datasheet, doc/datasheet.md, and its plots in doc/plots/, from one sign-off run."""

import argparse
import csv
import datetime
import glob
import io
import math
import os
import re
import shutil
import sys
import tempfile
import tomllib

from elver import measure, post
from elver.measure import LSB_V, MeasureError
from elver.summary import FIGURE

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/elver.toml"
LADDER_CONFIG = "signoff/ladder.toml"
OUT = "doc/datasheet.md"
PLOTS = "doc/plots"
LADDER_CELL = "elver_ladder"

# benches that run once and judge their own corners (the logic and its flow)
ONCE = ("logic", "reset", "flow")
# what a command bench's figures come from
COMMAND_SOURCES = {"model": "model against transistors", "logic": "RTL (Verilator)",
                   "reset": "RTL (Icarus)", "flow": "OpenROAD flow, sky130hd"}
# the logic's rows, each shown when the run has it
LOGIC_ROWS = ("logic_bench", "logic_reset", "flow_drc", "flow_setup_slack", "flow_hold_slack")
NOT_IN_RUN = "not in this run"


class DatasheetError(Exception):
    """A file that the datasheet needs is missing or cannot be read."""


# CONFIGURATION

def load_config(path, root=ROOT):
    """Specs by name, benches by name, cells by name and corners of a configuration and
    the files it includes."""
    config = {"spec": {}, "bench": {}, "cell": {}, "corner": [], "library": {}}
    todo = [os.path.join(root, path)]
    while todo:
        name = todo.pop(0)
        try:
            with open(name, "rb") as f:
                data = tomllib.load(f)
        except OSError as e:
            raise DatasheetError(f"cannot read {name}: {e.strerror}") from None
        except tomllib.TOMLDecodeError as e:
            raise DatasheetError(f"{name}: {e}") from None
        include = data.get("include", [])
        todo += [os.path.join(root, p) for p in ([include] if isinstance(include, str) else include)]
        for key in ("spec", "bench", "cell"):
            for item in data.get(key, []):
                config[key][item["name"]] = item
        config["corner"] += data.get("corner", [])
        config["library"].update(data.get("library", {}))
    return config


# RUN TABLES

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


def read_table(path):
    """signoff's spec/table.md: one dict a row (about, limit, worst, unit, where, status)."""
    try:
        with open(path) as f:
            lines = [line.rstrip("\n") for line in f if line.strip()]
    except OSError as e:
        raise DatasheetError(f"cannot read {path}: {e.strerror}") from None
    rows = []
    for num, line in enumerate(lines, 1):
        if not (line.startswith("|") and line.endswith("|")):
            raise DatasheetError(f"{path}:{num}: not a table line: {line!r}")
        # a cell may hold an escaped bar (\|)
        cells = [c.strip().replace("\\|", "|") for c in re.split(r"(?<!\\)\|", line[1:-1])]
        if num == 1:
            if cells != TABLE_HEADER:
                raise DatasheetError(f"{path}:1: not signoff's table header: {line!r}")
            continue
        if num == 2:
            if set("".join(cells)) != {"-"}:
                raise DatasheetError(f"{path}:2: not a table rule: {line!r}")
            continue
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{num}: {len(cells)} cells, not {len(TABLE_HEADER)}: {line!r}")
        row = dict(zip(("about", "limit", "worst", "unit", "where", "least", "greatest", "status"), cells))
        if not re.match(r"(met|missed|not measured)\b", row["status"]):
            raise DatasheetError(f"{path}:{num}: unknown status {row['status']!r}")
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return rows


def read_values(path):
    """signoff's spec/values.csv: (row, where, value, unit, netlist) for each figure."""
    try:
        with open(path, newline="") as f:
            records = list(csv.reader(f))
    except OSError as e:
        raise DatasheetError(f"cannot read {path}: {e.strerror}") from None
    if not records or records[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}:1: not signoff's values header")
    values = []
    for num, record in enumerate(records[1:], 2):
        if len(record) != 5:
            raise DatasheetError(f"{path}:{num}: {len(record)} fields, not 5")
        row, where, value, unit, netlist = record
        try:
            x = float(value)
        except ValueError:
            raise DatasheetError(f"{path}:{num}: not a number: {value!r}") from None
        if not math.isfinite(x):
            raise DatasheetError(f"{path}:{num}: not a finite number: {value!r}")
        values.append((row, where, x, unit, netlist))
    return values


def read_report(run):
    path = os.path.join(run, "report.json")
    import json
    try:
        with open(path) as f:
            report = json.load(f)
        stamp = os.path.getmtime(path)
    except OSError as e:
        raise DatasheetError(f"cannot read {path}: {e.strerror}") from None
    except json.JSONDecodeError as e:
        raise DatasheetError(f"{path}: {e}") from None
    for key in ("name", "verdict", "checks", "figures"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key!r}")
    report["date"] = datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return report


def read_pending(path):
    """Keys and reasons of signoff/pending, the reason cut to its first sentence."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise DatasheetError(f"cannot read {path}: {e.strerror}") from None
    items = []
    for line in lines:
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}: a key with no reason: {line!r}")
        items.append((parts[0], first_sentence(parts[1])))
    return items


def first_sentence(text):
    return re.split(r"(?<=\.)\s+(?=[A-Z])", text.strip(), maxsplit=1)[0].rstrip(".")


def printed(path):
    """`name = number` lines of a log, by name (the last of each)."""
    figures = {}
    try:
        with open(path, errors="replace") as f:
            for line in f:
                m = FIGURE.match(line)
                if m:
                    figures[m.group(1)] = float(m.group(2))
    except OSError as e:
        raise DatasheetError(f"cannot read {path}: {e.strerror}") from None
    return figures


# ROWS

def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "max" in spec:
        return f"<= {spec['max']:g}{unit}"
    return f">= {spec['min']:g}{unit}"


def margin(spec, x):
    """Distance to the limit, negative outside it."""
    out = []
    if "max" in spec:
        out.append(spec["max"] - x)
    if "min" in spec:
        out.append(x - spec["min"])
    if not out:
        raise DatasheetError(f"row {spec['name']}: neither min nor max")
    return min(out)


def number(x, count=False):
    """Four significant digits, or a count as a whole number."""
    if count and x == int(x):
        return str(int(x))
    if 1e4 <= abs(x) < 1e7:
        return f"{x:.0f}"
    text = f"{x:#.4g}"
    return text if "e" in text else text.rstrip(".")


def corner_of(where, corners):
    head = re.split(r"[ ,]", where, maxsplit=1)[0]
    return head if head in corners else None


def rows_of(table, values, config, pending_keys, name="elver"):
    """The datasheet's rows: one dict per row of the run's table, with its figure at each
    corner (worst of the values there), figures that belong to no corner, status and bench."""
    corners = [c["name"] for c in config["corner"]]
    by_about = {s.get("about", s["name"]): s for s in config["spec"].values()}
    rows = []
    for entry in table:
        spec = by_about.get(entry["about"])
        if spec is None:
            raise DatasheetError(f"the run's table holds a row that the configuration does not name "
                                 f"(a run older than the configuration?): {entry['about']!r}")
        mine = [v for v in values if v[0] == spec["name"]]
        per_corner, other = {}, []
        for _, where, x, _, _ in mine:
            corner = corner_of(where, corners)
            if corner is None:
                other.append((where, x))
            elif corner not in per_corner or margin(spec, x) < margin(spec, per_corner[corner]):
                per_corner[corner] = x
        status = entry["status"]
        if status.startswith("not measured"):
            word = NOT_IN_RUN
        else:
            word = "met" if status.startswith("met") else "missed"
        if spec.get("stretch"):
            word += " (stretch)"
        if word.startswith("missed") and f"{name}:spec:{spec['name']}" in pending_keys:
            word += ", open item"
        if word == NOT_IN_RUN and mine:
            raise DatasheetError(f"row {spec['name']}: the table says not measured but values.csv holds figures")
        if word != NOT_IN_RUN and not mine:
            raise DatasheetError(f"row {spec['name']}: the table gives a status but values.csv holds no figure")
        rows.append({"name": spec["name"], "spec": spec, "bench": spec["figure"].split(".")[0],
                     "limit": limit_text(spec), "corners": per_corner, "other": other,
                     "worst_at": entry["where"], "status": word, "about": entry["about"]})
    return rows


def deck_uses_ladder(bench):
    """Whether a deck instantiates the DAC or the ladder."""
    path = os.path.join(ROOT, bench["deck"])
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise DatasheetError(f"cannot read {path}: {e.strerror}") from None
    return re.search(r"^X\S*\s.*\s(elver_dac|elver_ladder)\s*$", text, re.MULTILINE | re.IGNORECASE) is not None


def ladder_extracted(run, bench):
    """How many run folders of a bench hold the ladder as Magic extracted it, of how many."""
    found = sorted(glob.glob(os.path.join(run, "spec", bench, "*", "cells.spice")))
    extracted = 0
    for path in found:
        with open(path, errors="replace") as f:
            extracted += f"{LADDER_CELL}, extracted by Magic" in f.read()
    return extracted, len(found)


def source(row, config, run):
    """What a row's figures were simulated on: the bench's kind, and for a deck whether its run
    folders hold the drawn ladder as extracted."""
    bench = config["bench"].get(row["bench"])
    if bench is None:
        return f"no bench {row['bench']}"
    if "command" in bench:
        return COMMAND_SOURCES.get(row["bench"], f"command bench {row['bench']}")
    if not deck_uses_ladder(bench):
        return "schematic"
    extracted, folders = ladder_extracted(run, row["bench"])
    if folders == 0:
        raise DatasheetError(f"row {row['name']}: the bench {row['bench']} left no run folder with its cells")
    if extracted == 0:
        return "schematic"
    kind = config["cell"].get(LADDER_CELL, {}).get("parasitics", "")
    words = f"extracted ladder{f' ({kind.upper()})' if kind else ''}, other blocks schematic"
    if extracted < folders:
        words += f" (in {extracted} of {folders} runs, the others schematic)"
    return words


# DATA FILES

def column(names, name):
    if name not in names:
        raise DatasheetError(f"elver.post names no column {name!r} among {names}")
    return names.index(name)


def read_transfer(path):
    """Output against code from a transfer bench's transfer.dat (ngspice wrdata: a scale
    column before each vector, the columns of post.TRANSFER_COLS). Only whole codes count,
    and they must be 0..255 once each."""
    codes, cols = measure.read_columns(path, len(post.TRANSFER_COLS))
    out = cols[column(post.TRANSFER_COLS, "out")]
    keep = [i for i, c in enumerate(codes) if abs(c - round(c)) <= 1e-6]
    if [round(codes[i]) for i in keep] != list(range(256)):
        raise MeasureError(f"{path}: the sweep does not hold codes 0..255 once each, in order")
    return [out[i] for i in keep]


def run_dir(run, bench, name):
    path = os.path.join(run, "spec", bench, name)
    if not os.path.isdir(path):
        raise DatasheetError(f"no run folder {path}")
    return path


def loop_gain(folder, prefix):
    f, (vy,) = measure.read_complex(os.path.join(folder, f"{prefix}_v.dat"), 1)
    f2, (iv,) = measure.read_complex(os.path.join(folder, f"{prefix}_i.dat"), 1)
    if f != f2:
        raise MeasureError(f"{folder}: the two injections of {prefix} differ in frequency")
    return f, measure.tian_loop_gain(vy, iv)


# PLOTS

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7,
                         "lines.linewidth": 0.9})
    return plt


def _save(figure, path):
    """A small PNG: rendered at 100 dpi, then cut to 64 colours."""
    import matplotlib.pyplot as plt
    from PIL import Image
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)


def plot_inl_dnl(run, corners, worst_sample, path):
    plt = _pyplot()
    figure, (ax_inl, ax_dnl) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    figures = {}
    for corner in corners:
        out = read_transfer(os.path.join(run_dir(run, "transfer", corner), "transfer.dat"))
        inl_max, dnl_max, inl, dnl = measure.inl_dnl(out)
        figures[corner] = (inl_max, dnl_max)
        ax_inl.plot(range(256), inl, label=corner)
        ax_dnl.plot(range(1, 256), dnl, label=corner)
    if worst_sample:
        folder, label = worst_sample
        _, dnl_max, _, dnl = measure.inl_dnl(read_transfer(os.path.join(folder, "transfer.dat")))
        ax_dnl.plot(range(1, 256), dnl, color="0.5", linestyle=":", label=label)
    ax_inl.set_ylabel("INL (LSB)")
    ax_dnl.set_ylabel("DNL (LSB)")
    ax_dnl.set_xlabel("code")
    ax_dnl.set_xlim(0, 255)
    ax_inl.legend(ncol=3, loc="best")
    ax_dnl.legend(ncol=3, loc="best")
    for ax in (ax_inl, ax_dnl):
        ax.grid(alpha=0.3)
    ax_inl.set_title("endpoint INL and DNL, whole DAC into 100 kOhm || 50 pF (transfer bench)")
    _save(figure, path)
    return figures


def settling_steps(folder):
    """Rise and fall of run 1 of the settling bench: for each, time after the b7 edge, the
    output, the final value (the output just before the next b0 edge), as elver.post reads
    them, and vsum and vg over the same window."""
    t, cols = measure.read_columns(os.path.join(folder, "settling.dat"), len(post.SETTLING_COLS))
    out, b7, b0, vsum, vg = (cols[column(post.SETTLING_COLS, name)] for name in ("out", "b7", "b0", "vsum", "vg"))
    level = (max(b7) + min(b7)) / 2
    edges = post._edges(t, b7, level)
    b0_edges = post._edges(t, b0, level)
    if len(edges) != len(post.SETTLING_STEPS):
        raise MeasureError(f"{folder}: {len(edges)} edges of b7, not {len(post.SETTLING_STEPS)}")
    steps = {}
    for (te, rising), (name, b7_rises, _) in zip(edges, post.SETTLING_STEPS):
        if name not in ("rise", "fall"):
            continue
        if rising != b7_rises:
            raise MeasureError(f"{folder}: the b7 edge of the {name} step goes the wrong way")
        later = [tb for tb, _ in b0_edges if tb > te + 5e-9]
        t_end = later[0] if later else t[-1] + 1
        idx = [i for i in range(len(t)) if te - 2e-6 <= t[i] < t_end]
        window = [i for i in idx if t[i] >= te]
        if len(window) < 3:
            raise MeasureError(f"{folder}: too few points after the {name} edge")
        steps[name] = ([(t[i] - te) * 1e6 for i in idx], [out[i] for i in idx], out[window[-1]],
                       [vsum[i] for i in idx], [vg[i] for i in idx])
    return steps


def plot_settling(run, corner, figures, path):
    plt = _pyplot()
    steps = settling_steps(run_dir(run, "settling", corner))
    figure, axes = plt.subplots(3, 2, figsize=(6.4, 5.8), sharex="col")
    for k, name in enumerate(("rise", "fall")):
        t, v, final, vsum, vg = steps[name]
        top, bottom, nodes = axes[0][k], axes[1][k], axes[2][k]
        # vsum and vg against their values just before the edge: the mechanism of the rise
        rest = max(i for i, x in enumerate(t) if x <= 0)
        nodes.plot(t, [1e3 * (x - vsum[rest]) for x in vsum], color="C1", label="vsum")
        nodes.plot(t, [1e3 * (x - vg[rest]) for x in vg], color="C4", label="vg")
        nodes.set_ylabel("from rest (mV)")
        nodes.legend(loc="lower right", fontsize=7)
        nodes.grid(alpha=0.3)
        top.plot(t, v, color="C0")
        top.set_title(f"{name}: code {'0 to 255' if name == 'rise' else '255 to 0'}, {corner}")
        top.set_ylabel("out (V)")
        bottom.plot(t, [1e3 * (x - final) for x in v], color="C0")
        half = 1e3 * LSB_V / 2
        bottom.axhspan(-half, half, color="C2", alpha=0.25, label="+-0.5 LSB")
        bottom.set_ylim(-8 * half, 8 * half)
        bottom.set_ylabel("out - final (mV)")
        nodes.set_xlabel("time after the code edge (us)")
        ts = figures.get(name)
        if ts is not None:
            for ax in (top, bottom):
                ax.axvline(ts, color="C3", linestyle="--", linewidth=0.8)
            bottom.text(ts, 6.5 * half, f" {number(ts)} us", color="C3", fontsize=7)
        bottom.legend(loc="lower right")
        bottom.set_xlim(-1, max(t))
        for ax in (top, bottom):
            ax.grid(alpha=0.3)
    _save(figure, path)


def plot_bufloop(run, corners, loads, path):
    """Loop gain of the buffer at each corner and load (run folders CORNER_cload_LOAD), at the
    code with the least phase margin; the first load solid, the others dashed."""
    plt = _pyplot()
    figure, (ax_gain, ax_phase) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    table = []
    for n, corner in enumerate(corners):
        for k, load in enumerate(loads):
            folder = run_dir(run, "bufloop", f"{corner}_cload_{load}")
            worst = None
            for code in post.BUFLOOP_CODES:
                f, t = loop_gain(folder, f"bufloop_c{code}")
                pm, fc, gain = measure.phase_margin(f, t)
                if worst is None or pm < worst[0]:
                    worst = (pm, fc, gain, code, f, t)
            pm, fc, gain, code, f, t = worst
            table.append((corner, load, code, pm, fc, gain))
            style = "-" if k == 0 else "--"
            ax_gain.semilogx(f, [20 * math.log10(abs(x)) for x in t], color=f"C{n}", linestyle=style,
                             label=corner if k == 0 else None)
            ax_phase.semilogx(f, _unwrapped([math.degrees(math.atan2(x.imag, x.real)) for x in t]),
                              color=f"C{n}", linestyle=style)
    for k, load in enumerate(loads):
        ax_gain.plot([], [], color="0.4", linestyle="-" if k == 0 else "--", label=f"{load[:-1]} {load[-1]}F")
    ax_gain.axhline(0, color="0.3", linewidth=0.6)
    ax_gain.set_ylabel("|T| (dB)")
    ax_phase.set_ylabel("phase of T (deg)")
    ax_phase.set_xlabel("frequency (Hz)")
    ax_gain.legend(ncol=4, loc="lower left")
    ax_gain.set_title("buffer loop gain T in the DAC, worst code at each corner (bufloop bench)")
    for ax in (ax_gain, ax_phase):
        ax.grid(alpha=0.3, which="both")
    _save(figure, path)
    return table


def _unwrapped(degrees):
    out = [degrees[0]]
    for d in degrees[1:]:
        step = d - out[-1]
        out.append(out[-1] + step - 360 * round(step / 360))
    return out


def plot_psrr(run, corners, path):
    plt = _pyplot()
    figure, ax = plt.subplots(figsize=(6.4, 3.0))
    for n, corner in enumerate(corners):
        f, (out,) = measure.read_complex(os.path.join(run_dir(run, "psrr", corner), "psrr.dat"), 1)
        ax.semilogx(f, [-20 * math.log10(abs(x)) for x in out], color=f"C{n}", label=corner)
    ax.axvline(1e5, color="0.4", linestyle=":", linewidth=0.8)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("supply rejection (dB)")
    ax.set_title("supply rejection, code 128, 1 V on vdd, load 100 kOhm || 50 pF (psrr bench)")
    ax.legend(ncol=3)
    ax.grid(alpha=0.3, which="both")
    _save(figure, path)


# AREA

def device_areas(root=ROOT):
    """Gate, resistor body and MiM plate areas (W x L, um2) of each subcircuit under ip/,
    with the subcircuits it instantiates counted in."""
    subs = {}
    for path in sorted(glob.glob(os.path.join(root, "ip", "*.spice"))):
        current = None
        with open(path) as f:
            for num, line in enumerate(f, 1):
                tokens = line.split()
                if not tokens or tokens[0].startswith("*"):
                    continue
                if tokens[0].lower() == ".subckt":
                    current = tokens[1]
                    subs[current] = []
                elif tokens[0].lower() == ".ends":
                    current = None
                elif current and tokens[0][0] in "Xx":
                    nodes = [x for x in tokens[1:] if "=" not in x]
                    params = {k.lower(): v for k, v in (x.split("=", 1) for x in tokens[1:] if "=" in x)}
                    subs[current].append((nodes[-1], params, f"{path}:{num}"))

    def area(cell, seen=()):
        if cell in seen:
            raise DatasheetError(f"{cell} instantiates itself")
        total = {"mos": 0.0, "res": 0.0, "cap": 0.0}
        for model, params, where in subs[cell]:
            if model in subs:
                for k, v in area(model, seen + (cell,)).items():
                    total[k] += v
                continue
            kind = "mos" if "fet" in model else "res" if "__res_" in model else "cap" if "__cap_" in model else None
            if kind is None:
                raise DatasheetError(f"{where}: device {model} of unknown kind")
            try:
                total[kind] += float(params["w"]) * float(params["l"])
            except (KeyError, ValueError):
                raise DatasheetError(f"{where}: no numeric W and L") from None
        return total

    return {cell: area(cell) for cell in subs}


def gds_box(path):
    import gdstk
    library = gdstk.read_gds(path)
    tops = library.top_level()
    if len(tops) != 1:
        raise DatasheetError(f"{path}: {len(tops)} top cells, not one")
    (x0, y0), (x1, y1) = tops[0].bounding_box()
    return x1 - x0, y1 - y0


# WRITING

PORTS = {
    "vdd": ("supply", "1.7 to 1.9 V"),
    "vss": ("ground", "0 V, also the substrate of every block"),
    "vref": ("input", "0.5 V reference of the buffer, a PMOS gate behind res_high_po; tied to vline at the pins "
                      "and driven with it from one 0.5 V source, since each millivolt between the two pins costs "
                      "about 0.4 LSB of INL"),
    "vline": ("input", "0.5 V on the ladder's dump line, tied to vref at the pins and driven from the same 0.5 V "
                       "source; it supplies the dump half of Iref, up to about 10 uA at code 0"),
    "vset": ("input", "supplied 0.6 V for the V-to-I, an OTA's NMOS gate"),
    "out": ("output", "0.5 V + code x 1.0 V / 256 into 100 kOhm || 50 pF, stable from 10 to 200 pF"),
}
BITS = ("b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0")
SHORT = {"tt_1v8_27": "tt", "ss_1v7_m40": "ss -40", "ss_1v7_125": "ss 125", "ff_1v9_m40": "ff -40",
         "ff_1v9_125": "ff 125"}


def top_ports(root=ROOT):
    path = os.path.join(root, "ip", "elver_dac.spice")
    with open(path) as f:
        for line in f:
            tokens = line.split()
            if tokens and tokens[0].lower() == ".subckt" and tokens[1] == "elver_dac":
                return tokens[2:]
    raise DatasheetError(f"{path}: no .subckt elver_dac line")


def md_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(c).replace("|", "\\|") for c in row) + " |" for row in rows]
    return "\n".join(lines) + "\n\n"


def cell_text(row, corner):
    """A row's figure at a corner: bold outside the limit, n/a where the row names fewer corners."""
    if row["status"] == NOT_IN_RUN:
        return ""
    if corner not in row["corners"]:
        names = row["spec"].get("corners")
        return "n/a" if names and corner not in names else "none"
    x = row["corners"][corner]
    return f"**{number(x)}**" if margin(row["spec"], x) < 0 else number(x)


def um2(x):
    return f"{x:.0f}" if x else ""


class Sheet:
    """What the sections read: both runs, their configurations and rows, and where plots go."""

    def __init__(self, run, ladder_run, root, scratch, plots_link):
        self.run, self.root, self.scratch, self.plots_link = run, root, scratch, plots_link
        self.report = read_report(run)
        self.config = load_config(CONFIG, root)
        self.ladder_report = read_report(ladder_run)
        self.ladder_config = load_config(LADDER_CONFIG, root)
        self.pending = read_pending(os.path.join(root, "signoff", "pending"))
        keys = {k for k, _ in self.pending}
        self.values = read_values(os.path.join(run, "spec", "values.csv"))
        self.rows = rows_of(read_table(os.path.join(run, "spec", "table.md")), self.values,
                            self.config, keys, self.report["name"])
        self.ladder_rows = rows_of(read_table(os.path.join(ladder_run, "spec", "table.md")),
                                   read_values(os.path.join(ladder_run, "spec", "values.csv")),
                                   self.ladder_config, keys, self.ladder_report["name"])
        self.by_name = {r["name"]: r for r in self.rows}
        self.corners = [c["name"] for c in self.config["corner"]]
        self.run_words = (f"`signoff run {CONFIG}` ({self.report['name']}, verdict "
                          f"{self.report['verdict']}, {self.report['date']})")
        self.ladder_words = (f"`signoff run {LADDER_CONFIG}` ({self.ladder_report['name']}, verdict "
                             f"{self.ladder_report['verdict']}, {self.ladder_report['date']})")

    def plot(self, name):
        return os.path.join(self.scratch, name)

    def image(self, name, alt):
        return f"![{alt}]({self.plots_link}/{name})\n\n"

    def measured(self, name):
        row = self.by_name.get(name)
        return row if row and row["status"] != NOT_IN_RUN else None


def section_head(s):
    return ("# elver-ladder datasheet\n\n"
            f"Generated by `make datasheet` from the sign-off run {s.run_words} and the drawn ladder's "
            f"run {s.ladder_words}. Do not edit this file: change the design, rerun sign-off, then "
            "`make datasheet`.\n\n"
            "## What it is\n\n"
            "elver-ladder is an 8-bit reference-setting DAC for a PMIC's LDO and buck references, on "
            "SKY130 with the 1.8 V devices. A MOS-only R-2R current-division ladder steers a current set "
            "by the supplied 0.6 V across a res_high_po resistor, and a class-AB buffer with a matched "
            "res_high_po feedback resistor turns the ladder's output current into 0.5 V + code x "
            "1.0 V / 256 (1 LSB = 3.906 mV). INL, offset and gain are untrimmed. The blocks are the "
            "V-to-I bias (elver_vi), the ladder (elver_ladder) with its switch drivers (elver_drv), the "
            "resistor network (elver_rnet), the buffer (elver_buf) and the buffer's own bias with "
            "start-up (elver_bias).\n\n")


def section_pins(s):
    ports = top_ports(s.root)
    if sorted(ports) != sorted(list(PORTS) + list(BITS)):
        raise DatasheetError(f"ip/elver_dac.spice's ports {' '.join(ports)} differ from the pins that "
                             "the datasheet describes")
    rows = []
    for port in ports:
        if port == "b7":
            rows.append(("b7..b0", "input", "code bits, b7 the MSB, CMOS levels at vdd (the benches "
                         "drive them through two kit inverters on vdd)"))
        elif port not in BITS:
            rows.append((port, *PORTS[port]))
    return ("## Pins\n\n" + md_table(("pin", "kind", "level and use"), rows) +
            "Pins in the order of the `elver_dac` subcircuit: `" + " ".join(ports) + "`.\n\n")


def section_range(s):
    corners = s.config["corner"]
    vdds = [c["vdd"] for c in corners]
    temps = [c["temp"] for c in corners]
    params = corners[0].get("params", {})
    rows = [(c["name"], c["process"], f"{c['vdd']:g}", f"{c['temp']:g}",
             f"{c['res']} / {c['cap']}" if "res" in c else "typical") for c in corners]
    return ("## Operating range\n\n"
            f"Supply {min(vdds):g} to {max(vdds):g} V, temperature {min(temps):g} to {max(temps):g} C, "
            f"vline {params.get('vline', 0.5):g} V and vset {params.get('vset', 0.6):g} V. Every row is "
            "judged at the corners below unless it names fewer, and the output rows are taken at "
            "vdd = 1.7 V at every corner.\n\n" +
            md_table(("corner", "process", "vdd (V)", "temperature (C)", "resistors / capacitors"), rows))


def section_results(s):
    header = ["row", "limit"] + [SHORT.get(c, c) for c in s.corners] + ["worst at", "status", "source"]
    table = []
    for row in s.rows:
        if row["bench"] in ONCE:
            continue
        if row["other"]:
            raise DatasheetError(f"row {row['name']}: figures at no corner of the configuration: {row['other']}")
        measured = row["status"] != NOT_IN_RUN
        table.append([row["name"], row["limit"]] + [cell_text(row, c) for c in s.corners] +
                     [row["worst_at"], row["status"], source(row, s.config, s.run) if measured else ""])
    ladder_kind = s.ladder_config["library"].get("parasitics", "no parasitics").upper()
    for row in s.ladder_rows:
        table.append([f"{row['name']} (drawn ladder alone)", row["limit"]] +
                     [cell_text(row, c) for c in s.corners] +
                     [row["worst_at"], row["status"], f"extracted ladder ({ladder_kind}), ideal lines"])
    text = ("## Results over the corners\n\n"
            f"From {s.run_words}, and the drawn ladder's own row from {s.ladder_words}. Each corner's "
            "figure is the worst of the values there (mismatch samples, loads, offsets). A bold figure is "
            "outside its limit, and n/a marks a corner that the row does not name. The source says what "
            "was simulated: transistors from the schematic, with the drawn ladder as extracted where the "
            "bench holds it, or the model.\n\n" + md_table(header, table) + "What each row measures:\n\n")
    for row in s.rows:
        if row["bench"] not in ONCE:
            text += f"- {row['name']}: {row['about']}\n"
    for row in s.ladder_rows:
        text += f"- {row['name']} (drawn ladder alone): {row['about']}\n"
    text += "\n"
    if any(netlist == "schematic" for *_, netlist in s.values):
        text += (f"Note that signoff's own table of this run (spec/table.md) calls each row \"on the "
                 f"schematic\". The run folders hold {LADDER_CELL} as Magic extracted it, and the source "
                 "column follows the netlist in each bench's run folders.\n\n")
    return text


def section_logic(s):
    rows = []
    for name in LOGIC_ROWS:
        row = s.by_name.get(name)
        if row is None or row["status"] == NOT_IN_RUN:
            rows.append((name, row["limit"] if row else "", "", NOT_IN_RUN, ""))
            continue
        count = not row["spec"].get("unit")
        figure = ", ".join([number(x, count) for x in row["corners"].values()] +
                           [f"{number(x, count)} ({where})" for where, x in row["other"]])
        rows.append((name, row["limit"], figure, row["status"], source(row, s.config, s.run)))
    return ("## Logic\n\n" + md_table(("row", "limit", "figure", "status", "source"), rows))


def section_linearity(s):
    worst_sample = None
    dnl = s.measured("dnl")
    if dnl:
        m = re.match(r"(\S+) sample (\d+)$", dnl["worst_at"])
        if m:
            worst_sample = (run_dir(s.run, "transfer", f"{m.group(1)}_sample_{m.group(2)}"),
                            f"{m.group(1)} sample {m.group(2)}")
    figures = plot_inl_dnl(s.run, s.corners, worst_sample, s.plot("inl_dnl.png"))
    text = ("## Linearity\n\n" + s.image("inl_dnl.png", "INL and DNL against code") +
            "INL and DNL of the whole DAC at each corner from the transfer bench's sweep (elver.measure, "
            "endpoint definition)")
    if worst_sample:
        text += f", with the DNL of the mismatch sample that sets the DNL row ({worst_sample[1]}, dotted)"
    return (text + ". Largest |INL| and |DNL| of each corner's sweep, recomputed from its transfer.dat:\n\n" +
            md_table(("corner", "INL (LSB)", "DNL (LSB)"),
                     [(c, number(a), number(b)) for c, (a, b) in figures.items()]))


def section_settling(s):
    rise, fall = s.measured("settle_rise"), s.measured("settle_fall")
    if rise is None or not rise["corners"]:
        raise DatasheetError("the run has no settle_rise figure to choose the slowest corner by")
    slowest = max(rise["corners"], key=rise["corners"].get)
    marks = {"rise": rise["corners"][slowest]}
    if fall and slowest in fall["corners"]:
        marks["fall"] = fall["corners"][slowest]
    plot_settling(s.run, slowest, marks, s.plot("settling.png"))
    figures = printed(os.path.join(run_dir(s.run, "settling", slowest), "post.log"))
    def given(key, scale=1.0):
        return number(scale * figures[key]) if key in figures else "not printed"
    rows = [(name, number(figures[f"{name}_us"]), given(f"{name}_slew_us"),
             given(f"{name}_vsum_min_v", 1e3), given(f"{name}_vg_exc_mv"))
            for name in ("rise", "fall", "mid", "c85", "hold") if f"{name}_us" in figures]
    return ("## Settling\n\n" + s.image("settling.png", "Settling after full-scale steps") +
            f"Full-scale steps at {slowest}, the corner with the slowest rise, into 100 kOhm || 50 pF, "
            "from the settling bench's first run. The dashed line is the row's settling time, from the "
            "50 % point of the code edge until the output stays within +-0.5 LSB of its final value. "
            "The lowest panels show the summing node vsum and the ladder's gate vg against their values "
            "just before the edge: vsum's dip while the buffer answers, and vg following the ladder's "
            "channel while its slow loop does not answer (design note, V-to-I). "
            f"The bench's figures at {slowest}:\n\n" +
            md_table(("step", "settled (us)", "slewing, to 10 % of the step (us)", "lowest vsum (mV)",
                      "vg's largest excursion from rest (mV)"), rows) +
            "mid is code 127 to 128, c85 code 255 to 85, and hold the full-scale rise after an endless "
            "hold at code 0, judged against the operating point at code 255.\n\n")


def section_stability(s):
    row = s.measured("pm_buffer")
    loads = row["spec"].get("at", {}).get("cload", []) if row else []
    if isinstance(loads, str):
        loads = [loads]
    if not loads:
        raise DatasheetError("the pm_buffer row names no cload, so the bufloop run folders are unknown")
    loads = sorted(loads, key=lambda x: -float(x.rstrip("pnf")) * {"p": 1, "n": 1e3, "f": 1e-3}[x[-1]])
    loops = plot_bufloop(s.run, s.corners, loads, s.plot("buffer_loop.png"))
    text = ("## Stability\n\n" + s.image("buffer_loop.png", "Buffer loop gain") +
            "The buffer's loop as it stands in the DAC, broken by Tian's double injection at its "
            "feedback input (bufloop bench), at the code with the least phase margin at each corner and "
            "load, recomputed from the bench's data with elver.measure.\n\n" +
            md_table(("corner", "load", "worst code", "phase margin (deg)", "crossover (kHz)",
                      "gain at the lowest frequency (dB)"),
                     [(c, load, code, number(pm), number(fc / 1e3), number(g))
                      for c, load, code, pm, fc, g in loops]))
    bias = s.measured("pm_bias")
    if bias:
        text += ("Bias loops (biasloop bench, worst of every negative loop in elver_vi and elver_bias): " +
                 ", ".join(f"{c} {number(x)} deg" for c, x in bias["corners"].items()) + ".\n\n")
    return text


def section_supply(s):
    typical = s.corners[0]
    supply = printed(os.path.join(run_dir(s.run, "supply", typical), "run.log"))
    noise = printed(os.path.join(run_dir(s.run, "noise", typical), "run.log"))
    wanted = [("supply", supply, n) for n in ("idd_ua", "iline_ua")] + \
             [("noise", noise, f"vn_c{c}_uvrms") for c in (0, 128, 255)]
    for bench, figures, name in wanted:
        if name not in figures:
            raise DatasheetError(f"the {bench} bench printed no {name} at {typical}")
    rows = [("vdd current", f"{number(supply['idd_ua'])} uA", f"{typical}, code 128, no load (supply bench)"),
            ("current from vline", f"{number(supply['iline_ua'])} uA", "the dump half of Iref, the same run")]
    rows += [(f"output noise, code {c}", f"{number(noise[f'vn_c{c}_uvrms'])} uVrms",
              f"10 Hz to 1 MHz, {typical} (noise bench, .noise)") for c in (0, 128, 255)]
    psrr = s.measured("psrr")
    if psrr:
        rows += [(f"supply rejection at 100 kHz, {c}", f"{number(x)} dB", "code 128 (psrr bench)")
                 for c, x in psrr["corners"].items()]
    plot_psrr(s.run, s.corners, s.plot("psrr.png"))
    return ("## Supply current, noise and supply rejection\n\n" + md_table(("figure", "value", "condition"), rows) +
            s.image("psrr.png", "Supply rejection"))


def section_model(s):
    model = s.measured("model_settling")
    if model is None:
        return ("## Model agreement\n\n"
                f"model_settling is {NOT_IN_RUN}: the Verilog-A model's settling against the transistors' "
                "has no figure in the run's tables.\n\n")
    printed_by = {}
    for corner in s.corners:
        figures = {}
        for folder in sorted(glob.glob(os.path.join(s.run, "spec", "model", corner + "*"))):
            # a command bench's figures are in command.log, a deck's in post.log or run.log
            for name in ("command.log", "post.log", "run.log"):
                if os.path.exists(os.path.join(folder, name)):
                    figures.update(printed(os.path.join(folder, name)))
                    break
        printed_by[corner] = figures
    names = list(dict.fromkeys(k for figures in printed_by.values() for k in figures))
    rows = [[c, cell_text(model, c)] + [number(printed_by[c][k]) if k in printed_by[c] else "none"
                                         for k in names] for c in s.corners]
    return ("## Model agreement\n\n"
            f"The Verilog-A model's settling against the transistors', worst of rise and fall, limit "
            f"{model['limit']}, {model['status']} (model bench, {source(model, s.config, s.run)}). Beside "
            "it, every figure that the model bench printed at each corner.\n\n" +
            md_table(["corner", "settling error (%)"] + names, rows))


def section_area(s):
    areas = device_areas(s.root)
    drawn = s.ladder_report["figures"].get(f"{LADDER_CELL}.area_um2")
    if drawn is None:
        raise DatasheetError(f"the ladder's report.json has no {LADDER_CELL}.area_um2")
    gds = os.path.join(s.root, "build", "gds", f"{LADDER_CELL}.gds")
    box = gds_box(gds) if os.path.exists(gds) else None
    factor = drawn / areas[LADDER_CELL]["mos"]
    rows = [(LADDER_CELL, um2(areas[LADDER_CELL]["mos"]), "", "", f"{drawn:.0f}", "drawn")]
    total = drawn
    for cell in s.config["library"].get("cells", []):
        if cell == LADDER_CELL:
            continue
        a = areas[cell]
        estimate = factor * (a["mos"] + a["res"]) + a["cap"]
        total += estimate
        rows.append((cell, um2(a["mos"]), um2(a["res"]), um2(a["cap"]), f"{estimate:.0f}", "estimate"))
    rows.append(("elver_dac", "", "", "", f"{total:.0f}", "estimate (sum)"))
    where = (f"The bounding box of build/gds/{LADDER_CELL}.gds is {box[0]:.1f} x {box[1]:.1f} um." if box else
             f"build/gds/{LADDER_CELL}.gds was not there, so its bounding box is not given.")
    return ("## Area\n\n" +
            md_table(("block", "gates W x L (um2)", "resistors W x L (um2)", "MiM W x L (um2)",
                      "area (um2)", "from"), rows) +
            f"The ladder's area is that of its drawn layout, signoff's {LADDER_CELL}.area_um2 from "
            f"{s.ladder_words}. {where} The other blocks are not drawn, so their areas are estimates: "
            "the W x L sums of their transistors and resistors in ip/ times a layout factor of "
            f"{factor:.2f}, which is the drawn ladder's area over its gate area, plus the MiM capacitors' "
            "plate area. That factor comes from long ladder units with dummies around them. Small "
            "devices need more, and capacitors placed over devices need less, so the sum is an estimate "
            "and not the area of a layout.\n\n" + s.image("ladder_layout.png", "The drawn ladder"))


def section_open(s):
    return ("## Open items\n\n"
            "From signoff/pending, each reason cut to its first sentence. The DAC is not signed off "
            "while any of them stands.\n\n" + md_table(("key", "reason"), s.pending))


SECTIONS = (section_head, section_pins, section_range, section_results, section_logic,
            section_linearity, section_settling, section_stability, section_supply, section_model,
            section_area, section_open)


def build(run, ladder_run, out_path=OUT, plots=PLOTS, root=ROOT):
    """Write the datasheet and its plots; on any error nothing is written."""
    for path in (run, ladder_run):
        for name in ("report.json", "spec/table.md", "spec/values.csv"):
            if not os.path.exists(os.path.join(path, name)):
                raise DatasheetError(f"{os.path.join(path, name)} is missing: run `signoff run` on "
                                     "both configurations first")
    out = os.path.join(root, out_path)
    link = os.path.relpath(os.path.join(root, plots), os.path.dirname(out))
    scratch = tempfile.mkdtemp(prefix="datasheet.")
    try:
        sheet = Sheet(run, ladder_run, root, scratch, link)
        text = "".join(section(sheet) for section in SECTIONS).rstrip("\n") + "\n"
        os.makedirs(os.path.join(root, plots), exist_ok=True)
        for name in sorted(os.listdir(scratch)):
            shutil.move(os.path.join(scratch, name), os.path.join(root, plots, name))
        with open(out, "w") as f:
            f.write(text)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m elver.datasheet",
                                     description="the datasheet and its plots from one sign-off run")
    parser.add_argument("--run", default="build/signoff/elver")
    parser.add_argument("--ladder", default="build/signoff/ladder")
    args = parser.parse_args(argv)
    try:
        build(args.run, args.ladder)
    except (DatasheetError, MeasureError) as e:
        print(f"make datasheet: error: {e}; no datasheet written", file=sys.stderr)
        return 1
    print(f"wrote {OUT} and its plots in {PLOTS}/")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
