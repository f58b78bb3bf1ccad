"""Development script: each bench's price in core-minutes from the run folders of a sign-off run."""
import os
import sys
from collections import defaultdict


def run_seconds(folder):
    """From the folder's first file to its last: one single-threaded simulation and its post."""
    times = [os.path.getmtime(os.path.join(folder, f)) for f in os.listdir(folder)
             if os.path.isfile(os.path.join(folder, f))]
    if not times:
        raise SystemExit(f"{folder}: no files")
    return max(times) - min(times)


def prices(spec):
    table = defaultdict(lambda: [0, 0.0])
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        for run in sorted(os.listdir(path)):
            folder = os.path.join(path, run)
            if os.path.isdir(folder):
                table[bench][0] += 1
                table[bench][1] += run_seconds(folder)
    return table


def main(argv):
    if not argv:
        raise SystemExit("usage: python3 dev/bench_prices.py SPEC_FOLDER [SPEC_FOLDER ...]")
    total = 0.0
    print("| bench | runs | core-minutes |")
    print("|---|---|---|")
    for spec in argv:
        for bench, (runs, seconds) in sorted(prices(spec).items(), key=lambda kv: -kv[1][1]):
            total += seconds
            print(f"| {bench} | {runs} | {seconds / 60:.1f} |")
    print(f"| all | | {total / 60:.1f} |")


if __name__ == "__main__":
    main(sys.argv[1:])
