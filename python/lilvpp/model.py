# ==============================================================================
# model.py                       Block runs, fits and the model's wake
# ==============================================================================
"""The model bench: block runs at the corner, the fit of the model's parameters, and the model's wake
against the transistors'.

Run by signoff as a command bench from the project's root:
    PYTHONPATH=python python3 -m lilvpp.model
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from lilvpp.measure import MeasureError, average, band_entry, edges, number, read_wrdata

ROOT = Path(__file__).resolve().parents[2]

# Order of the parameter file, as the model reads it
PARAMETERS = ["vdd", "c_res", "r_div", "r_clamp", "i_static", "g_event", "v_drop", "v_first", "k_vdd",
              "q_vdd_fire", "q_vdd_skip", "q_vpp_skip", "k_div", "v_ref", "v_offset", "t_compare", "t_decide",
              "t_transfer"]

# Printed figure of each parameter: name and scale from SI
FIGURES = {
    "vdd": ("vdd_v", 1.0), "c_res": ("c_res_pf", 1e12), "r_div": ("r_div_mohm", 1e-6),
    "r_clamp": ("r_clamp_ohm", 1.0), "i_static": ("i_static_ua", 1e6), "g_event": ("g_event_pf", 1e12),
    "v_drop": ("v_drop_v", 1.0), "v_first": ("v_first_v", 1.0), "k_vdd": ("k_vdd", 1.0),
    "q_vdd_fire": ("q_vdd_fire_pc", 1e12), "q_vdd_skip": ("q_vdd_skip_pc", 1e12),
    "q_vpp_skip": ("q_vpp_skip_fc", 1e15), "k_div": ("k_div", 1.0), "v_ref": ("v_ref_v", 1.0),
    "v_offset": ("v_offset_mv", 1e3), "t_compare": ("t_compare_ns", 1e9),
    "t_decide": ("t_decide_ns", 1e9), "t_transfer": ("t_transfer_ns", 1e9),
}

PUMP_COLUMNS = ["clk", "cmpck", "ipp1", "idd1", "ipp2", "idd2"]
LOOP_VALUES = ["r_div", "k_div", "v_ref", "c_res", "v_trip", "t_decide", "i_static"]

# Pump deck: EN rise, fired slots from it, the slots taken as steady events and as skipped slots
ENABLE = 0.3e-6
FIRED = 10
STEADY = 4
SKIPPED = (12, 14)
CLAMP = (0.15e-6, 0.25e-6, 0.02)   # window and voltage across the clamp before EN

WAKE_START = 0.6e-6     # EN rise in the wake bench
BAND = (1.14, 1.26, 100e-9)


# ==============================================================================
# Decks and runs
# ==============================================================================

def deck_text(template, header, netlist):
    """The deck with its includes of the project's cells replaced by signoff's header and netlist."""
    lines = Path(template).read_text().splitlines()
    include = re.compile(r"\s*\.include\s+(\.\./)+cells/\S+\.spice\s*$", re.IGNORECASE)
    kept = [line for line in lines if not include.match(line)]
    if len(kept) == len(lines):
        raise MeasureError(f"{template} includes no cells to replace")
    first = next(n for n, line in enumerate(lines) if include.match(line))
    return "\n".join(lines[:first] + [f".include {header}", f".include {netlist}"]
                     + [line for line in lines[first:] if not include.match(line)]) + "\n"


def run_ngspice(name, text, folder, log):
    """Runs one deck in its own folder, appends its output to the bench's log and returns the output."""
    work = Path(folder) / name
    work.mkdir(parents=True, exist_ok=True)
    (work / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(log, "a") as handle:
        handle.write(f"* {name}\n{output}\n")
    for line in output.splitlines():
        if line.startswith("ngspice CPU time"):
            print(f"{name}: {line}")
    if result.returncode != 0:
        raise MeasureError(f"ngspice {name} ended with code {result.returncode}")
    # A stopped transient still runs the rest of the control block.
    for sign in ["simulation(s) aborted", "Timestep too small", "failed!"]:
        if sign in output:
            raise MeasureError(f"ngspice {name}: {sign}")
    if "ngspice CPU time" not in output:
        raise MeasureError(f"ngspice {name} did not reach the end of its control block")
    return output, work


def printed_values(text, names):
    """Values that a run printed as 'name = number'; a name printed with no number, or not at all, fails."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if match and match[1] in names:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise MeasureError(f"{match[1]} printed as {match[2]!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"no value printed for {', '.join(missing)}")
    for name, value in found.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
    return found


# ==============================================================================
# Measurements
# ==============================================================================

def window_charge(time, current, start, stop):
    """Charge that the current carries over [start, stop]."""
    return average(time, current, start, stop) * (stop - start)


def centroid(time, current, start, stop):
    """Time of the centre of the positive charge in [start, stop], from start."""
    moment = charge = 0.0
    for n in range(1, len(time)):
        left, right = max(time[n - 1], start), min(time[n], stop)
        if right <= left:
            continue
        value = max(0.5 * (current[n - 1] + current[n]), 0.0) * (right - left)
        moment += value * (0.5 * (left + right) - start)
        charge += value
    if charge <= 0:
        raise MeasureError(f"no positive charge between {start:g} and {stop:g} s")
    return moment / charge


def line_fit(x, y):
    """Least-squares straight line: slope, intercept and the largest residual."""
    if len(x) != len(y) or len(x) < 2:
        raise MeasureError(f"a line needs two points or more, not {len(x)}")
    mean_x, mean_y = sum(x) / len(x), sum(y) / len(y)
    spread = sum((value - mean_x) ** 2 for value in x)
    if spread == 0:
        raise MeasureError("every point of the line has the same abscissa")
    slope = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y)) / spread
    intercept = mean_y - slope * mean_x
    return slope, intercept, max(abs(b - slope * a - intercept) for a, b in zip(x, y))


def slot_edges(time, clk, vdd, after):
    """CLK edges, both directions, after the given moment, in time order."""
    found = sorted(moment for moment in edges(time, clk, vdd / 2) + edges(time, clk, vdd / 2, rising=False)
                   if moment > after)
    if len(found) < 2:
        raise MeasureError(f"{len(found)} CLK edges after {after:g} s")
    return found


def pump_fit(time, values, vdd, levels):
    """Charge, VDD charge and timing of the events from the pump deck's record.

    Slots run from one CLK edge to the next. The first FIRED slots after EN are fired events: the first of
    branch A, the first of B, and at the end STEADY steady events. The slots SKIPPED are skipped slots with no
    refill in them. Returns the parameters and the measured charges per level."""
    bounds = slot_edges(time, values["clk"], vdd, ENABLE)
    slots = list(zip(bounds, bounds[1:]))
    if len(slots) < SKIPPED[1]:
        raise MeasureError(f"{len(slots)} slots after EN, {SKIPPED[1]} needed")
    steady = slots[FIRED - STEADY:FIRED]
    skipped = slots[SKIPPED[0]:SKIPPED[1]]
    measured = []
    for k, level in enumerate(levels, 1):
        delivered = [window_charge(time, values[f"ipp{k}"], *slot) for slot in slots[:FIRED]]
        drawn = [-window_charge(time, values[f"idd{k}"], *slot) for slot in steady]
        q_steady = sum(delivered[-STEADY:]) / STEADY
        if q_steady <= 0:
            raise MeasureError(f"no charge delivered at VPP = {level:.3f} V")
        measured.append({"vpp": level, "q": q_steady, "q_first": delivered[:2], "q_vdd": sum(drawn) / STEADY,
                         "slots": delivered,
                         "q_vdd_skip": -sum(window_charge(time, values[f"idd{k}"], *slot) for slot in skipped) / len(skipped),
                         "q_vpp_skip": -sum(window_charge(time, values[f"ipp{k}"], *slot) for slot in skipped) / len(skipped)})

    # Q = g_event (2 VDD - v_drop - VPP)
    slope, intercept, residual = line_fit([m["vpp"] for m in measured], [m["q"] for m in measured])
    if slope >= 0:
        raise MeasureError(f"the charge per event rises with VPP ({slope:.3e} C/V)")
    g_event = -slope
    v_drop = 2 * vdd - intercept / g_event

    # first event of each branch: its flying node short of the refilled level
    shortfall = [(m["q"] - first) / g_event for m in measured for first in m["q_first"]]
    v_first = sum(shortfall) / len(shortfall)

    # VDD charge of a fired event = q_vdd_fire + k_vdd Q
    k_vdd, q_vdd_fire, _ = line_fit([m["q"] for m in measured], [m["q_vdd"] for m in measured])

    # timing from the generator at the first level
    rises = edges(time, values["cmpck"], vdd / 2)
    compare = []
    for start, stop in steady:
        inside = [moment for moment in rises if start < moment < stop]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} comparator clock rises in the slot from {start:g} s")
        compare.append(inside[0] - start)
    transfer = [centroid(time, values[f"ipp{k}"], start, stop) for k in range(1, len(levels) + 1) for start, stop in steady]

    # clamp: the current that it passes with VPP held below VDD
    clamp = average(time, values["ipp1"], CLAMP[0], CLAMP[1])
    if clamp <= 0:
        raise MeasureError(f"the clamp passed {clamp:g} A towards VDD")

    params = {"g_event": g_event, "v_drop": v_drop, "v_first": v_first, "k_vdd": k_vdd, "q_vdd_fire": q_vdd_fire,
              "q_vdd_skip": sum(m["q_vdd_skip"] for m in measured) / len(measured),
              "q_vpp_skip": sum(m["q_vpp_skip"] for m in measured) / len(measured),
              "t_compare": sum(compare) / len(compare), "t_transfer": sum(transfer) / len(transfer),
              "r_clamp": CLAMP[2] / clamp}
    return params, measured, residual


def loop_fit(loop):
    """Divider and comparator: the trip referred to VPP, (v_ref + v_offset) / k_div, splits into the divider's
    ratio and the comparator's offset at its input."""
    return {"r_div": loop["r_div"], "k_div": loop["k_div"], "v_ref": loop["v_ref"], "c_res": loop["c_res"],
            "v_offset": loop["v_trip"] * loop["k_div"] - loop["v_ref"], "t_decide": loop["t_decide"],
            "i_static": loop["i_static"]}


def write_params(path, params, source):
    with open(path, "w") as handle:
        handle.write(f"# Parameters of lilvpp_model, SI units, fitted by lilvpp.model from {source}\n")
        for name in PARAMETERS:
            handle.write(f"{name} {params[name]:.6e}\n")


# ==============================================================================
# Wakes
# ==============================================================================

def model_wake(folder, params_path):
    """Band entry of the model's wake, from EN, in seconds."""
    work = Path(folder) / "model"
    work.mkdir(parents=True, exist_ok=True)
    # every block of the model, as the records and the ctrl bench take them
    sources = sorted(str(path) for path in (ROOT / "model").glob("*.sv")) + [str(ROOT / "benches/model/wake_tb.sv")]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(work / "wake_tb.vvp")] + sources,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed: {compiled.stderr.strip()}")
    record = work / "wake_model.txt"
    result = subprocess.run(["vvp", "-n", str(work / "wake_tb.vvp"), f"+params={params_path}", f"+record={record}"],
                            capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if line.startswith("wake_tb:"):
            print(line)
    if result.returncode != 0 or "wake_tb:" not in result.stdout:
        raise MeasureError(f"the model's wake failed: {result.stderr.strip() or result.stdout.strip()}")
    time, values = read_wrdata(str(record), ["vpp"])
    entry = band_entry(time, values["vpp"], WAKE_START, *BAND)
    if entry is None:
        raise MeasureError(f"the model never entered the band; last value {values['vpp'][-1]:.4f} V")
    return entry - WAKE_START


def transistor_wake(folder, header, netlist, log):
    """Band entry of the transistors' wake, from the wake bench and its own measurement, in seconds."""
    _, work = run_ngspice("wake", deck_text(ROOT / "benches/wake.sp", header, netlist), folder, log)
    environment = dict(os.environ, SIGNOFF_DIR=str(work), PYTHONPATH=str(ROOT / "python"))
    result = subprocess.run([sys.executable, "-m", "lilvpp.measure", "pump", "wake.txt", "--start", "0.6u",
                             "--settle", "100n"], cwd=ROOT, env=environment, capture_output=True, text=True)
    with open(log, "a") as handle:
        handle.write(f"* wake measurement\n{result.stdout}{result.stderr}\n")
    if result.returncode != 0:
        raise MeasureError(f"the wake measurement failed: {(result.stderr or result.stdout).strip()}")
    return printed_values(result.stdout, ["wake_us"])["wake_us"] * 1e-6


# ==============================================================================
# Bench
# ==============================================================================

def setting(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def bench():
    folder = Path(setting("SIGNOFF_DIR"))
    header, netlist = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")
    vdd = number(setting("SIGNOFF_VDD"))
    log = folder / "run.log"
    log.write_text("")

    # The pump is drawn, so its netlist must be the extracted one.
    text = Path(netlist).read_text()
    if not re.search(r"^\* pump, extracted", text, re.MULTILINE):
        raise MeasureError(f"{netlist} holds no extracted pump")
    print("pump netlist: extracted")

    levels = [vdd, 1.2]
    output, work = run_ngspice("pump", deck_text(ROOT / "benches/model/pump.sp", header, netlist), folder, log)
    time, values = read_wrdata(str(work / "pump.txt"), PUMP_COLUMNS)
    params, measured, residual = pump_fit(time, values, vdd, levels)

    output, _ = run_ngspice("loop", deck_text(ROOT / "benches/model/loop.sp", header, netlist), folder, log)
    loop = printed_values(output, LOOP_VALUES)
    for name, value in loop.items():
        if value <= 0:
            raise MeasureError(f"{name} is {value:g}")
    params.update(loop_fit(loop))
    params["vdd"] = vdd

    params_path = folder / "model_params.txt"
    write_params(params_path, params, f"the block runs at corner {os.environ.get('SIGNOFF_CORNER', '?')}")
    model = model_wake(folder, params_path)
    transistor = transistor_wake(folder, header, netlist, log)

    print(f"wake_error_pct = {100 * abs(model - transistor) / transistor:.3f}")
    print(f"wake_model_us = {model * 1e6:.4f}")
    print(f"wake_transistor_us = {transistor * 1e6:.4f}")
    for name in PARAMETERS:
        figure, scale = FIGURES[name]
        print(f"{figure} = {params[name] * scale:.5g}")
    for m in measured:
        print(f"q_event_{1000 * m['vpp']:.0f}mv_pc = {m['q'] * 1e12:.4f}")
    print(f"v_trip_v = {loop['v_trip']:.5g}")
    return 0


def main():
    try:
        return bench()
    except (MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
