"""Known-answer tests of elver.measure and elver.post, with answers worked out from how each case was made."""
import math
import os

import pytest

from elver import measure, post
from elver.measure import LSB_V, MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def curve(name):
    with open(os.path.join(CASES, name)) as f:
        return [line.strip() for line in f if line.strip()]


def step(name):
    t, v = [], []
    with open(os.path.join(CASES, name)) as f:
        for line in f:
            a, b = line.split()
            t.append(float(a))
            v.append(float(b))
    return t, v


def test_ideal_curve_has_no_error():
    inl, dnl, _, _ = measure.inl_dnl(curve("ideal.txt"))
    assert inl == pytest.approx(0, abs=1e-9)
    assert dnl == pytest.approx(0, abs=1e-9)


def test_msb_weight_error():
    # codes >= 128 sit 0.6 LSB low; endpoint slope is (255 - 0.6)/255 LSB a code, so
    # INL(127) = 127 * 0.6 / 255 and DNL(128) = -0.6 + 0.6 / 255.
    inl, dnl, inls, dnls = measure.inl_dnl(curve("msb_low.txt"))
    assert inl == pytest.approx(127 * 0.6 / 255, abs=1e-9)
    assert dnl == pytest.approx(0.6 - 0.6 / 255, abs=1e-9)
    assert dnls[127] == pytest.approx(-0.6 + 0.6 / 255, abs=1e-9)  # dnls[0] is code 1
    assert inls[128] == pytest.approx(128 * 0.6 / 255 - 0.6, abs=1e-9)


def test_missing_code():
    # V(101) = V(100): DNL(101) = -1, DNL(102) = +1, INL(101) = -1
    inl, dnl, inls, dnls = measure.inl_dnl(curve("missing_code.txt"))
    assert inl == pytest.approx(1.0, abs=1e-9)
    assert dnl == pytest.approx(1.0, abs=1e-9)
    assert dnls[100] == pytest.approx(-1.0, abs=1e-9)
    assert dnls[101] == pytest.approx(1.0, abs=1e-9)


def test_bow():
    # INL(k) = 0.8 k (255 - k) / 127.5^2, largest at k = 127, 128; DNL(k) = 0.8 (256 - 2k) / 127.5^2
    inl, dnl, _, _ = measure.inl_dnl(curve("bow.txt"))
    assert inl == pytest.approx(0.8 * 127 * 128 / 127.5 ** 2, abs=1e-9)
    assert dnl == pytest.approx(0.8 * 254 / 127.5 ** 2, abs=1e-9)


def test_current_sweep_takes_its_own_lsb():
    i = [k * 10e-6 / 256 for k in range(256)]
    i[200] += 0.25 * 10e-6 / 256
    inl, dnl, _, _ = measure.inl_dnl(i, lsb=10e-6 / 256)
    assert inl == pytest.approx(0.25, abs=1e-9)
    assert dnl == pytest.approx(0.25, abs=1e-9)


@pytest.mark.parametrize("name, says", [("short.txt", "expected 256 codes"),
                                        ("malformed.txt", "code 77: not a number")])
def test_bad_curve_is_an_error(name, says):
    with pytest.raises(MeasureError, match=says):
        measure.inl_dnl(curve(name))


def test_settling_of_a_known_step():
    t, v = step("step_tau1us.txt")
    ts = measure.settling_time(t, v, 1e-6)
    assert ts == pytest.approx(1e-6 * __import__("math").log(1 / (LSB_V / 2)), abs=5e-9)


def test_settling_with_given_final_value():
    t, v = step("step_tau1us.txt")
    ts = measure.settling_time(t, v, 1e-6, final=1.5)
    assert ts == pytest.approx(6.2383e-6, abs=5e-9)


def test_unsettled_step_gives_no_figure():
    t, v = step("step_unsettled.txt")
    with pytest.raises(MeasureError, match="not settled"):
        measure.settling_time(t, v, 1e-6, final=1.5)


def test_settling_refuses_an_edge_outside_the_data():
    t, v = step("step_tau1us.txt")
    with pytest.raises(MeasureError, match="outside"):
        measure.settling_time(t, v, 40e-6)


def _mirror(v):
    # the same waveform upside down about 1 V: a fall from 1.5 V becomes a rise from 0.5 V
    return [2.0 - x for x in v]


