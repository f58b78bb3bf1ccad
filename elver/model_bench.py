"""The model bench: the Verilog-A model fitted to the transistor DAC at one corner and run against it."""
import math
import os
import re
import subprocess
import sys

from elver import model_fit
from elver.measure import MeasureError, check_log, read_columns, settling_time
from elver.post import _edges, _step

# code edges: rise at T_RISE, fall at T_FALL, run ends at T_END
# The run powers up from the operating point at vdd = 0 (a 10 us ramp), as the settling
# bench does: a fresh operating point at code 0 and full vdd fell back on a transient op at
# ss_1v7_m40. The steps come 100 us later, with the buffer's nulling integrator still held,
# as in the settling bench's steps.
T_RISE = 100e-6
T_FALL = 125e-6
T_END = 150e-6
# fitting windows after each edge, and the step of the fit's integration
FIT_RISE = 20e-6
FIT_FALL = 15e-6
FIT_DT = 10e-9

# supplies from a 10 us ramp, references, the code pins through kit inverters, the DAC and its
# load: the same in both decks
# SUPPLIES, REFERENCES, PINS, DAC AND LOAD, the same in every deck of the bench
FIXTURE = """Vdd   vdd 0 PWL(0 0 10u {{vdd}})
Vref  vref 0 {{vline}}
Vline vline 0 {{vline}}
Vset  vset 0 {{vset}}
{sources}
.include {root}/benches/pins.inc
{dut}
Rload out 0 100k
Cload out 0 50p
"""

DECK = """elver model bench: {what}
* power-up from vdd = 0, rise at {t_rise}, fall at {t_fall}
.include {header}
{cells}
.csparam vddc = {{vdd}}
{fixture}.save v(out) v(b7)
.control
{pre}set num_threads=1
* steps of at most 100 ns, finer where the output moves; 20 ns spent half the run on the holds
tran 10n {t_end} 0 100n
wrdata step.dat v(out) v(b7)
{ops}
.endc
.end
"""


def _sources():
    edge = (f"PWL(0 0 {T_RISE:g} 0 {T_RISE + 1e-9:g} {{vdd}} {T_FALL:g} {{vdd}} "
            f"{T_FALL + 1e-9:g} 0)")
    return "\n".join(f"Vq{k} q{k} 0 DC 0 {edge}" for k in range(7, -1, -1))


def _ops():
    """Each code's operating point at full vdd, after the transient (whose own operating
    point takes the sources' DC values: code 0 and vdd = 0); the model's deck only."""
    lines = ["alter vdd dc = vddc"]
    for code in model_fit.STATIC_CODES:
        for k in range(8):
            lines.append(f"alter vq{k} dc = {'vddc' if code >> k & 1 else '0'}")
        lines += ["op", f"wrdata op_c{code}.dat v(out)"]
    return "\n".join(lines)


def deck(what, header, root, cells, dut, pre="", ops=True):
    return DECK.format(what=what, header=header, cells=cells, pre=pre,
                       fixture=FIXTURE.format(sources=_sources(), root=root, dut=dut),
                       t_rise=f"{T_RISE * 1e6:g} us", t_fall=f"{T_FALL * 1e6:g} us",
                       t_end=f"{T_END:g}", ops=_ops() if ops else "")


# The transistors' static codes come from a quasi-static staircase, as in benches/transfer.sp:
# their operating points one after another fell back on transient ops at ss_1v7_m40.
HOLD = 0.1
STATIC_ORDER = (0, 255) + tuple(1 << k for k in range(7, -1, -1))

STATIC_DECK = """elver model bench: transistor DAC, static codes
* power-up from vdd = 0, then the codes {codes} held {hold:g} s each, read settled
.include {header}
{cells}
.option method=gear trtol=5000
{fixture}.save v(out)
.control
set num_threads=1
tran {hold:g} {stop:g} 0 {half:g}
linearize v(out)
wrdata static.dat v(out)
.endc
.end
"""


