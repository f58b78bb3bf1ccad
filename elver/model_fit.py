"""The Verilog-A model's parameters (model/elver_dac.va) from the transistor DAC's figures."""
import math

from scipy.optimize import minimize

from elver.measure import HALF_LSB_V, MeasureError

BITS = 8
# the codes whose operating points give the static transfer: 0, one per bit, and full scale
STATIC_CODES = (0,) + tuple(1 << k for k in range(BITS)) + (255,)


def static_fit(ops, vref):
    """offset (V, out at code 0 less vref), weights w0..w7 (V) and the superposition error
    at code 255 (V, transistors less the sum) from {code: out} at STATIC_CODES."""
    missing = [c for c in STATIC_CODES if c not in ops]
    if missing:
        raise MeasureError(f"no operating point at codes {missing}")
    for c in STATIC_CODES:
        v = ops[c]
        if not isinstance(v, (int, float)) or not math.isfinite(v):
            raise MeasureError(f"code {c}: not a finite output: {v!r}")
    weights = [ops[1 << k] - ops[0] for k in range(BITS)]
    if not all(w > 0 for w in weights):
        raise MeasureError(f"a bit weight is not positive: {weights}")
    span = ops[255] - ops[0]
    return {"offset": ops[0] - vref, "weights": weights, "superposition": span - sum(weights)}


def static_out(code, offset, weights, vref):
    """The model's static output at a code."""
    return vref + offset + sum(w for k, w in enumerate(weights) if code >> k & 1)


def simulate_step(t, v0, v1, code, span, slew_rise, slew_fall, tau_zero, tau_full,
                  k_bias, tau_bias, k_dip=0.0, dt=5e-9, eslew=1e-3):
    """The model's output after an ideal code step at t = 0, from the settled value v0 to
    the code whose static output is v1 (code: v1 less the output at code 0, span: full
    scale), read at the times t (seconds, rising, from 0). Fourth-order Runge-Kutta."""
    share = code / span
    tau = tau_zero + (tau_full - tau_zero) * share
    avg, half = 0.5 * (slew_rise + slew_fall), 0.5 * (slew_rise - slew_fall)

    def deriv(y, lift, dip):
        e = v1 + code * (lift - dip) - y
        rate = avg + half * math.tanh(e / eslew)
        drive = share * (v1 - y)
        return (rate * math.tanh(e / (rate * tau)) + 1e-6 * e / tau,
                (k_bias * drive - lift) / tau_bias, (k_dip * drive - dip) / tau)

    out = []
    y, lift, dip, now = v0, 0.0, 0.0, 0.0
    for target in t:
        if target < now - 1e-15:
            raise MeasureError("times do not rise")
        while now < target - 1e-15:
            h = min(dt, target - now)
            a1, b1, c1 = deriv(y, lift, dip)
            a2, b2, c2 = deriv(y + 0.5 * h * a1, lift + 0.5 * h * b1, dip + 0.5 * h * c1)
            a3, b3, c3 = deriv(y + 0.5 * h * a2, lift + 0.5 * h * b2, dip + 0.5 * h * c2)
            a4, b4, c4 = deriv(y + h * a3, lift + h * b3, dip + h * c3)
            y += h * (a1 + 2 * a2 + 2 * a3 + a4) / 6
            lift += h * (b1 + 2 * b2 + 2 * b3 + b4) / 6
            dip += h * (c1 + 2 * c2 + 2 * c3 + c4) / 6
            now += h
        out.append(y)
    return out


def nelder_mead(f, x0, steps, iterations=400, tol=1e-10, xtol=1e-6):
    """Minimum of f near x0 by scipy's Nelder-Mead simplex (first simplex: x0 plus each step
    along its axis), stopped by counts and tolerances only. Returns (x, f(x))."""
    n = len(x0)
    simplex = [list(x0)] + [[x0[j] + (steps[i] if j == i else 0.0) for j in range(n)] for i in range(n)]
    result = minimize(f, x0, method="Nelder-Mead",
                      options={"initial_simplex": simplex, "maxiter": iterations,
                               "maxfev": 2 * iterations * (n + 1), "xatol": xtol, "fatol": tol,
                               "adaptive": False})
    if not math.isfinite(result.fun):
        raise MeasureError(f"the fit found no finite minimum: {result.message}")
    return list(result.x), float(result.fun)


def resample(t, v, t_edge, length, dt):
    """The waveform v(t) from t_edge on, at steps of dt for length seconds (linear
    interpolation). Returns (times from the edge, values)."""
    if len(t) != len(v) or len(t) < 3:
        raise MeasureError("time and output differ in length, or too few points")
    if not (t[0] <= t_edge and t_edge + length <= t[-1]):
        raise MeasureError(f"the window {t_edge:.4g} s + {length:.4g} s lies outside the waveform")
    n = int(round(length / dt))
    out_t, out_v, i = [], [], 0
    for k in range(n + 1):
        x = t_edge + k * dt
        while i < len(t) - 2 and t[i + 1] < x:
            i += 1
        frac = (x - t[i]) / (t[i + 1] - t[i])
        out_t.append(k * dt)
        out_v.append(v[i] + frac * (v[i + 1] - v[i]))
    return out_t, out_v


def _cost(tw, vw, final, model, scale=HALF_LSB_V):
    value = sum((math.asinh((m - final) / scale) - math.asinh((w - final) / scale)) ** 2
                for m, w in zip(model, vw)) / len(vw)
    # a trial whose integration ran away is a poor fit, not an error
    return value if math.isfinite(value) else 1e6