@pytest.mark.parametrize("rising", [True, False])
def test_reversal_of_a_clean_exponential_is_zero(rising):
    t, v = step("step_tau1us.txt")
    if not rising:
        v = _mirror(v)
    assert measure.reversal(t, v, 1e-6, 1.5 if rising else 0.5) == 0.0


@pytest.mark.parametrize("rising", [True, False])
def test_reversal_of_a_staircase(rising):
    # plateaus that creep back 16 mV against the step (tests/cases/make_cases.py)
    t, v = step("staircase_fall.txt")
    if rising:
        v = _mirror(v)
    assert measure.reversal(t, v, 1e-6, 1.5 if rising else 0.5) == pytest.approx(0.016, abs=1e-6)


@pytest.mark.parametrize("rising", [True, False])
def test_reversal_of_an_oscillating_fall(rising):
    # a 7 MHz oscillation of 0.1 V on a 1 V/us slew: 0.13376 V between a minimum and the next
    # maximum, read from samples 1 ns apart
    t, v = step("oscillating_fall.txt")
    if rising:
        v = _mirror(v)
    assert measure.reversal(t, v, 1e-6, 1.5 if rising else 0.5) == pytest.approx(0.13376, abs=2e-4)


def test_reversal_ends_at_the_first_entry_into_the_band():
    # the clean step read against a final value 1 mV below its own: it enters the band on the
    # way up and rises on past it, which is no reversal
    t, v = step("step_tau1us.txt")
    assert measure.reversal(t, v, 1e-6, 1.499) == 0.0


@pytest.mark.parametrize("rising", [True, False])
def test_reversal_ends_where_the_output_passes_the_band_between_samples(rising):
    # a 1 V/us slew sampled every 20 ns (20 mV apart against a band 3.9 mV wide) that passes
    # 1.5 V between 1.49 and 1.51 V, overshoots to 1.53 V and decays back: no reversal
    t = [0.9e-6] + [1e-6 + k * 20e-9 for k in range(200)]
    v = [0.5] + [0.51 + 0.02 * k if k <= 51 else 1.5 + 0.03 * math.exp(-(k - 51) / 25) for k in range(200)]
    if not rising:
        v = _mirror(v)
    final = 1.5 if rising else 0.5
    assert not any(abs(x - final) <= measure.HALF_LSB_V for x in v[:100])
    assert measure.reversal(t, v, 1e-6, final) == 0.0


def test_reversal_of_a_step_that_never_arrives_gives_no_figure():
    t, v = step("step_unsettled.txt")
    with pytest.raises(MeasureError, match="never enters"):
        measure.reversal(t, v, 1e-6, 1.5)


@pytest.mark.parametrize("garble, says", [
    (lambda t, v: (t, v[:100] + [float("nan")] + v[101:]), "not a finite number"),
    (lambda t, v: (t, v[:100] + ["1.2O"] + v[101:]), "not a number"),
    (lambda t, v: (t[:50] + [t[50]] + t[50:-1], v), "does not rise"),
    (lambda t, v: (t, v[:-1]), "time points but"),
])
def test_reversal_refuses_a_garbled_input(garble, says):
    t, v = garble(*step("oscillating_fall.txt"))
    with pytest.raises(MeasureError, match=says):
        measure.reversal(t, v, 1e-6, 0.5)


def test_transient_operating_point_is_refused():
    with open(os.path.join(CASES, "tran_op.log")) as f:
        with pytest.raises(MeasureError, match="transient"):
            measure.check_log(f.read())


def test_converged_gmin_stepping_is_accepted():
    with open(os.path.join(CASES, "gmin_ok.log")) as f:
        measure.check_log(f.read())


def _transfer_dir(tmp_path, values, log="gmin_ok.log", rows=None):
    with open(os.path.join(CASES, log)) as f:
        (tmp_path / "run.log").write_text(f.read())
    lines = []
    for k, v in enumerate(values):
        cols = (v, 0.3, 0.5 + 1e-3, 0.5, 1.0, -0.4, -0.1, 0.5, 0.08, 0.2 + k * 1e-4, 0.3, 0.1 + k * 1e-4)
        lines.append(" ".join(f"{k} {c}" for c in cols))
    if rows is not None:
        lines = rows(lines)
    (tmp_path / "transfer.dat").write_text("\n".join(lines) + "\n")
    return str(tmp_path)


