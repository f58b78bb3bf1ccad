"""Convergence record: the judging benches' figures at reltol 1e-5 against 1e-6."""

import glob
import os
import sys

from elver.measure import LSB_V
from elver.summary import figures

# figure name endings and the most each may move, in its own unit
BOUNDS = (("_lsb", 0.02), ("_mv", 0.02), ("_v", 0.02 * LSB_V))


def collect(out_dir):
    found = {}
    for run in sorted(glob.glob(os.path.join(out_dir, "spec", "*", "*"))):
        if not os.path.isdir(run):
            continue
        bench, where = run.split(os.sep)[-2:]
        for name, value in figures(run):
            found[(bench, where, name)] = float(value)
    return found


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    coarse, fine = (collect(d) for d in argv)
    if not coarse or not fine:
        print("convergence: a run folder holds no figure", file=sys.stderr)
        return 1
    missing = sorted(set(coarse) ^ set(fine))
    worst = 0
    print(f"{'bench':<10} {'where':<24} {'figure':<22} {'reltol 1e-5':>14} {'reltol 1e-6':>14} {'moves':>12}")
    for key in sorted(set(coarse) & set(fine)):
        a, b = coarse[key], fine[key]
        bound = next((lim for end, lim in BOUNDS if key[2].endswith(end)), None)
        flag = ""
        if bound is not None and abs(a - b) >= bound:
            flag, worst = "  over", worst + 1
        print(f"{key[0]:<10} {key[1]:<24} {key[2]:<22} {a:>14.6g} {b:>14.6g} {a - b:>12.3g}{flag}")
    for key in missing:
        print(f"missing on one side: {' '.join(key)}")
    print(f"{worst} figures move by the bound or more; {len(missing)} missing")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