def fit_fall(tw, vw, span):
    """slew_fall (V/s) and tau_zero (s) from a step down to code 0: tw from the edge, vw the
    transistors' output, its last value the final one."""
    v0, v1 = vw[0], vw[-1]
    if not v0 - v1 > 0.5 * span:
        raise MeasureError(f"the fall runs from {v0:.4g} V to {v1:.4g} V: not a full-scale step down")
    slope, tau0 = _first_guess(tw, vw)

    def cost(x):
        s, tau = _slew(slope, x[0]), math.exp(x[1])
        return _cost(tw, vw, v1, simulate_step(tw, v0, v1, 0.0, span, s, s, tau, tau, 0.0, 1e-6))

    x, c = min((nelder_mead(cost, [x0, math.log(tau0)], [1.0, 0.3], iterations=150)
                for x0 in (-2.0, 0.0, 2.0)), key=lambda fit: fit[1])
    slew = _slew(slope, x[0])
    return {"slew_fall": slew, "tau_zero": math.exp(x[1]), "slew_per_slope": slew / slope, "cost": c}


def fit_rise(tw, vw, span, code):
    """slew_rise (V/s), tau_full (s), the ladder's dip (k_dip, 1/V) and the vg loop's recovery
    (k_bias in 1/V, tau_bias in s) from a step up to the code (V above code 0) that ends near
    full scale."""
    v0, v1 = vw[0], vw[-1]
    if not v1 - v0 > 0.5 * span:
        raise MeasureError(f"the rise runs from {v0:.4g} V to {v1:.4g} V: not a full-scale step up")
    slope, tau0 = _first_guess(tw, vw)

    def cost(x):
        # plain floats: numpy's scalars made the integration three times slower
        x = [float(v) for v in x]
        s, tau, tb = _slew(slope, x[0]), math.exp(x[1]), math.exp(x[3])
        return _cost(tw, vw, v1, simulate_step(tw, v0, v1, code, span, s, s, tau, tau, x[2], tb, x[4]))

    # Two starts, with a dip and a fast pole and without either: from the second alone the
    # simplex can slide to a pole without slewing and miss the dip, and from the first alone
    # to a dip where there is none.
    x15 = math.log((1.5 - SLEW_LOW) / (SLEW_HIGH - 1.5))
    starts = ([x15, math.log(0.5 * tau0), 0.3, math.log(5 * tau0), 0.5],
              [x15, math.log(tau0), 0.0, math.log(5 * tau0), 0.0])
    x, c = min((nelder_mead(cost, x0, [1.0, 0.3, 0.05, 0.5, 0.1], iterations=1000) for x0 in starts),
               key=lambda fit: fit[1])
    slew = _slew(slope, x[0])
    return {"slew_rise": slew, "tau_full": math.exp(x[1]), "k_bias": x[2], "tau_bias": math.exp(x[3]),
            "k_dip": x[4], "slew_per_slope": slew / slope, "cost": c}


# The limiter's rate lies between SLEW_LOW and SLEW_HIGH times the step's mean slope from 10 %
# to 70 % of the way. At four times that slope the limiter no longer shapes the step, so a
# step without slewing leaves its slew at the upper bound rather than at an arbitrary value;
# the bench prints each slew over the slope to show it.
SLEW_LOW, SLEW_HIGH = 0.5, 4.0


def _slew(slope, x):
    return slope * (SLEW_LOW + (SLEW_HIGH - SLEW_LOW) / (1 + math.exp(-x)))


def _first_guess(tw, vw):
    """The mean slope from 10 % to 70 % of the step (V/s), and the pole: the time from 30 %
    of the step left to 30 %/e left (s)."""
    step = vw[-1] - vw[0]
    left = [abs(v - vw[-1]) / abs(step) for v in vw]

    def first(level, start=0):
        try:
            return next(i for i in range(start, len(left)) if left[i] < level)
        except StopIteration:
            raise MeasureError(f"the step never comes within {level:.0%} of its final value") from None

    a, b = first(0.9), first(0.3)
    slope = 0.6 * abs(step) / max(tw[b] - tw[a], 1e-9)
    c = first(0.3 / math.e, b)
    return slope, max(tw[c] - tw[b], 10e-9)


def agreement(t_model, t_transistors):
    """|t_model - t_transistors| / t_transistors x 100 for each of rise and fall (dicts),
    and the worse of the two: (pct by name, worst name, worst pct)."""
    pct = {}
    for name in ("rise", "fall"):
        if name not in t_model or name not in t_transistors:
            raise MeasureError(f"no {name} settling time of the model or of the transistors")
        tt, tm = t_transistors[name], t_model[name]
        if not (math.isfinite(tt) and math.isfinite(tm)) or tt <= 0 or tm < 0:
            raise MeasureError(f"{name}: settling times {tm!r} (model), {tt!r} (transistors)")
        pct[name] = abs(tm - tt) / tt * 100
    worst = max(pct, key=lambda k: pct[k])
    return pct, worst, pct[worst]


PARAMS = ("offset", "w7", "w6", "w5", "w4", "w3", "w2", "w1", "w0", "slew_rise", "slew_fall",
          "tau_zero", "tau_full", "k_bias", "tau_bias", "k_dip")


def model_card(params, name="elver_dac_va"):
    """The .model card of model/elver_dac.va with these parameters (every one of PARAMS)."""
    lines = [f".model {name} elver_dac"]
    for key in PARAMS:
        value = params.get(key)
        if not isinstance(value, (int, float)):
            raise MeasureError(f"parameter {key} is missing or not a number: {value!r}")
        if not math.isfinite(value):
            raise MeasureError(f"parameter {key} is not finite: {value!r}")
        lines.append(f"+ {key}={value:.9e}")
    return "\n".join(lines) + "\n"