def test_post_transfer_prints_the_figures(tmp_path):
    d = _transfer_dir(tmp_path, [float(x) for x in curve("msb_low.txt")])
    figs = dict(post.transfer(d))
    assert figs["inl_lsb"] == pytest.approx(127 * 0.6 / 255, abs=1e-9)
    assert figs["vout_zero_v"] == pytest.approx(0.5)
    assert figs["vout_full_v"] == pytest.approx(0.5 + 254.4 * LSB_V)
    assert figs["line_offset_mv"] == pytest.approx(1.0)
    assert figs["root_min_v"] == pytest.approx(0.3)
    assert figs["po_margin_c255_v"] == pytest.approx(0.3)
    assert figs["no_margin_c0_v"] == pytest.approx(0.42)
    assert figs["pinchoff_margin_v"] == pytest.approx(0.2)  # the least over the codes
    assert figs["mirror_margin_v"] == pytest.approx(0.3 - (0.1 + 255e-4))  # the least
    assert figs["vg_v"] == pytest.approx(1.0)


def test_post_transfer_keeps_whole_codes_only(tmp_path):
    # a sweep written between codes too (as a staircase read on a finer grid): the points
    # between whole codes are left out, the figures are those of the whole codes
    def with_half_codes(lines):
        out = []
        for line in lines:
            out.append(line)
            k = float(line.split()[0])
            out.append(" ".join(f"{k + 0.5} {c}" for c in (9.0, 0.1, 0.5, 0.5, 1.0, -0.4, -0.1, 0.5, 0.08, 0.01, 0.3, 0.29)))
        return out
    d = _transfer_dir(tmp_path, [float(x) for x in curve("msb_low.txt")], rows=with_half_codes)
    figs = dict(post.transfer(d))
    assert figs["inl_lsb"] == pytest.approx(127 * 0.6 / 255, abs=1e-9)
    assert figs["root_min_v"] == pytest.approx(0.3)


def test_post_transfer_refuses_a_sweep_without_every_code(tmp_path):
    d = _transfer_dir(tmp_path, [float(x) for x in curve("msb_low.txt")],
                      rows=lambda lines: lines[:100] + lines[101:])
    with pytest.raises(measure.MeasureError, match="codes 0..255"):
        post.transfer(d)


def test_post_refuses_a_transient_operating_point(tmp_path, monkeypatch, capsys):
    d = _transfer_dir(tmp_path, [float(x) for x in curve("ideal.txt")], log="tran_op.log")
    monkeypatch.setenv("SIGNOFF_DIR", d)
    assert post.main(["transfer"]) == 1
    out, err = capsys.readouterr()
    assert out == ""  # no figure
    assert "transient" in err


def test_post_refuses_a_broken_data_line(tmp_path, monkeypatch, capsys):
    def cut(lines):
        lines[40] = lines[40].rsplit(" ", 1)[0]  # one number short
        return lines
    d = _transfer_dir(tmp_path, [float(x) for x in curve("ideal.txt")], rows=cut)
    monkeypatch.setenv("SIGNOFF_DIR", d)
    assert post.main(["transfer"]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "transfer.dat:41" in err


def test_post_without_signoff_dir_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["settling"]) == 1
    assert capsys.readouterr().out == ""


def _two_pole(f, a0=1000.0, p1=1e3, p2=1e6):
    s = [2j * 3.141592653589793 * x for x in f]
    return [a0 / (1 + x / (2 * 3.141592653589793 * p1)) / (1 + x / (2 * 3.141592653589793 * p2)) for x in s]


def test_phase_margin_of_a_known_two_pole_loop():
    # T = 1000 / ((1 + jf/1k)(1 + jf/1M)): |T| = 1 near f = 786.2 kHz, where the
    # phase is -(atan(786.2) + atan(0.7862)) = -128.09 deg, so PM = 51.91 deg
    # (worked out by hand from the two poles: |T|^2 (1 + x^2/1e6)(1 + x^2) = 1e6 with
    # x = f/1 MHz ... solved to x = 0.78615).
    f = [10 ** (1 + k / 200) for k in range(1401)]
    pm, fc, gain = measure.phase_margin(f, _two_pole(f))
    assert fc == pytest.approx(786.15e3, rel=2e-3)
    assert pm == pytest.approx(51.91, abs=0.1)
    assert gain == pytest.approx(60.0, abs=0.01)


