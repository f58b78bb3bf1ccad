"""Table of the crossings run: crossing, bench, row, figure, met or not."""

import re
import sys

ROW = re.compile(r"^row (\S+), (.+?) on the (\S+): (\S+) (\S*) ?\((.*)\) at (\S+)(.*)$")
# a row some of whose runs gave no value: signoff names each such run and its reason
UNMEASURED = re.compile(r"^row (\S+), not measured: (.*)$")


def main(argv):
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as f:
            lines = f.read().splitlines()
    except OSError as e:
        print(f"crossings: cannot read {argv[0]}: {e.strerror}", file=sys.stderr)
        return 1
    rows = []
    for line in lines:
        if not line.startswith("row "):
            continue
        u = UNMEASURED.match(line)
        if u:
            rows.append(("(several)", u.group(1), "none", "", "not measured: " + u.group(2)))
            continue
        m = ROW.match(line)
        if not m:
            print(f"crossings: unparsed line {line!r}", file=sys.stderr)
            return 1
        name, status, netlist, value, unit, limit, where, rest = m.groups()
        rows.append((where, name, f"{value} {unit}".strip(), limit, status + rest))
    if not rows:
        print("crossings: no row in the log", file=sys.stderr)
        return 1
    print("| crossing | row | figure | limit | status |")
    print("|---|---|---|---|---|")
    for where, name, value, limit, status in sorted(rows):
        print(f"| {where} | {name} | {value} | {limit} | {status} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