def static_deck(header, root, cells, dut):
    """Bit k steps at i x HOLD from its level in the code before to its level in code i."""
    lines = []
    for k in range(7, -1, -1):
        bits = [code >> k & 1 for code in STATIC_ORDER]
        pts = [f"0 {{vdd * {bits[0]}}}"]
        for i in range(1, len(bits)):
            t0 = i * HOLD
            pts.append(f"{t0:g} {{vdd * {bits[i - 1]}}} {t0 + 1e-9:.10g} {{vdd * {bits[i]}}}")
        lines.append(f"Vq{k} q{k} 0 PWL({' '.join(pts)})")
    return STATIC_DECK.format(header=header, cells=cells,
                              fixture=FIXTURE.format(sources="\n".join(lines), root=root, dut=dut),
                              codes=", ".join(map(str, STATIC_ORDER)), hold=HOLD,
                              stop=len(STATIC_ORDER) * HOLD, half=HOLD / 2)


def read_static(d):
    """Each static code's output, read at the end of its hold (t = (i + 1) x HOLD)."""
    t, (out,) = read_columns(os.path.join(d, "static.dat"), 1)
    ops = {}
    for i, code in enumerate(STATIC_ORDER):
        want = (i + 1) * HOLD
        near = [j for j in range(len(t)) if abs(t[j] - want) <= 1e-9]
        if len(near) != 1:
            raise MeasureError(f"static.dat has no single read at t = {want:g} s (code {code})")
        ops[code] = out[near[0]]
    if sorted(ops) != sorted(model_fit.STATIC_CODES):
        raise MeasureError("the static run does not hold the codes of the static fit")
    return ops


# lines of an ngspice log that void a run
_ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|no such vector|"
                     r"unable to open|cannot open|undefined parameter|unknown model")


def run_ngspice(d, name):
    """Run d/name.sp in d; its output goes to d/name.log. Raises MeasureError on a failed run."""
    log = os.path.join(d, f"{name}.log")
    with open(log, "w") as f:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=d, stdout=f,
                              stderr=subprocess.STDOUT, timeout=1800)
    with open(log) as f:
        text = f.read()
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited {done.returncode} on {name}.sp; see {log}")
    check_run_log(text, log)


def check_run_log(text, where="the log"):
    """Raise MeasureError on a log that voids the run: an error line, a missing file or
    vector, or an operating point found by a transient (elver.measure.check_log)."""
    bad = _ERRORS.search(text)
    if bad:
        raise MeasureError(f"{bad.group(0).strip()!r} in {where}")
    check_log(text)


def read_run(d, with_ops=True):
    """The step's waveform, its two b7 edges and the operating points, from one run."""
    t, (out, b7) = read_columns(os.path.join(d, "step.dat"), 2)
    edges = _edges(t, b7, (max(b7) + min(b7)) / 2)
    if [r for _, r in edges] != [True, False]:
        raise MeasureError(f"expected a rising then a falling edge of b7, found "
                           f"{['rise' if r else 'fall' for _, r in edges]}")
    ops = {}
    for code in model_fit.STATIC_CODES if with_ops else ():
        _, (v,) = read_columns(os.path.join(d, f"op_c{code}.dat"), 1)
        if len(v) != 1:
            raise MeasureError(f"op_c{code}.dat holds {len(v)} values, not one operating point")
        ops[code] = v[0]
    return t, out, [te for te, _ in edges], ops


def settle(t, out, edges):
    """Settling of the rise and the fall (seconds), as the specification defines it: each
    step's final value is its output just before the next edge or the end of the run."""
    times = {}
    for name, start, stop in (("rise", edges[0], edges[1]), ("fall", edges[1], math.inf)):
        _, tw, vw = _step(t, out, start, stop, name)
        times[name] = settling_time(tw, vw, start)
    return times


def fit(t, out, edges, ops, vref):
    """The model's parameters from the transistors' run."""
    static = model_fit.static_fit(ops, vref)
    span = sum(static["weights"])
    tw, vw = model_fit.resample(t, out, edges[0], FIT_RISE, FIT_DT)
    # the rise's end value stands for its final one; the code is what the model steps to
    rise = model_fit.fit_rise(tw, vw, span, span)
    tw, vw = model_fit.resample(t, out, edges[1], FIT_FALL, FIT_DT)
    fall = model_fit.fit_fall(tw, vw, span)
    params = {"offset": static["offset"], "slew_rise": rise["slew_rise"],
              "slew_fall": fall["slew_fall"], "tau_zero": fall["tau_zero"],
              "tau_full": rise["tau_full"], "k_bias": rise["k_bias"], "tau_bias": rise["tau_bias"],
              "k_dip": rise["k_dip"]}
    params.update({f"w{k}": w for k, w in enumerate(static["weights"])})
    return params, static, rise, fall