def test_phase_margin_needs_a_crossover():
    f = [10 ** (1 + k / 20) for k in range(20)]  # 10 Hz to 89 kHz: |T| stays above 1
    with pytest.raises(MeasureError, match="does not fall through 1"):
        measure.phase_margin(f, _two_pole(f))


def test_tian_on_a_loaded_break():
    # A loop of return ratio T broken where the source side has impedance Zs and the load
    # Zl (r = Zs/Zl): voltage injection gives 1 + Tv = (1 + T)(1 + r), current injection
    # 1 + Ti = (1 + T)(1 + 1/r) (Middlebrook). With T = 909.09, r = 0.1:
    # V(y) = -1/(1 + Tv) and I = -Ti/(1 + Ti) are what the two runs read.
    T, r = 909.0909, 0.1
    tv, ti = (1 + T) * (1 + r) - 1, (1 + T) * (1 + 1 / r) - 1
    vy = [-1 / (1 + tv)]
    iv = [-ti / (1 + ti)]
    assert measure.tian_loop_gain(vy, iv)[0].real == pytest.approx(T, rel=1e-6)


def _settling_dir(tmp_path, hold_tail=0.0):
    # The settling bench's code sequence (run 1): 0 -> 255 at 300 us, 255 -> 0 at 340 us,
    # 0 -> 127 at 380 us (b7 stays low), 127 -> 128 at 420 us, 128 -> 255 at 460 us (b7 stays
    # high), 255 -> 85 at 500 us (b0 stays high); the output follows each code with one time
    # constant of 1 us, sampled every 20 ns up to 540 us. Run 2: 0 -> 255 at 10 us from code 0,
    # the same time constant, up to 50 us, plus a tail of hold_tail volts that decays with
    # 1 ms; run 3's operating point at code 255 is the final value of that tail. At each step
    # vsum moves 40 mV against the code (1 us) and vg by 30 mV x (t/1us) exp(-t/1us) against
    # it, an excursion of 30 mV / e = 11.04 mV at 1 us.
    with open(os.path.join(CASES, "gmin_ok.log")) as f:
        (tmp_path / "run.log").write_text(f.read())
    import math

    def wave(codes, t):
        k = max(j for j, (te, _) in enumerate(codes) if te <= t)
        te, code = codes[k]
        start = 0.5 if k == 0 else 0.5 + codes[k - 1][1] / 256
        final = 0.5 + code / 256
        return final + (start - final) * math.exp(-(t - te) / 1e-6), code

    def mechanism(codes, t):
        k = max(j for j, (te, _) in enumerate(codes) if te <= t)
        te, code = codes[k]
        up = 0 if k == 0 else (1 if code > codes[k - 1][1] else -1)
        x = (t - te) / 1e-6
        return 0.5 - up * 0.04 * math.exp(-x), 0.84 - up * 0.03 * x * math.exp(-x)

    codes = [(0.0, 0), (300e-6, 255), (340e-6, 0), (380e-6, 127), (420e-6, 128),
             (460e-6, 255), (500e-6, 85)]
    lines = []
    for i in range(27001):
        t = i * 20e-9
        v, code = wave(codes, t)
        b7 = 1.8 if code >= 128 else 0.0
        b0 = 1.8 if code % 2 else 0.0
        vsum, vg = mechanism(codes, t)
        cols = (v, 0.2, vg, b7, b0, vsum)
        lines.append(" ".join(f"{t:.9e} {c:.12g}" for c in cols))
    (tmp_path / "settling.dat").write_text("\n".join(lines) + "\n")
    lines = []
    hold = [(0.0, 0), (10e-6, 255)]
    for i in range(2501):
        t = i * 20e-9
        v, code = wave(hold, t)
        if t >= 10e-6:
            v -= hold_tail * math.exp(-(t - 10e-6) / 1e-3)
        b7 = 1.8 if code >= 128 else 0.0
        lines.append(f"{t:.9e} {v:.12g} {t:.9e} {b7}")
    (tmp_path / "settling_hold.dat").write_text("\n".join(lines) + "\n")
    final = 0.5 + 255 / 256
    (tmp_path / "settling_final.dat").write_text(f" {final:.10e}  {final:.10e} \n")
    return str(tmp_path)


