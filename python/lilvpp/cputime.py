# ==============================================================================
# cputime.py                     CPU time of each bench's ngspice runs
# ==============================================================================
# Each bench with a .control block prints two lines at its end: ngspice's
# "Total analysis time", which is the elapsed time of the analysis and grows
# when more runs than cores share the machine, and "ngspice CPU time", which
# the deck reads from /proc. Benches without a .control block (row, trip,
# wmargin) print only the first, at batch mode's end. Both are summed for each
# bench, and a run that printed neither is counted as such. The reruns of a
# planted fault are listed apart. The charged time of a run is its CPU time,
# or its elapsed time where it printed no CPU line, and the charged total is
# held against the CI budget.

import re
import sys
from collections import defaultdict
from pathlib import Path

ELAPSED = re.compile(r"Total analysis time \(seconds\) = ([\d.eE+-]+)")
CPU = re.compile(r"ngspice CPU time \(seconds\) = ([\d.eE+-]+)")


def read(root):
    """{bench: [cpu seconds, elapsed seconds, runs, runs with a CPU line, runs with no time, charged seconds]}"""
    benches = defaultdict(lambda: [0.0, 0.0, 0, 0, 0, 0.0])
    root = Path(root)
    logs = [(log, f"{log.parts[-5]}/{log.parts[-3]}") for log in root.glob("*/spec/*/*/run.log")]
    # A planted fault's reruns: CONFIG/faults/FAULT/run/spec/BENCH/POINT/run.log
    logs += [(log, f"{log.parts[-8]}/{log.parts[-3]} (fault {log.parts[-6]})")
             for log in root.glob("*/faults/*/run/spec/*/*/run.log")]
    for log, bench in sorted(logs):
        text = log.read_text(errors="replace")
        cpu = [float(value) for value in CPU.findall(text)]
        elapsed = [float(value) for value in ELAPSED.findall(text)]
        entry = benches[bench]
        entry[0] += sum(cpu)
        entry[1] += sum(elapsed)
        entry[2] += 1
        entry[3] += bool(cpu)
        entry[4] += not cpu and not elapsed
        entry[5] += sum(cpu) if cpu else sum(elapsed)
    return benches


BUDGET = 9000.0


def main(argv=None):
    root = Path((argv or sys.argv[1:] or ["build/signoff"])[0])
    benches = read(root)
    if not benches:
        print(f"cputime: no ngspice logs under {root}")
        return 1
    width = max(len(bench) for bench in benches)
    print(f"{'bench':{width}s} {'CPU s':>9s} {'elapsed s':>10s}  runs")
    for bench, (cpu, elapsed, runs, with_cpu, untimed, _) in sorted(benches.items()):
        notes = []
        if with_cpu < runs - untimed:
            notes.append(f"{runs - untimed - with_cpu} without a CPU line")
        if untimed:
            notes.append(f"{untimed} without any time line")
        cpu_text = f"{cpu:9.1f}" if with_cpu else f"{'-':>9s}"
        print(f"{bench:{width}s} {cpu_text} {elapsed:10.1f}  {runs}" + (f" ({', '.join(notes)})" if notes else ""))
    print(f"{'total':{width}s} {sum(entry[0] for entry in benches.values()):9.1f} "
          f"{sum(entry[1] for entry in benches.values()):10.1f}")
    charged = sum(entry[5] for entry in benches.values())
    verdict = "within" if charged <= BUDGET else "over"
    print(f"charged time {charged:.0f} s (CPU, or elapsed where a run printed no CPU line), "
          f"{verdict} the CI budget of {BUDGET:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
