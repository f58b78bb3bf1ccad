"""Known-answer tests of elver.model_fit and elver.model_bench, from the equations or the steps' own parameters."""
import math

import pytest

from elver import model_bench, model_fit
from elver.measure import HALF_LSB_V, MeasureError

SPAN = 0.995


def grid(length, dt):
    return [k * dt for k in range(int(round(length / dt)) + 1)]


# STEP OF THE MODEL'S EQUATIONS

def test_small_step_is_one_pole_of_its_code():
    # no slewing (rate 1e12 V/s), no bias term: v = v1 - (v1 - v0) exp(-t / tau), with
    # tau_zero at code 0 and tau_full at full scale
    t = [0.0, 0.4e-6, 1.2e-6]
    down = model_fit.simulate_step(t, 0.51, 0.50, 0.0, SPAN, 1e12, 1e12, 0.4e-6, 1.0e-6, 0.0, 1e-6)
    assert down[1] == pytest.approx(0.50 + 0.01 * math.exp(-1), abs=1e-7)
    assert down[2] == pytest.approx(0.50 + 0.01 * math.exp(-3), abs=1e-7)
    up = model_fit.simulate_step(t, 1.485, 1.495, SPAN, SPAN, 1e12, 1e12, 0.4e-6, 1.0e-6, 0.0, 1e-6)
    assert up[1] == pytest.approx(1.495 - 0.01 * math.exp(-0.4), abs=1e-7)
    assert up[2] == pytest.approx(1.495 - 0.01 * math.exp(-1.2), abs=1e-7)


def test_slew_rise_and_fall_apart():
    # a pole of 10 ns under a 1 V step: the output moves at the limiter's rate, 1 V/us up
    # and 3 V/us down, so after 0.3 us it has risen 0.3 V and fallen 0.9 V
    t = [0.0, 0.3e-6]
    up = model_fit.simulate_step(t, 0.5, 1.5, SPAN, SPAN, 1e6, 3e6, 10e-9, 10e-9, 0.0, 1e-6)
    down = model_fit.simulate_step(t, 1.5, 0.5, 0.0, SPAN, 1e6, 3e6, 10e-9, 10e-9, 0.0, 1e-6)
    assert up[1] - 0.5 == pytest.approx(0.3, rel=0.01)
    assert 1.5 - down[1] == pytest.approx(0.9, rel=0.01)


def test_bias_term_overshoots_a_rise_only():
    # k_bias > 0 raises the ladder's current while the loop's error is positive: the rise to
    # full scale overshoots its final value; the fall to code 0 (share 0) does not
    t = grid(20e-6, 20e-9)
    up = model_fit.simulate_step(t, 0.5, 1.495, SPAN, SPAN, 5e6, 5e6, 1e-6, 1e-6, 0.4, 2.8e-6)
    down = model_fit.simulate_step(t, 1.495, 0.5, 0.0, SPAN, 5e6, 5e6, 1e-6, 1e-6, 0.4, 2.8e-6)
    assert max(up) - 1.495 > 10e-3
    assert min(down) >= 0.5 - 1e-9
    assert abs(up[-1] - 1.495) < 1e-3


def test_dip_splits_the_pole_of_a_small_rise():
    # no slewing, no lift, code k_dip = 1/4 at full scale: with u = v1 - y and the dip q,
    # tau du/dt = -(u - code q) and tau dq/dt = k_dip u - q, whose poles lie at 1/2 and 3/2
    # of 1 / tau, each holding half the step: u = du0 (exp(-t / 2 tau) + exp(-3 t / 2 tau)) / 2
    t = [0.0, 1e-6, 3e-6]
    up = model_fit.simulate_step(t, 1.485, 1.495, SPAN, SPAN, 1e12, 1e12, 0.4e-6, 1.0e-6, 0.0, 1e-6,
                                 0.25 / SPAN)
    for k in (1, 2):
        u = 0.005 * (math.exp(-0.5 * t[k] / 1e-6) + math.exp(-1.5 * t[k] / 1e-6))
        assert up[k] == pytest.approx(1.495 - u, abs=1e-7)
    # the fall to code 0 (share 0) has no dip: one pole of tau_zero
    down = model_fit.simulate_step(t, 0.51, 0.50, 0.0, SPAN, 1e12, 1e12, 0.4e-6, 1.0e-6, 0.0, 1e-6,
                                   0.25 / SPAN)
    assert down[1] == pytest.approx(0.50 + 0.01 * math.exp(-2.5), abs=1e-7)


