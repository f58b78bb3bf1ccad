"""Writes the known-answer inputs in tests/cases/ (generated files, committed with this."""
import math
import os

HERE = os.path.dirname(os.path.abspath(__file__))
LSB = 1.0 / 256


def write(name, lines):
    with open(os.path.join(HERE, name), "w") as f:
        f.write("".join(line + "\n" for line in lines))


def curve(name, fn):
    write(name, [f"{fn(k):.12e}" for k in range(256)])


def main():
    curve("ideal.txt", lambda k: 0.5 + k * LSB)
    # every code from 128 up sits 0.6 LSB low: an MSB weight error
    curve("msb_low.txt", lambda k: 0.5 + k * LSB - (0.6 * LSB if k >= 128 else 0.0))
    # code 101 gives the output of code 100: a missing code
    curve("missing_code.txt", lambda k: 0.5 + (100 if k == 101 else k) * LSB)
    # a parabolic bow of 0.8 LSB at the middle of the span
    curve("bow.txt", lambda k: 0.5 + k * LSB + 0.8 * LSB * k * (255 - k) / 127.5 ** 2)
    write("short.txt", [f"{0.5 + k * LSB:.12e}" for k in range(255)])  # one code short
    lines = [f"{0.5 + k * LSB:.12e}" for k in range(256)]
    lines[77] = "0.80O"  # a letter O for a zero: malformed
    write("malformed.txt", lines)
    # a first-order step of 1 V at t = 1 us, time constant 1 us, sampled every 10 ns to 30 us:
    # it stays within 0.5 LSB (1.953125 mV) after tau * ln(1 / 1.953125e-3) = 6.2383 us
    rows = []
    for i in range(3001):
        t = i * 10e-9
        v = 0.5 if t < 1e-6 else 0.5 + (1.0 - math.exp(-(t - 1e-6) / 1e-6))
        rows.append(f"{t:.9e} {v:.12e}")
    write("step_tau1us.txt", rows)
    # the same step that has not settled at the end of its window (tau 10 us)
    rows = []
    for i in range(3001):
        t = i * 10e-9
        v = 0.5 if t < 1e-6 else 0.5 + (1.0 - math.exp(-(t - 1e-6) / 10e-6))
        rows.append(f"{t:.9e} {v:.12e}")
    write("step_unsettled.txt", rows)
    # a fall from 1.5 V to 0.5 V at t = 1 us in a staircase of four slews of 0.25 V (100 ns
    # each) with plateaus of 300 ns between them, on each of which the output creeps back up
    # by 16 mV before the next slew: the largest reversal is 16 mV, and the output enters its
    # band at the end of the fourth slew. Sampled every 1 ns to 3 us.
    rows = []
    for i in range(3001):
        t = i * 1e-9
        x = t - 1e-6
        if x < 0:
            v = 1.5
        elif x >= 1.6e-6:
            v = 0.5
        else:
            k, y = int(x // 400e-9), x % 400e-9
            top = 1.5 - 0.25 * k + (0.016 if k else 0.0)
            if y < 100e-9:
                v = top + (1.5 - 0.25 * (k + 1) - top) * y / 100e-9
            else:
                v = 1.5 - 0.25 * (k + 1) + 0.016 * (y - 100e-9) / 300e-9
        rows.append(f"{t:.9e} {v:.12e}")
    write("staircase_fall.txt", rows)
    # a fall from 1.5 V at t = 1 us that slews at 1 V/us with a 7 MHz oscillation of 0.1 V on
    # top, 1.5 - x + 0.1 sin(w x), until x = 0.9 us, then drops to 0.5 + 0.1 exp(-x' / 100 ns):
    # between a local minimum and the next maximum it rises by 2 A sin(p) - 2 s p / w with
    # cos(p) = s / (A w), that is 0.13376 V. Sampled every 1 ns to 3 us.
    rows = []
    w = 2 * math.pi * 7e6
    for i in range(3001):
        t = i * 1e-9
        x = t - 1e-6
        if x < 0:
            v = 1.5
        elif x < 0.9e-6:
            v = 1.5 - x / 1e-6 + 0.1 * math.sin(w * x)
        else:
            v = 0.5 + 0.1 * math.exp(-(x - 0.9e-6) / 100e-9)
        rows.append(f"{t:.9e} {v:.12e}")
    write("oscillating_fall.txt", rows)


if __name__ == "__main__":
    main()
