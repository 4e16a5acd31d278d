# ==============================================================================
# cputime.py                     CPU time of each bench's ngspice runs
# ==============================================================================

import re
import sys
from collections import defaultdict
from pathlib import Path

PATTERN = re.compile(r"Total analysis time \(seconds\) = ([\d.eE+-]+)")


def main(argv=None):
    root = Path((argv or sys.argv[1:] or ["build/signoff"])[0])
    totals, runs, untimed = defaultdict(float), defaultdict(int), defaultdict(int)
    for log in sorted(root.glob("*/spec/*/*/*.log")):
        if log.name not in ("run.log", "command.log") and not log.name.startswith("sim"):
            continue
        bench = f"{log.parts[-5]}/{log.parts[-3]}"
        times = [float(value) for value in PATTERN.findall(log.read_text(errors="replace"))]
        if times:
            totals[bench] += sum(times)
            runs[bench] += 1
        elif log.name == "run.log":
            untimed[bench] += 1
    if not totals and not untimed:
        print(f"cputime: no ngspice logs under {root}")
        return 1
    for bench in sorted(set(totals) | set(untimed)):
        note = f", {untimed[bench]} runs without a time line" if untimed[bench] else ""
        print(f"{bench:40s} {totals[bench]:9.1f} s in {runs[bench]} runs{note}")
    print(f"{'total':40s} {sum(totals.values()):9.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
