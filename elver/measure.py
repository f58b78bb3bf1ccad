"""Measurements of elver-ladder's figures, exactly as the specification defines them."""

LSB_V = 1.0 / 256
CODES = 256


class MeasureError(ValueError):
    """The data cannot give the figure; no figure is printed."""


def _values(values, n=CODES):
    out = []
    for i, v in enumerate(values):
        try:
            x = float(v)
        except (TypeError, ValueError):
            raise MeasureError(f"code {i}: not a number: {v!r}") from None
        if x != x or x in (float("inf"), float("-inf")):
            raise MeasureError(f"code {i}: not a finite number: {v!r}")
        out.append(x)
    if len(out) != n:
        raise MeasureError(f"expected {n} codes, got {len(out)}")
    return out


def inl_dnl(values, lsb=LSB_V):
    """Endpoint INL and DNL of a 256-code sweep, in LSB.

    Returns (inl_max, dnl_max, inl, dnl): inl has 256 entries (codes 0..255),
    dnl 255 entries (codes 1..255).
    """
    if not lsb > 0:
        raise MeasureError(f"LSB must be positive, got {lsb!r}")
    v = _values(values)
    step = (v[-1] - v[0]) / (CODES - 1)
    inl = [(v[k] - v[0] - k * step) / lsb for k in range(CODES)]
    dnl = [(v[k] - v[k - 1] - step) / lsb for k in range(1, CODES)]
    return max(abs(x) for x in inl), max(abs(x) for x in dnl), inl, dnl


HALF_LSB_V = LSB_V / 2


def settling_time(t, v, t_edge, tol=HALF_LSB_V, final=None):
    """Settling time after a code edge, as the specification defines it.

    t, v: the output's waveform (seconds, volts), time strictly rising.
    t_edge: the 50% point of the code edge.
    final: the final value; by default the last sample of the waveform, which
    must then lie well after the edge (the caller holds the code long enough).
    Returns the time from t_edge until v stays within +-tol of final, in seconds.
    """
    t, v = _step_waveform(t, v, t_edge)
    if final is None:
        final = v[-1]
    # last sample before the end that lies outside the band
    last_out = None
    for i in range(len(t) - 1, -1, -1):
        if t[i] < t_edge:
            break
        if abs(v[i] - final) > tol:
            last_out = i
            break
    if last_out is None:
        return 0.0
    if last_out == len(t) - 1:
        raise MeasureError("the output is outside the band at the end of the waveform: not settled")
    # interpolate the crossing into the band between last_out and the next sample
    i = last_out
    d0 = abs(v[i] - final) - tol
    d1 = abs(v[i + 1] - final) - tol
    frac = d0 / (d0 - d1) if d0 != d1 else 0.0
    return t[i] + frac * (t[i + 1] - t[i]) - t_edge


def reversal(t, v, t_edge, final, tol=HALF_LSB_V):
    """Largest move of the output against its step's direction, in volts, from the code edge
    until the output first enters +-tol of final.

    The step's direction runs from the last sample before t_edge (the first sample when none
    lies before it) to final. The figure is the largest fall below the highest value reached
    so far (a rising step) or rise above the lowest (a falling step); a monotonic approach
    gives 0. A step whose start lies inside the band gives 0. The output enters the band at a
    sample inside it or between two samples on either side of final.
    """
    t, v = _step_waveform(t, v, t_edge)
    final = _finite([final], "final value")[0]
    first = next(i for i in range(len(t)) if t[i] >= t_edge)
    start = v[first - 1] if first > 0 else v[first]
    if abs(start - final) <= tol:
        return 0.0
    sign = 1.0 if final > start else -1.0
    best = sign * start
    worst = 0.0
    previous = start
    for x in v[first:]:
        # a fast output can pass the band between two samples
        if abs(x - final) <= tol or (x - final) * (previous - final) < 0:
            return worst
        best = max(best, sign * x)
        worst = max(worst, best - sign * x)
        previous = x
    raise MeasureError("the output never enters its band around the final value")


def _step_waveform(t, v, t_edge):
    """The waveform of one code step, as floats, checked: equal lengths, at least three points,
    time strictly rising and the edge inside it."""
    t = _finite(t, "time")
    v = _finite(v, "output")
    if len(t) != len(v):
        raise MeasureError(f"{len(t)} time points but {len(v)} values")
    if len(t) < 3:
        raise MeasureError("fewer than 3 points")
    if any(b <= a for a, b in zip(t, t[1:])):
        raise MeasureError("time does not rise strictly")
    if not t[0] <= t_edge < t[-1]:
        raise MeasureError(f"edge at {t_edge!r} s lies outside the waveform {t[0]!r}..{t[-1]!r} s")
    return t, v


def _finite(values, what):
    out = []
    for i, x in enumerate(values):
        try:
            f = float(x)
        except (TypeError, ValueError):
            raise MeasureError(f"{what} point {i}: not a number: {x!r}") from None
        if f != f or f in (float("inf"), float("-inf")):
            raise MeasureError(f"{what} point {i}: not a finite number: {x!r}")
        out.append(f)
    return out


# What ngspice writes when it gives up on the operating point and finds one by a
# transient (specification, "Code sweep"; design review R8), and what voids a run.
_REFUSED = (
    ("transient op", "the operating point was found by a transient"),
    ("timestep too small", "a transient stopped: time step too small"),
)


