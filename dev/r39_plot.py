"""Development script: the plot of the full-scale fall at ss_1v7_m40 before and after the fix of design review R39."""
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import r39_fall  # noqa: E402

CORNER = "ss_1v7_m40"
SPAN = 3e-6


def main(argv):
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", default=os.path.join(r39_fall.ROOT, "doc", "plots", "buffer_fall.png"))
    ap.add_argument("--jobs", type=int, default=2)
    args = ap.parse_args(argv)
    names = ("before", "design")
    with ThreadPoolExecutor(args.jobs) as pool:
        folders = dict(zip(names, pool.map(lambda n: r39_fall.run(n, CORNER), names)))

    fig, axes = plt.subplots(2, 2, figsize=(8, 4.8), sharex=True, sharey="row")
    titles = {"before": "fourth cut (switched slew boost)", "design": "fold clamps and their mirrors"}
    for col, name in enumerate(names):
        t, w = r39_fall.waves(folders[name])
        idx = [i for i in range(len(t)) if r39_fall.FALL - 0.1e-6 <= t[i] <= r39_fall.FALL + SPAN]
        us = [1e6 * (t[i] - r39_fall.FALL) for i in idx]
        top, bottom = axes[0][col], axes[1][col]
        top.plot(us, [w["out"][i] for i in idx], label="out")
        top.plot(us, [w["vsum"][i] for i in idx], label="vsum")
        bottom.plot(us, [w["f1"][i] for i in idx], label="f1")
        bottom.plot(us, [w["f2"][i] for i in idx], label="f2")
        top.set_title(titles[name], fontsize=9)
        bottom.set_xlabel("time after the 255 -> 0 edge (us)")
        for ax in (top, bottom):
            ax.grid(alpha=0.3)
            ax.tick_params(labelsize=8)
            ax.legend(fontsize=8, loc="upper right")
    axes[0][0].set_ylabel("V")
    axes[1][0].set_ylabel("fold nodes (V)")
    fig.suptitle(f"Full-scale fall at {CORNER}, 100 kOhm || 50 pF (dev/r39_fall.py)", fontsize=9)
    fig.tight_layout()
    fig.savefig(args.out, dpi=80)
    print(f"{args.out}: {os.path.getsize(args.out)} bytes")


if __name__ == "__main__":
    main(sys.argv[1:])
