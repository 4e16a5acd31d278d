# ==============================================================================
# plots.py                    Datasheet plots of the system bench
# ==============================================================================
"""python3 -m lilvpp.plots RUN_FOLDER OUT_FOLDER: VPP, wordline and matchline plots from system.txt."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .measure import MeasureError, read_wrdata  # noqa: E402


def main(argv=None):
    args = argv or sys.argv[1:]
    if len(args) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    run, out = Path(args[0]), Path(args[1])
    try:
        time, values = read_wrdata(str(run / "system.txt"), ["vpp", "wl", "ml", "match", "up"])
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    micro = [moment * 1e6 for moment in time]

    # VPP over the whole run
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    axis.plot(micro, values["vpp"], linewidth=0.8)
    for level in (1.14, 1.26):
        axis.axhline(level, color="grey", linestyle="--", linewidth=0.6)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VPP (V)")
    axis.set_title(f"VPP, system bench ({run.name})")
    figure.tight_layout()
    figure.savefig(out / "system_vpp.png")
    plt.close(figure)

    # Wordline and matchline over the memory cycle, from 1.5 ns before the
    # wordline first rises
    rise = next((moment for moment, level in zip(time, values["wl"]) if level > 0.6), None)
    if rise is None:
        print(f"plots: the wordline never rises in {run}", file=sys.stderr)
        return 1
    start = rise - 1.5e-9
    window = [n for n, moment in enumerate(time) if start <= moment <= start + 14e-9]
    nano = [(time[n] - start) * 1e9 for n in window]
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    for name, label in (("wl", "WL"), ("ml", "matchline"), ("match", "MATCH")):
        axis.plot(nano, [values[name][n] for n in window], label=label, linewidth=0.9)
    axis.set_xlabel(f"time from {start * 1e6:.3f} us (ns)")
    axis.set_ylabel("V")
    axis.set_title(f"Write, match and one-bit mismatch ({run.name})")
    axis.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "system_wl_ml.png")
    plt.close(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main())