def test_step_times_must_rise():
    with pytest.raises(MeasureError):
        model_fit.simulate_step([0.0, 2e-6, 1e-6], 0.5, 1.5, SPAN, SPAN, 1e6, 1e6, 1e-6, 1e-6, 0.0, 1e-6)


# FITS

def test_nelder_mead_finds_a_known_minimum():
    def f(x):
        return (x[0] - 1.0) ** 2 + 100 * (x[1] + 2.0) ** 2
    x, value = model_fit.nelder_mead(f, [0.0, 0.0], [0.5, 0.5], iterations=1000, tol=1e-14)
    assert x[0] == pytest.approx(1.0, abs=1e-4)
    assert x[1] == pytest.approx(-2.0, abs=1e-4)
    assert value < 1e-8


def test_fit_fall_returns_the_parameters_it_was_made_with():
    t = grid(15e-6, 10e-9)
    v = model_fit.simulate_step(t, 1.495, 0.5, 0.0, SPAN, 1e6, 1.2e6, 0.45e-6, 0.8e-6, 0.0, 1e-6)
    p = model_fit.fit_fall(t, v, SPAN)
    assert p["slew_fall"] == pytest.approx(1.2e6, rel=0.03)
    assert p["tau_zero"] == pytest.approx(0.45e-6, rel=0.03)


def test_fit_rise_returns_the_parameters_it_was_made_with():
    # a slew-limited rise with a bias tail
    t = grid(20e-6, 20e-9)
    v = model_fit.simulate_step(t, 0.5, 1.495, SPAN, SPAN, 0.6e6, 2e6, 0.5e-6, 1.0e-6, 0.4, 2.8e-6)
    p = model_fit.fit_rise(t, v, SPAN, SPAN)
    assert p["slew_rise"] == pytest.approx(0.6e6, rel=0.05)
    assert p["tau_full"] == pytest.approx(1.0e-6, rel=0.05)
    assert p["k_bias"] == pytest.approx(0.4, rel=0.05)
    assert p["tau_bias"] == pytest.approx(2.8e-6, rel=0.05)


def test_fit_rise_returns_a_dip_it_was_made_with():
    # a rise that slews, dips and then overshoots on the vg loop's lift, as the transistors'
    # rise at tt_1v8_27 does
    t = grid(20e-6, 20e-9)
    v = model_fit.simulate_step(t, 0.5, 1.495, SPAN, SPAN, 0.9e6, 2e6, 0.5e-6, 0.35e-6, 0.25, 2.8e-6, 0.5)
    p = model_fit.fit_rise(t, v, SPAN, SPAN)
    assert p["slew_rise"] == pytest.approx(0.9e6, rel=0.05)
    assert p["tau_full"] == pytest.approx(0.35e-6, rel=0.05)
    assert p["k_dip"] == pytest.approx(0.5, rel=0.05)
    assert p["k_bias"] == pytest.approx(0.25, rel=0.05)
    assert p["tau_bias"] == pytest.approx(2.8e-6, rel=0.05)
    assert model_fit.SLEW_LOW < p["slew_per_slope"] < model_fit.SLEW_HIGH


def test_fits_refuse_a_step_the_wrong_way():
    t = grid(10e-6, 20e-9)
    up = model_fit.simulate_step(t, 0.5, 1.495, SPAN, SPAN, 1e6, 1e6, 0.5e-6, 0.5e-6, 0.0, 1e-6)
    with pytest.raises(MeasureError):
        model_fit.fit_fall(t, up, SPAN)
    with pytest.raises(MeasureError):
        model_fit.fit_rise(t, list(reversed(up)), SPAN, SPAN)


