"""Post scripts of the benches: the figures of a run folder, `name = number`."""
import math
import os
import sys

from elver.measure import (LSB_V, MeasureError, check_log, inl_dnl, phase_margin, ramp_figures,
                           ramp_samples, read_columns, read_complex, reversal, settling_time,
                           tian_loop_gain)

# Columns that benches/transfer.sp writes with wrdata (transfer and lineoffset benches), in order.
# The last four: VDS and VDSAT of the buffer's output devices XPO (pfet) and XNO (nfet), R5.
TRANSFER_COLS = ("out", "root", "vsum", "vline", "vg", "po_vds", "po_vdsat", "no_vds", "no_vdsat",
                 "margin", "m2_vds", "m2_vdsat")
# Columns that benches/settling.sp writes in run 1: output, root, vg, the bits b7 and b0, vsum.
SETTLING_COLS = ("out", "root", "vg", "b7", "b0", "vsum")


def _run_dir():
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise MeasureError("SIGNOFF_DIR is not set: run through signoff")
    return d


def _checked_log(d):
    path = os.path.join(d, "run.log")
    try:
        with open(path) as f:
            check_log(f.read())
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e.strerror}") from None


def transfer(d):
    """Figures of a 256-code sweep (specification, "Code sweep", "INL", "DNL")."""
    x, cols = read_columns(os.path.join(d, "transfer.dat"), len(TRANSFER_COLS))
    # The figures use the points at whole codes only (the bench reads its staircase at
    # t = code x T; a finer read would add points between codes, which are left out).
    keep = [i for i, c in enumerate(x) if abs(c - round(c)) <= 1e-6]
    codes = [round(x[i]) for i in keep]
    if codes != list(range(256)):
        raise MeasureError("the sweep does not hold codes 0..255 once each, in order")
    out, root, vsum, vline, vg, po_vds, po_vdsat, no_vds, no_vdsat, margin, m2_vds, m2_vdsat = (
        [col[i] for i in keep] for col in cols)
    inl, dnl, _, _ = inl_dnl(out)
    diff_mv = [1e3 * (a - b) for a, b in zip(vsum, vline)]
    return [
        ("inl_lsb", inl),
        ("dnl_lsb", dnl),
        ("vout_zero_v", out[0]),
        ("vout_full_v", out[255]),
        ("root_min_v", min(root)),
        ("vg_v", vg[128]),
        ("root_v", root[128]),
        # pinch-off over the lines, from the bench's replica unit (R14)
        ("pinchoff_margin_v", min(margin)),
        # the V-to-I mirror's output device, whose drain is root (R15)
        ("mirror_margin_v", min(d - s for d, s in zip(m2_vds, m2_vdsat))),
        ("line_offset_mv", diff_mv[128]),
        ("line_diff_max_mv", max(abs(x) for x in diff_mv)),
        # saturation margin |VDS| - |VDSAT| of each output device at codes 0 and 255 (R5)
        ("po_margin_c0_v", abs(po_vds[0]) - abs(po_vdsat[0])),
        ("po_margin_c255_v", abs(po_vds[255]) - abs(po_vdsat[255])),
        ("no_margin_c0_v", abs(no_vds[0]) - abs(no_vdsat[0])),
        ("no_margin_c255_v", abs(no_vds[255]) - abs(no_vdsat[255])),
    ]


def _edges(t, bit, level):
    """Times (linear interpolation) and directions where a bit crosses level."""
    out = []
    for i in range(1, len(t)):
        a, b = bit[i - 1] - level, bit[i] - level
        if a < 0 <= b or a >= 0 > b:
            out.append((t[i - 1] + (t[i] - t[i - 1]) * a / (a - b), b >= 0))
    return out


def _step(t, out, te, t_end, name):
    """Settling and slewing times of the step whose b7 edge is at te, read until t_end."""
    idx = [i for i in range(len(t)) if te <= t[i] < t_end]
    if len(idx) < 3 or idx[0] == 0:
        raise MeasureError(f"too few points around the {name} edge")
    tw = [t[idx[0] - 1]] + [t[i] for i in idx]
    vw = [out[idx[0] - 1]] + [out[i] for i in idx]
    return idx, tw, vw


# Steps of run 1 of benches/settling.sp, in order of their b7 edges: the name, whether b7
# rises, and how b0 moves at the same edge (True rises, False falls, None stays).
SETTLING_STEPS = (("rise", True, True), ("fall", False, False), ("mid", True, False),
                  ("c85", False, None))