def test_post_settling_of_known_steps(tmp_path):
    # settling to 0.5 LSB of a step dV with a 1 us time constant takes ln(dV / (LSB/2)) us:
    # 0 <-> 255: dV = 255/256 V, ln(0.99609 / 0.0019531) = 6.2344 us, the same both ways;
    # 127 -> 128: dV = 1 LSB, ln(2) = 0.6931 us. The fall ends at the 0 -> 127 edge (380 us).
    # 255 -> 85: dV = 170/256 V, ln(0.66406 / 0.0019531) = 5.8289 us.
    figs = dict(post.settling(_settling_dir(tmp_path)))
    assert figs["rise_us"] == pytest.approx(6.2344, abs=0.03)
    assert figs["fall_us"] == pytest.approx(6.2344, abs=0.03)
    assert figs["mid_us"] == pytest.approx(0.6931, abs=0.03)
    assert figs["c85_us"] == pytest.approx(5.8289, abs=0.03)
    assert figs["hold_us"] == pytest.approx(6.2344, abs=0.03)
    assert figs["root_min_v"] == pytest.approx(0.2)
    # vsum's lowest value: 0.46 V at the edge of a rising step, the rest value 0.5 V (reached
    # at the window's end) on the fall; vg's excursion signed, against the code's direction
    assert figs["rise_vsum_min_v"] == pytest.approx(0.46, abs=1e-6)
    assert figs["mid_vsum_min_v"] == pytest.approx(0.46, abs=1e-6)
    assert figs["fall_vsum_min_v"] == pytest.approx(0.5, abs=1e-6)
    assert figs["rise_vg_exc_mv"] == pytest.approx(-11.04, abs=0.01)
    assert figs["fall_vg_exc_mv"] == pytest.approx(11.04, abs=0.01)
    assert figs["c85_vg_exc_mv"] == pytest.approx(11.04, abs=0.01)
    # first-order steps approach their final values without turning back
    assert figs["reversal_rise_lsb"] == 0.0
    assert figs["reversal_fall_lsb"] == 0.0


def test_post_settling_reads_a_burst_in_the_fall(tmp_path):
    # 10 mV of 7 MHz ringing added during the first 2 us of the full-scale fall only (340 us),
    # on an exponential of 1 us that falls at 1 V/us at first: the ringing's slope (0.44 V/us)
    # turns the fall back once the exponential's slope is under it (after 0.82 us), and the
    # largest reversal, a trough to the next crest late in the 2 us, is 10.16 mV (2.60 LSB)
    # on a fine grid and 9.086 mV (2.326 LSB) on the data's 20 ns samples, which the post reads
    d = _settling_dir(tmp_path)
    path = os.path.join(d, "settling.dat")
    lines = []
    for line in open(path):
        cols = line.split()
        t = float(cols[0])
        if 340e-6 <= t < 342e-6:
            v = float(cols[1]) + 0.01 * math.sin(2 * math.pi * 7e6 * (t - 340e-6))
            cols[1] = f"{v:.12g}"
        lines.append(" ".join(cols))
    open(path, "w").write("\n".join(lines) + "\n")
    figs = dict(post.settling(d))
    assert figs["reversal_rise_lsb"] == 0.0
    assert figs["fall_reversal_lsb"] == pytest.approx(2.326, abs=0.002)
    assert figs["reversal_fall_lsb"] == figs["fall_reversal_lsb"]


def test_post_settling_after_a_hold_counts_a_slow_tail(tmp_path):
    # a tail of 3 mV (1 ms) below the final value: 0.5 LSB = 1.953 mV is reached after
    # 1 ms x ln(3 / 1.953) = 429 us, long after run 2 ends (40 us after the edge): not settled
    with pytest.raises(MeasureError, match="not settled"):
        post.settling(_settling_dir(tmp_path, hold_tail=3e-3))


