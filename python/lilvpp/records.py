# ==============================================================================
# records.py                   Long records of the model in Icarus
# ==============================================================================
"""Records too long for transistors, run on the real-number model in Icarus and measured here.

    python3 -m lilvpp.records load  --out build/records/load  [--params FILE]
    python3 -m lilvpp.records steps --out build/records/steps [--params FILE]

Exit status 1 means a figure outside 1.14 to 1.26 V, written out all the same; 2 means a failed run or record.
"""

import argparse
import hashlib
import math
import subprocess
import sys
from pathlib import Path

from .measure import MeasureError, average, band_entry, extremes, number

ROOT = Path(__file__).resolve().parents[2]
MODEL = ROOT / "model" / "lilvpp_model.sv"
BENCHES = ROOT / "benches" / "records"
HEADER = "# time_ns vpp_v i_load_a q_supply_c fired skipped"
END = "# end"
BAND = (1.14, 1.26)
LOADS_UA = (0, 5, 10, 20, 30, 40, 50)
TABLE_COLUMNS = ["load_ua", "mean_v", "low_v", "high_v", "ripple_mv", "drift_mv", "fired_per_s", "idd_ua",
                 "eff_pct", "in_band"]


class RecordError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading a record
# ------------------------------------------------------------------------------

def read_record(path):
    """Columns of a record that a testbench in benches/records wrote, with its '# name value' lines.

    The record must start with its header and end with its end line, so a run cut short fails."""
    path = Path(path)
    if not path.exists():
        raise RecordError(f"no record {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != HEADER:
        raise RecordError(f"{path}: first line is not {HEADER!r}")
    if lines[-1].strip() != END:
        raise RecordError(f"{path}: no {END!r} line, so the run did not finish")
    record = {"time": [], "vpp": [], "load": [], "charge": [], "fired": [], "skipped": [], "meta": {}}
    for count, line in enumerate(lines[1:-1], 2):
        words = line.split()
        if not words:
            continue
        if words[0] == "#":
            if len(words) != 3:
                raise RecordError(f"{path}:{count}: unreadable comment {line!r}")
            try:
                record["meta"][words[1]] = float(words[2])
            except ValueError:
                raise RecordError(f"{path}:{count}: unreadable value in {line!r}") from None
            continue
        if len(words) != 6:
            raise RecordError(f"{path}:{count}: {len(words)} fields, expected 6")
        try:
            moment, vpp, load, charge = (float(word) for word in words[:4])
            fired, skipped = int(words[4]), int(words[5])
        except ValueError:
            raise RecordError(f"{path}:{count}: unreadable line {line!r}") from None
        if not all(math.isfinite(value) for value in (moment, vpp, load, charge)):
            raise RecordError(f"{path}:{count}: value not finite in {line!r}")
        if record["time"]:
            if moment * 1e-9 <= record["time"][-1]:
                raise RecordError(f"{path}:{count}: time does not advance")
            if fired < record["fired"][-1] or skipped < record["skipped"][-1]:
                raise RecordError(f"{path}:{count}: an event count falls")
        record["time"].append(moment * 1e-9)
        for name, value in (("vpp", vpp), ("load", load), ("charge", charge), ("fired", fired),
                            ("skipped", skipped)):
            record[name].append(value)
    if len(record["time"]) < 3:
        raise RecordError(f"{path}: fewer than three samples")
    return record


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def regulation(time, vpp, start, stop):
    """Mean, lowest, highest and ripple of VPP over [start, stop], and the drift of the mean from the
    first half of the window to the second."""
    if not start < stop:
        raise RecordError(f"empty window {start} to {stop}")
    middle = 0.5 * (start + stop)
    mean = average(time, vpp, start, stop)
    low, high = extremes(time, vpp, start, stop)
    drift = average(time, vpp, middle, stop) - average(time, vpp, start, middle)
    return {"mean": mean, "low": low, "high": high, "ripple": high - low, "drift": drift}


def _ends(time, start, stop):
    """Indices of the first and last samples inside [start, stop]."""
    inside = [n for n, moment in enumerate(time) if start <= moment <= stop]
    if len(inside) < 2:
        raise RecordError(f"fewer than two samples between {start} and {stop}")
    return inside[0], inside[-1]


def rate(time, counts, start, stop):
    """Count per second over the samples inside [start, stop]."""
    first, last = _ends(time, start, stop)
    return (counts[last] - counts[first]) / (time[last] - time[first])


def supply_current(time, charge, start, stop):
    """Average current from the charge drawn over the samples inside [start, stop]."""
    first, last = _ends(time, start, stop)
    current = (charge[last] - charge[first]) / (time[last] - time[first])
    if current <= 0:
        raise RecordError(f"no supply charge drawn between {start} and {stop}")
    return current


def efficiency(vpp, load, vdd, current):
    """VPP output power over VDD power, in percent."""
    if vdd <= 0 or current <= 0:
        raise RecordError(f"VDD {vdd} V and supply current {current} A must be positive")
    return 100 * vpp * load / (vdd * current)


def load_figures(record, vdd):
    """Figures of a constant-load record over its whole window."""
    time = record["time"]
    loads = set(record["load"])
    if len(loads) != 1:
        raise RecordError(f"the load changes within the record: {sorted(loads)}")
    load = loads.pop()
    start, stop = time[0], time[-1]
    figures = regulation(time, record["vpp"], start, stop)
    figures["fired_per_s"] = rate(time, record["fired"], start, stop)
    figures["idd"] = supply_current(time, record["charge"], start, stop)
    figures["eff"] = efficiency(figures["mean"], load, vdd, figures["idd"])
    figures["load"] = load
    figures["in_band"] = BAND[0] <= figures["low"] and figures["high"] <= BAND[1]
    return figures


def step_figures(record, hold=100e-9):
    """Band entry after EN, and the lowest and highest VPP from entry to the end of a stepped-load record."""
    if "enable_ns" not in record["meta"]:
        raise RecordError("the record names no enable_ns")
    enable = record["meta"]["enable_ns"] * 1e-9
    time, vpp = record["time"], record["vpp"]
    entry = band_entry(time, vpp, enable, BAND[0], BAND[1], hold)
    if entry is None:
        return {"entry": None, "low": min(vpp), "high": max(vpp), "in_band": False}
    low, high = extremes(time, vpp, entry)
    figures = {"entry": entry - enable, "low": low, "high": high, "in_band": BAND[0] <= low and high <= BAND[1]}

    # Regulation from the first skipped slot on, as the band entry itself sets the lowest value after entry
    skipped = record["skipped"]
    first = next((n for n in range(1, len(time)) if time[n] >= enable and skipped[n] > skipped[n - 1]), None)
    if first is None:
        raise RecordError("no slot was skipped after EN, so the loop never regulated")
    figures["skip"] = time[first] - enable
    figures["reg_low"], figures["reg_high"] = extremes(time, vpp, time[first])
    return figures


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(command, log):
    with open(log, "a") as handle:
        handle.write("$ " + " ".join(str(word) for word in command) + "\n")
        handle.flush()
        done = subprocess.run([str(word) for word in command], stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise RecordError(f"{command[0]} ended with {done.returncode}, see {log}")


def compile_bench(bench, model, out):
    if not model.exists():
        raise RecordError(f"no model {model}")
    executable = out / f"{bench}.vvp"
    # The model's blocks are found as library modules beside its top file
    run(["iverilog", "-g2012", "-y", model.parent, "-Y", ".sv", "-o", executable, BENCHES / f"{bench}.sv", model],
        out / "run.log")
    return executable


def plusargs(params):
    if params is None:
        return []
    if not Path(params).exists():
        raise RecordError(f"no parameter file {params}")
    return [f"+params={Path(params).resolve()}"]


def parameters_text(params):
    return f"parameters {params}" if params else "the model's built-in defaults"


def model_text(model):
    """The model's top file and a digest of every file beside it, so a record names the model it ran."""
    digest = hashlib.sha256()
    for path in sorted(Path(model).parent.glob("*.sv")):
        digest.update(path.name.encode() + b"\0" + path.read_bytes())
    return f"{Path(model).name} (model/*.sv sha256 {digest.hexdigest()[:12]})"


def report(out, text):
    """Prints the figures and keeps them beside the records."""
    (out / "summary.txt").write_text("\n".join(text) + "\n")
    print("\n".join(text))


def load_command(args):
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "run.log").write_text("")
    executable = compile_bench("rec_load", Path(args.model), out)
    loads = [float(value) for value in args.loads.split(",")]
    rows = []
    for load in loads:
        record_path = out / f"load_{load:g}ua.txt"
        run(["vvp", "-n", executable, f"+load_ua={load:g}", f"+out={record_path}",
             f"+settle_us={number(args.settle) * 1e6:g}", f"+window_us={number(args.window) * 1e6:g}",
             *plusargs(args.params)], out / "run.log")
        figures = load_figures(read_record(record_path), args.vdd)
        rows.append([load, figures["mean"], figures["low"], figures["high"], 1e3 * figures["ripple"],
                     1e3 * figures["drift"], figures["fired_per_s"], 1e6 * figures["idd"], figures["eff"],
                     int(figures["in_band"])])

    source = (f"# lilvpp.records load on {model_text(args.model)}, {parameters_text(args.params)}, VDD {args.vdd:g} V, "
              f"settled {args.settle} then {args.window} window")
    lines = [source, ",".join(TABLE_COLUMNS)]
    lines += [",".join(f"{value:.6g}" for value in row) for row in rows]
    (out / "load.csv").write_text("\n".join(lines) + "\n")

    text = [source[2:],
            f"{'load_ua':>8} {'mean_v':>9} {'low_v':>9} {'high_v':>9} {'ripple_mv':>10} {'drift_mv':>9} "
            f"{'fired_per_s':>12} {'idd_ua':>9} {'eff_pct':>8}  band"]
    for row in rows:
        text.append(f"{row[0]:8g} {row[1]:9.5f} {row[2]:9.5f} {row[3]:9.5f} {row[4]:10.2f} {row[5]:9.3f} "
                    f"{row[6]:12.4g} {row[7]:9.3f} {row[8]:8.2f}  {'in' if row[9] else 'MISS'}")
    report(out, text)
    return 0 if all(row[9] for row in rows) else 1


def steps_command(args):
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "run.log").write_text("")
    executable = compile_bench("rec_steps", Path(args.model), out)
    record_path = out / "steps.txt"
    run(["vvp", "-n", executable, f"+out={record_path}", f"+high_ua={args.high:g}", f"+low_ua={args.low:g}",
         f"+period_us={number(args.period) * 1e6:g}", f"+run_us={number(args.length) * 1e6:g}",
         *plusargs(args.params)], out / "run.log")
    figures = step_figures(read_record(record_path))
    text = [f"lilvpp.records steps on {model_text(args.model)}, {parameters_text(args.params)}, load {args.low:g} and "
            f"{args.high:g} uA every {args.period} for {args.length}"]
    if figures["entry"] is None:
        text.append(f"entry_us      = none, VPP never enters {BAND[0]} to {BAND[1]} V")
    else:
        text.append(f"entry_us      = {figures['entry'] * 1e6:.4f}")
    text.append(f"vpp_min_v     = {figures['low']:.5f}")
    text.append(f"vpp_max_v     = {figures['high']:.5f}")
    if figures["entry"] is not None:
        text.append(f"skip_us       = {figures['skip'] * 1e6:.4f}")
        text.append(f"vpp_reg_min_v = {figures['reg_low']:.5f}")
        text.append(f"vpp_reg_max_v = {figures['reg_high']:.5f}")
    text.append(f"in_band       = {'yes' if figures['in_band'] else 'no, MISS'}")
    report(out, text)
    return 0 if figures["in_band"] else 1


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True)
    load = commands.add_parser("load", help="VPP, events, supply current and efficiency at each load")
    load.add_argument("--loads", default=",".join(str(value) for value in LOADS_UA), help="loads in uA")
    load.add_argument("--settle", default="100u", help="time from EN to the window")
    load.add_argument("--window", default="200u")
    load.add_argument("--vdd", type=float, default=1.0, help="VDD of the parameters' corner, for the efficiency")
    steps = commands.add_parser("steps", help="VPP with the load stepping")
    steps.add_argument("--high", type=float, default=50.0, help="uA")
    steps.add_argument("--low", type=float, default=0.0, help="uA")
    steps.add_argument("--period", default="100u", help="time between load steps")
    steps.add_argument("--length", default="1m", help="run time after EN")
    for command in (load, steps):
        command.add_argument("--out", required=True, help="folder for the records and the log")
        command.add_argument("--params", help="parameter file for the model (+params=); default its own")
        command.add_argument("--model", default=str(MODEL))
    args = parser.parse_args(argv)
    try:
        return load_command(args) if args.command == "load" else steps_command(args)
    except (RecordError, MeasureError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