def settling(d):
    """Figures of the settling bench. Run 1 steps 0->255, 255->0, 127->128 and 255->85
    (b7 edges), with 0->127 and 128->255 between them (b0 moves, b7 does not); each code is
    held until the next code edge, and the final value of a step is the output just before
    the next edge of b0 or the end of the run. Run 2 steps 0->255 from the operating point
    at code 0 (an endless hold); its final value is the operating point at code 255 (run 3).
    For each step of run 1 it also prints vsum's lowest value and vg's largest excursion from
    its value just before the edge (signed), the mechanism of the full-scale rise."""
    t, cols = read_columns(os.path.join(d, "settling.dat"), len(SETTLING_COLS))
    out, root, vg, b7, b0, vsum = cols
    level = (max(b7) + min(b7)) / 2
    edges = _edges(t, b7, level)
    b0_edges = _edges(t, b0, level)
    if len(edges) != len(SETTLING_STEPS):
        raise MeasureError(f"expected {len(SETTLING_STEPS)} edges of b7 (0->255, 255->0, "
                           f"127->128, 255->85), found {len(edges)}")
    figs = []
    roots, vgs = [], []
    reversals = {True: [], False: []}
    for (te, rising), (name, b7_rises, b0_moves) in zip(edges, SETTLING_STEPS):
        if rising != b7_rises:
            raise MeasureError(f"the b7 edge of the {name} step goes the wrong way")
        near = [r for tb, r in b0_edges if abs(tb - te) < 5e-9]
        if near != ([] if b0_moves is None else [b0_moves]):
            raise MeasureError(f"b0 does not match a {name} step at {te:.3e} s")
        later = [tb for tb, _ in b0_edges if tb > te + 5e-9]
        t_end = later[0] if later else t[-1] + 1
        idx, tw, vw = _step(t, out, te, t_end, name)
        ts = settling_time(tw, vw, te)
        # slewing: until the output is within 10% of the step of its final value
        step = vw[-1] - vw[0]
        ts_slew = settling_time(tw, vw, te, tol=max(abs(step) * 0.1, LSB_V / 2))
        vg_rest = vg[idx[0] - 1]
        vg_exc = max((vg[i] - vg_rest for i in idx), key=abs)
        back = reversal(tw, vw, te, vw[-1]) / LSB_V
        reversals[b7_rises].append(back)
        figs += [(f"{name}_us", ts * 1e6), (f"{name}_slew_us", ts_slew * 1e6),
                 (f"{name}_reversal_lsb", back),
                 (f"{name}_root_min_v", min(root[i] for i in idx)),
                 (f"{name}_vg_min_v", min(vg[i] for i in idx)),
                 (f"{name}_vsum_min_v", min(vsum[i] for i in idx)),
                 (f"{name}_vg_exc_mv", 1e3 * vg_exc)]
        roots.append(min(root[i] for i in idx))
        vgs.append(min(vg[i] for i in idx))
    figs += [("root_min_v", min(roots)), ("vg_min_v", min(vgs)),
             ("reversal_rise_lsb", max(reversals[True])),
             ("reversal_fall_lsb", max(reversals[False]))]
    return figs + _settling_hold(d)


def _settling_hold(d):
    """The full-scale rise of run 2, settled to the operating point at code 255 (run 3)."""
    t, (out, b7) = read_columns(os.path.join(d, "settling_hold.dat"), 2)
    _, (final,) = read_columns(os.path.join(d, "settling_final.dat"), 1)
    if len(final) != 1:
        raise MeasureError(f"settling_final.dat holds {len(final)} values, not the one operating point")
    edges = _edges(t, b7, (max(b7) + min(b7)) / 2)
    if [r for _, r in edges] != [True]:
        raise MeasureError(f"run 2 must hold one rising edge of b7, found {len(edges)} edges")
    te = edges[0][0]
    _, tw, vw = _step(t, out, te, t[-1] + 1, "hold")
    if not 0.48 <= vw[0] <= 0.52:
        raise MeasureError(f"run 2 starts at {vw[0]:.4g} V, not at code 0: its operating point is not the DAC's")
    ts = settling_time(tw, vw, te, final=final[0])
    return [("hold_us", ts * 1e6), ("hold_tail_mv", 1e3 * (vw[-1] - final[0]))]


# codes at which benches/bufloop.sp breaks the buffer's loop (85: the ladder loads vsum most)
BUFLOOP_CODES = (0, 85, 128, 255)


