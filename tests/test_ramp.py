"""Known-answer tests of the soft-start figures, on staircases built here."""
import pytest

from elver.measure import LSB_V, MeasureError, ramp_figures, ramp_samples

HOLD = 1e-6


def staircase(levels, glitch_at=None):
    """Codes 0..255, each held 1 us and sampled every 0.1 us; level(k) is the output while code
    k holds. With glitch_at = k, code k starts with 2 ps of code 255 (pins crossing apart)."""
    t, out, codes = [], [], []
    for k in range(256):
        t0 = k * HOLD
        if glitch_at == k:
            t.append(t0)
            out.append(levels[k])
            codes.append(255)
            t0 += 2e-12
        for j in range(10):
            t.append(t0 + j * 0.1e-6)
            out.append(levels[k])
            codes.append(k)
    return t, out, codes


def test_ideal_ramp_rises_every_step():
    levels = [0.5 + k * LSB_V for k in range(256)]
    t, out, codes = staircase(levels)
    samples = ramp_samples(t, out, codes, 100e-9)
    assert samples == levels
    down, end = ramp_figures(samples, levels[-1])
    assert down == 0.0
    assert end == pytest.approx(0.0, abs=1e-12)


def test_dip_of_half_an_lsb_at_code_128():
    # code 128 sits 1.5 LSB below its ideal level, so it is 0.5 LSB below code 127
    levels = [0.5 + k * LSB_V for k in range(256)]
    levels[128] -= 1.5 * LSB_V
    t, out, codes = staircase(levels, glitch_at=128)
    down, end = ramp_figures(ramp_samples(t, out, codes, 100e-9), levels[-1] + 0.25 * LSB_V)
    assert down == pytest.approx(0.5)
    assert end == pytest.approx(0.25)


def test_short_glitch_is_left_out():
    levels = [0.5 + k * LSB_V for k in range(256)]
    t, out, codes = staircase(levels, glitch_at=64)
    assert ramp_samples(t, out, codes, 100e-9) == levels


def test_missing_code_is_refused():
    levels = [0.5 + k * LSB_V for k in range(256)]
    t, out, codes = staircase(levels)
    codes = [c if c != 17 else 16 for c in codes]
    with pytest.raises(MeasureError):
        ramp_samples(t, out, codes, 100e-9)