def main():
    try:
        d = os.environ["SIGNOFF_DIR"]
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner, vref = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VLINE"])
    except (KeyError, ValueError) as e:
        print(f"elver.model_bench: error: {e!r} not set or not a number: run through signoff",
              file=sys.stderr)
        return 1
    root = os.getcwd()
    try:
        # TRANSISTORS
        tr_dir = os.path.join(d, "transistors")
        os.makedirs(tr_dir, exist_ok=True)
        cells = f".include {netlist}\n.include {root}/ip/elver_dac.spice"
        dut = "Xdac vdd 0 vref vline vset b7 b6 b5 b4 b3 b2 b1 b0 out elver_dac"
        with open(os.path.join(tr_dir, "transistors.sp"), "w") as f:
            f.write(deck("transistor DAC", header, root, cells, dut, ops=False))
        run_ngspice(tr_dir, "transistors")
        t, out, edges, _ = read_run(tr_dir, with_ops=False)
        with open(os.path.join(tr_dir, "static.sp"), "w") as f:
            f.write(static_deck(header, root, cells, dut))
        run_ngspice(tr_dir, "static")
        ops = read_static(tr_dir)
        t_tr = settle(t, out, edges)

        # FIT
        params, static, rise, fall = fit(t, out, edges, ops, vref)
        card = model_fit.model_card(params)
        with open(os.path.join(d, "params.mod"), "w") as f:
            f.write(f"* elver_dac.va at {corner}: fitted by elver.model_bench (bench model)\n" + card)

        # MODEL
        osdi = os.path.join(d, "elver_dac.osdi")
        done = subprocess.run(["openvaf", os.path.join(root, "model", "elver_dac.va"), "-o", osdi],
                              capture_output=True, text=True)
        if done.returncode != 0 or not os.path.exists(osdi):
            raise MeasureError(f"openvaf failed: {done.stderr.strip()[-300:]}")
        md_dir = os.path.join(d, "model")
        os.makedirs(md_dir, exist_ok=True)
        with open(os.path.join(md_dir, "model.sp"), "w") as f:
            f.write(deck("Verilog-A model", header, root, f".include {d}/params.mod",
                         "Ndac vdd 0 vref vline vset b7 b6 b5 b4 b3 b2 b1 b0 out elver_dac_va",
                         pre=f"pre_osdi {osdi}\n"))
        run_ngspice(md_dir, "model")
        tm, outm, edges_m, ops_m = read_run(md_dir)
        t_md = settle(tm, outm, edges_m)
        pct, worst, worst_pct = model_fit.agreement(t_md, t_tr)
    except (MeasureError, OSError, subprocess.SubprocessError) as e:
        print(f"elver.model_bench: error: {e}; no figure printed", file=sys.stderr)
        return 1

    figs = [("settle_error_pct", worst_pct),
            ("rise_error_pct", pct["rise"]), ("fall_error_pct", pct["fall"]),
            ("rise_us", t_tr["rise"] * 1e6), ("fall_us", t_tr["fall"] * 1e6),
            ("model_rise_us", t_md["rise"] * 1e6), ("model_fall_us", t_md["fall"] * 1e6),
            ("gain_v", sum(static["weights"])), ("offset_v", static["offset"]),
            ("superposition_mv", static["superposition"] * 1e3),
            ("static_error_mv", max(abs(ops_m[c] - ops[c]) for c in ops) * 1e3),
            ("slew_rise_v_per_us", params["slew_rise"] * 1e-6),
            ("slew_fall_v_per_us", params["slew_fall"] * 1e-6),
            ("pole_zero_us", params["tau_zero"] * 1e6), ("pole_full_us", params["tau_full"] * 1e6),
            ("dip_gain_per_v", params["k_dip"]),
            ("bias_gain_per_v", params["k_bias"]), ("bias_tau_us", params["tau_bias"] * 1e6),
            ("slew_rise_per_slope", rise["slew_per_slope"]),
            ("slew_fall_per_slope", fall["slew_per_slope"]),
            ("fit_rise_cost", rise["cost"]), ("fit_fall_cost", fall["cost"])]
    figs += [(f"w{k}_mv", params[f"w{k}"] * 1e3) for k in range(7, -1, -1)]
    for name, value in figs:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