def bufloop(d):
    """Phase margin of the buffer's loop at each of BUFLOOP_CODES by Tian's double injection
    at the buffer's feedback input (benches/bufloop.sp): for code C the deck writes
    bufloop_cC_v.dat (1 V injected: V(y)) and bufloop_cC_i.dat (1 A injected: the current
    through the probe source)."""
    figs, worst = [], None
    for code in BUFLOOP_CODES:
        f, (vy,) = read_complex(os.path.join(d, f"bufloop_c{code}_v.dat"), 1)
        f2, (iv,) = read_complex(os.path.join(d, f"bufloop_c{code}_i.dat"), 1)
        if f != f2:
            raise MeasureError(f"code {code}: the two injections differ in frequency")
        pm, fc, gain = phase_margin(f, tian_loop_gain(vy, iv))
        figs += [(f"pm_c{code}_deg", pm), (f"fc_c{code}_khz", fc / 1e3), (f"gain_c{code}_db", gain)]
        if worst is None or pm < worst[0]:
            worst = (pm, fc, gain)
    gains = [v for n, v in figs if n.startswith("gain_")]
    return figs + [("pm_deg", worst[0]), ("fc_khz", worst[1] / 1e3), ("gain_db", min(gains))]


# the negative loops of the bias blocks that benches/biasloop.sp breaks (Tian's probes): the
# V-to-I loop, the vg loop, elver_vi's drain loop (x1 held at root), elver_vi's root-target
# VGS/R loop, elver_bias's VGS/R loop
BIAS_LOOPS = ("vi", "vg", "dr", "ct", "bc")
# elver_bias's beta multiplier: a positive loop, held to a return ratio below one
BETA_LOOP = "bp"


def _bias_loop_gain(d, loop):
    f, (vy,) = read_complex(os.path.join(d, f"biasloop_{loop}_v.dat"), 1)
    f2, (iv,) = read_complex(os.path.join(d, f"biasloop_{loop}_i.dat"), 1)
    if f != f2:
        raise MeasureError(f"loop {loop}: the two injections differ in frequency")
    return f, tian_loop_gain(vy, iv)


def biasloop(d):
    """Phase margin of every negative bias loop by Tian's double injection
    (benches/biasloop.sp): for loop L the deck writes biasloop_L_v.dat (1 V injected: V(y))
    and biasloop_L_i.dat (1 A injected: the current through the probe source). For the beta
    multiplier, beta_loop_gain is its positive return ratio -T at the lowest frequency (the
    self-biased point holds only below one) and beta_loop_gain_max the largest |T| of the sweep.
    A negative loop whose gain at the lowest frequency is below one and within 3 degrees of real
    (its driver at a rail) has no margin to print: its gain is printed, loops_without_gain counts it, and pm_deg
    is left out, so that the row that reads pm_deg is not measured there."""
    figs, without_gain = [], 0
    for loop in BIAS_LOOPS:
        f, t = _bias_loop_gain(d, loop)
        if 0 < t[0].real <= 1 and abs(t[0].imag) <= 0.05 * abs(t[0]):
            figs.append((f"gain_{loop}_db", 20 * math.log10(abs(t[0]))))
            without_gain += 1
            continue
        try:
            pm, fc, gain = phase_margin(f, t)
        except MeasureError as e:
            raise MeasureError(f"loop {loop}: {e}") from None
        figs += [(f"pm_{loop}_deg", pm), (f"fc_{loop}_khz", fc / 1e3), (f"gain_{loop}_db", gain)]
    f, t = _bias_loop_gain(d, BETA_LOOP)
    if abs(t[0].imag) > 0.01 * abs(t[0]) or t[0].real >= 0:
        raise MeasureError(f"beta multiplier: the loop gain at {f[0]:.3g} Hz is {t[0]:.3g}: not a positive loop")
    figs += [("beta_loop_gain", -t[0].real), ("beta_loop_gain_max", max(abs(x) for x in t))]
    if without_gain:
        return figs + [("loops_without_gain", without_gain)]
    return figs + [("pm_deg", min(v for n, v in figs if n.startswith("pm_")))]


def psrr(d):
    """20 log10(supply ripple / output ripple) at 100 kHz, 1 V of ripple on vdd."""
    f, (out,) = read_complex(os.path.join(d, "psrr.dat"), 1)
    for k in range(1, len(f)):
        if f[k - 1] <= 1e5 <= f[k]:
            a = math.log10(abs(out[k - 1]))
            b = math.log10(abs(out[k]))
            x = (math.log10(1e5) - math.log10(f[k - 1])) / (math.log10(f[k]) - math.log10(f[k - 1]))
            return [("psrr_100k_db", -20 * (a + x * (b - a)))]
    raise MeasureError("psrr.dat does not span 100 kHz")