def test_post_settling_after_a_hold_with_a_small_tail(tmp_path):
    # a tail of 1 mV stays inside the band and adds to the step's own error, both below the
    # final value: the band is left when 0.99609 V x exp(-t / 1 us) = 1.9531 mV - 1 mV x
    # exp(-t / 1 ms), that is at t = ln(0.99609 / 0.96004e-3) us = 6.9447 us (the tail has
    # fallen to 0.99308 mV there); at the end of run 2 it reads -exp(-0.04) mV
    figs = dict(post.settling(_settling_dir(tmp_path, hold_tail=1e-3)))
    assert figs["hold_us"] == pytest.approx(6.9447, abs=0.03)
    assert figs["hold_tail_mv"] == pytest.approx(-1.0 * math.exp(-0.04), abs=0.01)


def test_post_settling_refuses_a_missing_final_value(tmp_path):
    d = _settling_dir(tmp_path)
    os.remove(os.path.join(d, "settling_final.dat"))
    with pytest.raises(MeasureError, match="settling_final.dat"):
        post.settling(d)


def _bufloop_dir(tmp_path, poles, r=0.1):
    # one two-pole loop a code, T = 1000 / ((1 + jf/p1)(1 + jf/p2)), written as the two
    # injections of a break with r = Zs/Zl (see test_tian_on_a_loaded_break): run 1 reads
    # V(y) = -1/(1 + Tv), run 2 the probe current I = -Ti/(1 + Ti)
    with open(os.path.join(CASES, "gmin_ok.log")) as f:
        (tmp_path / "run.log").write_text(f.read())
    f = [10 ** (1 + k / 200) for k in range(1401)]
    for code, (p1, p2) in poles.items():
        rv, ri = [], []
        for x, t in zip(f, _two_pole(f, 1000.0, p1, p2)):
            tv, ti = (1 + t) * (1 + r) - 1, (1 + t) * (1 + 1 / r) - 1
            vy, iv = -1 / (1 + tv), -ti / (1 + ti)
            rv.append(f"{x:.9e} {vy.real:.15e} {vy.imag:.15e}")
            ri.append(f"{x:.9e} {iv.real:.15e} {iv.imag:.15e}")
        (tmp_path / f"bufloop_c{code}_v.dat").write_text("\n".join(rv) + "\n")
        (tmp_path / f"bufloop_c{code}_i.dat").write_text("\n".join(ri) + "\n")
    return str(tmp_path)


def test_post_bufloop_takes_the_worst_code(tmp_path):
    # code 85 carries the loop of test_phase_margin_of_a_known_two_pole_loop (51.91 deg at
    # 786.2 kHz); the others have their second pole ten times higher (more margin)
    poles = {0: (1e3, 1e7), 85: (1e3, 1e6), 128: (1e3, 1e7), 255: (1e3, 1e7)}
    figs = dict(post.bufloop(_bufloop_dir(tmp_path, poles)))
    assert figs["pm_deg"] == pytest.approx(51.91, abs=0.1)
    assert figs["pm_c85_deg"] == pytest.approx(51.91, abs=0.1)
    assert figs["fc_khz"] == pytest.approx(786.15, rel=2e-3)
    assert figs["pm_c0_deg"] > 80
    assert figs["gain_db"] == pytest.approx(60.0, abs=0.01)


def test_post_bufloop_refuses_a_missing_code(tmp_path):
    poles = {0: (1e3, 1e7), 128: (1e3, 1e7), 255: (1e3, 1e7)}
    with pytest.raises(MeasureError, match="bufloop_c85_v.dat"):
        post.bufloop(_bufloop_dir(tmp_path, poles))


def _biasloop_dir(tmp_path, gains, r=0.1):
    # the five negative bias loops, each T = A / ((1 + jf/1k)(1 + jf/1M)) with its own A, and
    # the beta multiplier as T = -0.44, written as the two injections (see _bufloop_dir)
    with open(os.path.join(CASES, "gmin_ok.log")) as f:
        (tmp_path / "run.log").write_text(f.read())
    f = [10 ** (1 + k / 200) for k in range(1401)]
    loops = dict(gains)
    loops["bp"] = None
    for loop, a in loops.items():
        ts = [-0.44 + 0j] * len(f) if a is None else _two_pole(f, a, 1e3, 1e6)
        rv, ri = [], []
        for x, t in zip(f, ts):
            tv, ti = (1 + t) * (1 + r) - 1, (1 + t) * (1 + 1 / r) - 1
            vy, iv = -1 / (1 + tv), -ti / (1 + ti)
            rv.append(f"{x:.9e} {vy.real:.15e} {vy.imag:.15e}")
            ri.append(f"{x:.9e} {iv.real:.15e} {iv.imag:.15e}")
        (tmp_path / f"biasloop_{loop}_v.dat").write_text("\n".join(rv) + "\n")
        (tmp_path / f"biasloop_{loop}_i.dat").write_text("\n".join(ri) + "\n")
    return str(tmp_path)