def test_resample_interpolates_and_refuses_a_window_outside():
    t, v = [0.0, 1e-6, 2e-6, 3e-6], [0.0, 1.0, 3.0, 3.0]
    tw, vw = model_fit.resample(t, v, 0.5e-6, 1.5e-6, 0.5e-6)
    assert tw == pytest.approx([0.0, 0.5e-6, 1.0e-6, 1.5e-6])
    assert vw == pytest.approx([0.5, 1.0, 2.0, 3.0])
    with pytest.raises(MeasureError):
        model_fit.resample(t, v, 2e-6, 2e-6, 0.5e-6)


# STATIC TRANSFER

def ops_of(offset, weights, vref=0.5):
    return {c: model_fit.static_out(c, offset, weights, vref) for c in model_fit.STATIC_CODES}


def test_static_fit_reads_offset_and_weights():
    # an MSB 1 mV low, the rest binary: the weights come back as made, and code 255 is their sum
    weights = [0.0039 * 2 ** k for k in range(8)]
    weights[7] -= 1e-3
    ops = ops_of(0.2e-3, weights)
    ops[255] += 0.05e-3
    fit = model_fit.static_fit(ops, 0.5)
    assert fit["offset"] == pytest.approx(0.2e-3, abs=1e-12)
    assert fit["weights"] == pytest.approx(weights, abs=1e-12)
    assert fit["superposition"] == pytest.approx(0.05e-3, abs=1e-12)
    assert model_fit.static_out(128, 0.0, weights, 0.5) == pytest.approx(0.5 + weights[7])
    assert model_fit.static_out(1, 0.0, weights, 0.5) == pytest.approx(0.5 + weights[0])


def test_static_fit_refuses_missing_or_garbled_codes():
    weights = [0.0039 * 2 ** k for k in range(8)]
    ops = ops_of(0.0, weights)
    del ops[16]
    with pytest.raises(MeasureError):
        model_fit.static_fit(ops, 0.5)
    ops = ops_of(0.0, weights)
    ops[64] = float("nan")
    with pytest.raises(MeasureError):
        model_fit.static_fit(ops, 0.5)
    ops = ops_of(0.0, weights)
    ops[4] = ops[0] - 1e-3      # a bit that lowers the output
    with pytest.raises(MeasureError):
        model_fit.static_fit(ops, 0.5)


# AGREEMENT

def test_agreement_takes_the_worse_of_rise_and_fall_in_either_order():
    pct, worst, value = model_fit.agreement({"rise": 11.2e-6, "fall": 3.15e-6},
                                            {"rise": 10e-6, "fall": 3e-6})
    assert pct["rise"] == pytest.approx(12.0)
    assert pct["fall"] == pytest.approx(5.0)
    assert (worst, value) == ("rise", pytest.approx(12.0))
    pct, worst, value = model_fit.agreement({"rise": 10.5e-6, "fall": 2.64e-6},
                                            {"rise": 10e-6, "fall": 3e-6})
    assert (worst, value) == ("fall", pytest.approx(12.0))
    # a model that settles early counts as much as one that settles late
    _, _, value = model_fit.agreement({"rise": 8e-6, "fall": 3e-6}, {"rise": 10e-6, "fall": 3e-6})
    assert value == pytest.approx(20.0)


def test_agreement_refuses_missing_or_meaningless_times():
    with pytest.raises(MeasureError):
        model_fit.agreement({"rise": 10e-6}, {"rise": 10e-6, "fall": 3e-6})
    with pytest.raises(MeasureError):
        model_fit.agreement({"rise": 10e-6, "fall": 3e-6}, {"rise": 0.0, "fall": 3e-6})
    with pytest.raises(MeasureError):
        model_fit.agreement({"rise": float("nan"), "fall": 3e-6}, {"rise": 10e-6, "fall": 3e-6})


def test_model_card_holds_every_parameter_and_refuses_a_missing_one():
    params = {key: 1.0 for key in model_fit.PARAMS}
    params["tau_bias"] = 2.5e-6
    card = model_fit.model_card(params)
    assert card.splitlines()[0] == ".model elver_dac_va elver_dac"
    assert "+ tau_bias=2.500000000e-06" in card.splitlines()
    assert len(card.splitlines()) == 1 + len(model_fit.PARAMS)
    del params["k_bias"]
    with pytest.raises(MeasureError):
        model_fit.model_card(params)
    params["k_bias"] = float("inf")
    with pytest.raises(MeasureError):
        model_fit.model_card(params)


