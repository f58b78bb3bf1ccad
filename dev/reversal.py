"""The output's largest reversal before it first enters its 0.5 LSB band (design review R39): not a bench.

    python3 dev/reversal.py FOLDER [FOLDER ...]

FOLDER holds the settling bench's settling.dat (a corner's folder of `signoff sim ...
settling`). For each step of run 1 with a b7 edge (rise 0 -> 255, fall 255 -> 0, mid
127 -> 128, c85 255 -> 85) it prints the settling time, and the largest fall of the output
below its running maximum (a rising step) or rise above its running minimum (a falling
step) from the edge until the output is first within 0.5 LSB of its final value, the final
value read as elver.post reads it (the output just before the next edge of b0).
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from elver.measure import LSB_V, read_columns, reversal, settling_time  # noqa: E402
from elver.post import SETTLING_COLS, SETTLING_STEPS, _edges, _step  # noqa: E402


def reversals(path):
    t, cols = read_columns(path, len(SETTLING_COLS))
    out, _, _, b7, b0, vsum = cols
    level = (max(b7) + min(b7)) / 2
    edges = _edges(t, b7, level)
    b0_edges = [tb for tb, _ in _edges(t, b0, level)]
    if len(edges) != len(SETTLING_STEPS):
        raise SystemExit(f"{path}: {len(edges)} edges of b7, not {len(SETTLING_STEPS)}")
    rows = []
    for (te, rising), (name, _, _) in zip(edges, SETTLING_STEPS):
        later = [tb for tb in b0_edges if tb > te + 5e-9]
        t_end = later[0] if later else t[-1] + 1
        idx, tw, vw = _step(t, out, te, t_end, name)
        final = vw[-1]
        worst = reversal(tw, vw, te, final)
        rows.append((name, 1e6 * settling_time(tw, vw, te), 1e3 * worst, worst / LSB_V,
                     1e3 * min(vsum[i] for i in idx), 1e3 * max(vsum[i] for i in idx)))
    return rows


def main(argv):
    print("| folder | step | settling (us) | reversal (mV) | reversal (LSB) | vsum low (mV) | vsum high (mV) |")
    print("|---|---|---|---|---|---|---|")
    for folder in argv:
        path = folder if folder.endswith(".dat") else os.path.join(folder, "settling.dat")
        for name, ts, rev_mv, rev_lsb, lo, hi in reversals(path):
            print(f"| {os.path.basename(os.path.dirname(path)) or folder} | {name} | {ts:.2f} | {rev_mv:.1f} | {rev_lsb:.2f} | {lo:.0f} | {hi:.0f} |")


if __name__ == "__main__":
    main(sys.argv[1:])