def test_post_biasloop_takes_the_worst_loop(tmp_path):
    # the vg loop carries the two-pole loop of test_phase_margin_of_a_known_two_pole_loop
    # (A = 1000: 51.91 deg); A = 100 crosses lower, at 99.5 kHz with 84.89 deg (by hand:
    # 1e4 = (1 + x^2)(1 + x^2 / 1e6), x = f / 1 kHz = 99.50; 180 - atan(99.50) - atan(0.0995))
    figs = dict(post.biasloop(_biasloop_dir(tmp_path, {"vi": 100, "vg": 1000, "dr": 100, "ct": 100, "bc": 100})))
    assert figs["pm_deg"] == pytest.approx(51.91, abs=0.1)
    assert figs["pm_vi_deg"] == pytest.approx(84.89, abs=0.1)
    assert figs["beta_loop_gain"] == pytest.approx(0.44, rel=1e-6)
    assert "loops_without_gain" not in figs


def test_post_biasloop_leaves_out_the_margin_of_a_loop_at_its_rail(tmp_path):
    # the vg loop with a gain of 0.31 (-10.17 dB): no margin, and no pm_deg for the row
    figs = dict(post.biasloop(_biasloop_dir(tmp_path, {"vi": 100, "vg": 0.31, "dr": 100, "ct": 100, "bc": 1000})))
    assert "pm_deg" not in figs and "pm_vg_deg" not in figs
    assert figs["gain_vg_db"] == pytest.approx(-10.17, abs=0.01)
    assert figs["loops_without_gain"] == 1
    assert figs["pm_bc_deg"] == pytest.approx(51.91, abs=0.1)


def test_post_biasloop_refuses_a_positive_loop_where_a_negative_one_is(tmp_path):
    with pytest.raises(MeasureError, match="loop dr"):
        post.biasloop(_biasloop_dir(tmp_path, {"vi": 100, "vg": 100, "dr": -100, "ct": 100, "bc": 100}))


def _startup_dir(tmp_path, final):
    with open(os.path.join(CASES, "gmin_ok.log")) as f:
        (tmp_path / "run.log").write_text(f.read())
    import math
    for ramp, tr in (("10u", 10e-6), ("1m", 1e-3)):
        for code in (0, 128, 255):
            end = final(code)
            rows = []
            for i in range(2101):
                t = tr + (i - 100) * 100e-9  # from 10 us before the ramp's end to 200 us after
                v = end * (1 - math.exp(-max(t - tr, 0) / 2e-6))
                rows.append(f"{t:.9e} {v:.12g} {t:.9e} -9e-05")
            (tmp_path / f"startup_{ramp}_c{code}.dat").write_text("\n".join(rows) + "\n")
    return str(tmp_path)


def test_post_startup_of_a_known_rise(tmp_path):
    # each output rises from 0 with 2 us after the ramp: within 0.5 LSB of V after
    # 2 us x ln(V / (LSB/2)); the worst is code 255 (1.4961 V): 2 x ln(766.0) = 13.28 us
    figs = dict(post.startup(_startup_dir(tmp_path, lambda c: 0.5 + c / 256)))
    assert figs["t_valid_us"] == pytest.approx(13.28, abs=0.1)
    assert figs["idd_10u_c0_ua"] == pytest.approx(90.0)


def test_post_startup_of_a_stuck_output(tmp_path):
    # a DAC stuck at 0.926 V at every code (seen with the start-up removed) settles at once
    # but never started: its time is the whole 200 us after the ramp
    figs = dict(post.startup(_startup_dir(tmp_path, lambda c: 0.926)))
    assert figs["t_valid_us"] == pytest.approx(200.0, abs=0.01)
    assert figs["t_10u_c0_us"] == pytest.approx(200.0, abs=0.01)