def check_log(text):
    """Raise MeasureError if an ngspice log shows an operating point found by a
    transient ("Note: Transient op started") or a transient that stopped.
    Gmin or source stepping that ends in a converged operating point is accepted."""
    low = text.lower()
    for needle, why in _REFUSED:
        if needle in low:
            raise MeasureError(f"refused: {why} ('{needle}' in the log)")


def read_columns(path, ncols):
    """Read an ngspice `wrdata` file: rows of 2*ncols numbers (x, y pairs).

    Returns (x, [y1, ..., yn]). Raises MeasureError on any line it cannot parse.
    """
    x, cols = read_columns_raw(path, 2 * ncols)
    return x, [cols[2 * k + 1] for k in range(ncols)]


def read_complex(path, nvec):
    """Read an ngspice `wrdata` file of an AC analysis: each vector as (x, real, imag).

    Returns (frequencies, [vector1, ...]) with complex vectors."""
    x, cols = read_columns_raw(path, 3 * nvec)
    vecs = [[complex(cols[3 * k + 1][i], cols[3 * k + 2][i]) for i in range(len(x))]
            for k in range(nvec)]
    return x, vecs


def read_columns_raw(path, n):
    """Rows of exactly n numbers; returns (first column, [column 0..n-1])."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e.strerror}") from None
    cols = [[] for _ in range(n)]
    for num, line in enumerate(lines, 1):
        parts = line.split()
        if not parts:
            continue
        if len(parts) != n:
            raise MeasureError(f"{path}:{num}: expected {n} numbers, got {len(parts)}")
        for k, v in enumerate(_finite(parts, f"{path}:{num}")):
            cols[k].append(v)
    if not cols[0]:
        raise MeasureError(f"{path}: no data")
    return cols[0], cols


def tian_loop_gain(vy, iv):
    """Loop gain by Tian's double injection (Middlebrook's general method) at a break
    made of a 0 V source from x to y and a current source into y:
    run 1, 1 V in the voltage source: vy = V(y) (so V(x) = V(y) + 1);
    run 2, 1 A into y: iv = the current through the voltage source, x to y.
    Tv = -V(x)/V(y), Ti = -I/(1 + I), T = (Tv Ti - 1)/(Tv + Ti + 2)."""
    out = []
    for a, i in zip(vy, iv):
        if a == 0 or i == -1:
            raise MeasureError("a probe reads zero: the break is not in the loop")
        tv = -(a + 1) / a
        ti = -i / (1 + i)
        if tv + ti + 2 == 0:
            raise MeasureError("the injections give no loop gain (Tv + Ti = -2)")
        out.append((tv * ti - 1) / (tv + ti + 2))
    return out


def phase_margin(f, t):
    """Phase margin of a loop gain t(f) (negative feedback, t real and positive at low
    frequency): 180 deg plus the phase of t where |t| first falls through 1, the phase
    unwrapped from the lowest frequency. Returns (pm_deg, fc_hz, gain_db at f[0])."""
    import cmath
    import math
    f = _finite(f, "frequency")
    if len(f) != len(t) or len(f) < 2:
        raise MeasureError("frequency and loop gain differ in length, or too few points")
    if t[0].real <= 0 or abs(t[0]) <= 1:
        raise MeasureError(f"the loop gain at {f[0]:.3g} Hz is {t[0]:.3g}: not a negative-feedback loop with gain")
    ph = [math.degrees(cmath.phase(t[0]))]
    for k in range(1, len(t)):
        d = math.degrees(cmath.phase(t[k])) - ph[-1]
        d -= 360 * round(d / 360)
        ph.append(ph[-1] + d)
    for k in range(1, len(t)):
        a, b = abs(t[k - 1]), abs(t[k])
        if a >= 1 > b:
            la, lb = math.log10(a), math.log10(b)
            frac = la / (la - lb)
            fc = 10 ** (math.log10(f[k - 1]) + frac * (math.log10(f[k]) - math.log10(f[k - 1])))
            p = ph[k - 1] + frac * (ph[k] - ph[k - 1])
            return 180 + p, fc, 20 * math.log10(abs(t[0]))
    raise MeasureError("the loop gain does not fall through 1 in the frequency range")


def ramp_samples(t, out, codes, min_hold):
    """The output once per code of a ramp: the last sample of each interval in which the
    code held for at least min_hold seconds. Shorter intervals are the few picoseconds in
    which the pins of a code edge cross apart, and are left out. The held codes must walk
    0, 1, ..., 255 in order. Returns 256 values, code 0 first."""
    t = _finite(t, "time")
    out = _finite(out, "output")
    if not len(t) == len(out) == len(codes) or len(t) < 2:
        raise MeasureError("time, output and code differ in length, or too few points")
    held, values = [], []
    start = 0
    for i in range(1, len(t) + 1):
        if i == len(t) or codes[i] != codes[start]:
            if t[i - 1] - t[start] >= min_hold:
                if held and held[-1] == codes[start]:
                    values[-1] = out[i - 1]
                else:
                    held.append(codes[start])
                    values.append(out[i - 1])
            start = i
    if held != list(range(CODES)):
        raise MeasureError(f"the held codes do not walk 0..255 in order (first {held[:4]}, "
                           f"{len(held)} held)")
    return values


def ramp_figures(samples, final, lsb=LSB_V):
    """Largest downward step between the samples of consecutive codes (0 when every step
    rises) and the error of the last sample against the settled value final, both in LSB."""
    v = _values(samples)
    down = max(0.0, max(v[k - 1] - v[k] for k in range(1, CODES)))
    return down / lsb, abs(v[-1] - final) / lsb