STARTUP_RUNS = (("10u", 10e-6), ("1m", 1e-3))


# Where a started DAC's output must end, by code: the output rows' windows for codes 0 and
# 255, and 1.0 V +- 25 mV (between the two) for code 128.
STARTUP_WINDOWS = {0: (0.48, 0.52), 128: (0.975, 1.025), 255: (1.466, 1.526)}


def startup(d):
    """Time to a valid output after each vdd ramp (benches/startup.sp): until the output
    stays within 0.5 LSB of its value at the end of the run, 3 ms after the ramp, where the
    buffer's slow offset-nulling loop has come in. A run whose output ends outside its code's
    window never started: its time is the whole run after the ramp."""
    figs, worst = [], 0.0
    for ramp, tr in STARTUP_RUNS:
        for code in (0, 128, 255):
            t, (out, idd) = read_columns(os.path.join(d, f"startup_{ramp}_c{code}.dat"), 2)
            lo, hi = STARTUP_WINDOWS[code]
            if lo <= out[-1] <= hi:
                tv = settling_time(t, out, tr)
            else:
                tv = t[-1] - tr
            figs += [(f"t_{ramp}_c{code}_us", tv * 1e6), (f"idd_{ramp}_c{code}_ua", -idd[-1] * 1e6),
                     (f"vout_{ramp}_c{code}_v", out[-1])]
            worst = max(worst, tv)
    return figs + [("t_valid_us", worst * 1e6)]


def noise(d):
    """The worst of the three codes' integrated noise that benches/noise.sp printed."""
    import re
    with open(os.path.join(d, "run.log")) as f:
        text = f.read()
    figs = []
    for code in (0, 128, 255):
        m = re.findall(r"^vn_c%d_uvrms\s*=\s*(\S+)\s*$" % code, text, re.MULTILINE)
        if len(m) != 1:
            raise MeasureError(f"run.log holds {len(m)} lines of vn_c{code}_uvrms, not one")
        try:
            figs.append(float(m[0]))
        except ValueError:
            raise MeasureError(f"vn_c{code}_uvrms: not a number: {m[0]!r}") from None
    return [("vn_uvrms", max(figs))]


# Columns that benches/softstart.sp writes in run 1: output, vdd and the pins b7..b0.
SOFTSTART_COLS = ("out", "vdd", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0")


def softstart(d):
    """The soft start that the logic drives (benches/softstart.sp): the code read from the
    pins at vdd/2 once vdd is up, the output once per code at the end of its interval (a code held for
    100 ns at least), the largest downward step and the error at the end of the run against
    the operating point with every pin at vdd (run 2)."""
    t, cols = read_columns(os.path.join(d, "softstart.dat"), len(SOFTSTART_COLS))
    # the pins are read once vdd is up, at 90% of its final value
    up = [i for i in range(len(t)) if cols[1][i] >= 0.9 * cols[1][-1]]
    if not up:
        raise MeasureError("vdd never comes up in softstart.dat")
    t, (out, vdd, *bits) = [t[i] for i in up], [[c[i] for i in up] for c in cols]
    codes = [sum(1 << (7 - k) for k in range(8) if bits[k][i] > vdd[i] / 2) for i in range(len(t))]
    _, (final,) = read_columns(os.path.join(d, "softstart_final.dat"), 1)
    if len(final) != 1:
        raise MeasureError(f"softstart_final.dat holds {len(final)} values, not the one operating point")
    samples = ramp_samples(t, out, codes, 100e-9)
    down, end = ramp_figures(samples, final[0])
    return [("down_step_lsb", down), ("end_error_lsb", end), ("vout_end_v", out[-1]),
            ("vout_settled_v", final[0])]


BENCHES = {"transfer": transfer, "lineoffset": transfer, "settling": settling,
           "bufloop": bufloop, "biasloop": biasloop, "psrr": psrr, "startup": startup,
           "noise": noise, "softstart": softstart}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m elver.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        d = _run_dir()
        _checked_log(d)
        figs = BENCHES[argv[0]](d)
    except MeasureError as e:
        print(f"elver.post {argv[0]}: error: {e}; no figure printed", file=sys.stderr)
        return 1
    for name, value in figs:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
