# ==============================================================================
# bounds.py                  Bounds on figures of benches without rows
# ==============================================================================
"""Holds figures that a bench's post script printed against a bound, at every corner run.

    python3 -m lilvpp.bounds build/signoff/recover/spec/recover --corners tt,slow --max clock_us=3 --max load_us=3
"""

import argparse
import os
import re
import sys

from lilvpp.measure import MeasureError, named_numbers, number


def read_figures(path):
    """Figures printed as 'name = number' in one post log."""
    if not os.path.exists(path):
        raise MeasureError(f"no post log {path}")
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
            if match:
                figures[match[1]] = number(match[2])
    return figures


def judge(folder, corners, bounds):
    """Lines of the verdict and the count of misses. A corner without its log or figure is a miss."""
    lines, misses = [], 0
    for corner in corners:
        try:
            figures = read_figures(os.path.join(folder, corner, "post.log"))
        except MeasureError as error:
            lines.append(f"miss {corner}: {error}")
            misses += 1
            continue
        for name, limit in bounds:
            if name not in figures:
                lines.append(f"miss {corner}: no figure {name}")
                misses += 1
            elif figures[name] > limit:
                lines.append(f"miss {corner}: {name} = {figures[name]:g}, over {limit:g}")
                misses += 1
            else:
                lines.append(f"met  {corner}: {name} = {figures[name]:g}, at most {limit:g}")
    return lines, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("folder", help="a bench's folder of runs, one a corner")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--max", action="append", required=True, help="NAME=LIMIT")
    args = parser.parse_args(argv)
    try:
        bounds = named_numbers(args.max, "--max takes NAME=LIMIT")
    except MeasureError as error:
        print(f"bounds: {error}", file=sys.stderr)
        return 2
    lines, misses = judge(args.folder, args.corners.split(","), bounds)
    print("\n".join(lines))
    print(f"{len(lines) - misses} passed, {misses} failed")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