# THE BENCH'S READING OF A RUN

def write_run(folder, rise_edge, fall_edge, tau_rise, tau_fall, end=40e-6, dt=10e-9, garble=False):
    """A run folder as the bench's decks leave it: step.dat (out and b7) with exponential
    steps of 1 V at the two b7 edges, and op_cC.dat for each code of the static fit."""
    lines = []
    for k in range(int(round(end / dt)) + 1):
        t = k * dt
        b7 = 1.8 if rise_edge <= t < fall_edge else 0.0
        if t < rise_edge:
            out = 0.5
        elif t < fall_edge:
            out = 1.5 - math.exp(-(t - rise_edge) / tau_rise)
        else:
            out = 0.5 + (1.5 - math.exp(-(fall_edge - rise_edge) / tau_rise) - 0.5) \
                * math.exp(-(t - fall_edge) / tau_fall)
        lines.append(f"{t:.9e} {out:.12e} {t:.9e} {b7:.3f}")
    if garble:
        lines[len(lines) // 2] = lines[len(lines) // 2].replace(" ", " x", 1)
    (folder / "step.dat").write_text("\n".join(lines) + "\n")
    for code in model_fit.STATIC_CODES:
        (folder / f"op_c{code}.dat").write_text(f"0.0 {0.5 + code / 256:.9e}\n")


def test_bench_settling_of_known_steps(tmp_path):
    # a 1 V exponential step settles to 0.5 LSB in tau ln(1 V / 0.5 LSB), less the part of
    # the step that the window's end value still lacks (negligible after 13 and 22 tau)
    write_run(tmp_path, 2e-6, 27e-6, 1.9e-6, 0.6e-6, end=40e-6, dt=5e-9)
    t, out, edges, ops = model_bench.read_run(str(tmp_path))
    assert edges == pytest.approx([2e-6, 27e-6], abs=6e-9)
    assert ops[128] == pytest.approx(1.0)
    times = model_bench.settle(t, out, edges)
    rise = 1.9e-6 * math.log((1 - math.exp(-25 / 1.9)) / HALF_LSB_V)
    assert times["rise"] == pytest.approx(rise, rel=0.01)
    assert times["fall"] == pytest.approx(0.6e-6 * math.log(1 / HALF_LSB_V), rel=0.02)


def test_bench_refuses_a_fall_before_the_rise(tmp_path):
    write_run(tmp_path, 2e-6, 27e-6, 1e-6, 1e-6)
    text = (tmp_path / "step.dat").read_text().splitlines()
    flipped = []
    for line in text:
        t, out, t2, b7 = line.split()
        flipped.append(f"{t} {out} {t2} {1.8 - float(b7):.3f}")
    (tmp_path / "step.dat").write_text("\n".join(flipped) + "\n")
    with pytest.raises(MeasureError):
        model_bench.read_run(str(tmp_path))


def test_bench_refuses_a_garbled_or_missing_file(tmp_path):
    write_run(tmp_path, 2e-6, 27e-6, 1e-6, 1e-6, garble=True)
    with pytest.raises(MeasureError):
        model_bench.read_run(str(tmp_path))
    write_run(tmp_path, 2e-6, 27e-6, 1e-6, 1e-6)
    (tmp_path / "op_c32.dat").unlink()
    with pytest.raises(MeasureError):
        model_bench.read_run(str(tmp_path))


def test_bench_refuses_a_log_with_an_error():
    model_bench.check_run_log("Circuit: elver model bench\nDoing analysis at TEMP = 27.000000\n")
    for bad in ("Error: no such vector v(out)\n", "Error on line 12 :\n", "Note: Transient op started\n",
                "doAnalyses: TRAN:  Timestep too small; simulation(s) aborted\n"):
        with pytest.raises(MeasureError):
            model_bench.check_run_log(bad)
