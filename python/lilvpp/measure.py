# ==============================================================================
# measure.py                 Wake, band, ripple and sigma measurements
# ==============================================================================
"""Figures read from the waveforms that the benches write with wrdata.

Run as a bench's post script:
    python3 -m lilvpp.measure band FILE --signal vpp --start 0.2u --low 1.14 --high 1.26 --prefix wake
    python3 -m lilvpp.measure sigma FILE
"""

import argparse
import math
import os
import re
import statistics
import sys

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class MeasureError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)\s*", str(text))
    if not match:
        raise MeasureError(f"not a number: {text!r}")
    return float(match[1]) * SCALES[match[2]]


def named_numbers(items, usage):
    """NAME=NUMBER arguments as (name, value) pairs."""
    pairs = []
    for item in items:
        name, _, value = item.partition("=")
        if not name or not value:
            raise MeasureError(f"{usage}, not {item!r}")
        pairs.append((name, number(value)))
    return pairs


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file holding the named vectors, in that order: time and one list a name."""
    if not os.path.exists(path):
        raise MeasureError(f"no waveform file {path}")
    time, values = [], {name: [] for name in names}
    with open(path) as handle:
        for count, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2 * len(names):
                raise MeasureError(f"{path}:{count}: {len(words)} columns, expected {2 * len(names)} for {names}")
            try:
                row = [float(word) for word in words]
            except ValueError:
                raise MeasureError(f"{path}:{count}: unreadable line {line.strip()!r}") from None
            if any(math.isnan(value) for value in row):
                raise MeasureError(f"{path}:{count}: NaN in the waveform")
            if time and row[0] < time[-1]:
                raise MeasureError(f"{path}:{count}: time runs backwards")
            time.append(row[0])
            for n, name in enumerate(names):
                values[name].append(row[2 * n + 1])
    if len(time) < 2:
        raise MeasureError(f"{path}: fewer than two points")
    return time, values


def band_entry(time, signal, start, low, high, hold):
    """First time after start from which the signal stays inside [low, high] for at least hold seconds.

    A pass through the band that leaves again before hold is not an entry. Returns None if the signal never enters."""
    if not low < high:
        raise MeasureError(f"band {low} to {high} is empty")
    if start > time[-1]:
        raise MeasureError(f"start {start} is after the end of the record {time[-1]}")
    entry = None
    for n, (moment, value) in enumerate(zip(time, signal)):
        if moment < start:
            continue
        inside = low <= value <= high
        if inside and entry is None:
            entry = moment if n == 0 or time[n - 1] < start else _crossing(time, signal, n, low, high)
        elif not inside:
            entry = None
        if entry is not None and moment - entry >= hold:
            return entry
    return None


def _crossing(time, signal, n, low, high):
    """Time between points n-1 and n at which the signal crossed into the band."""
    before, after = signal[n - 1], signal[n]
    edge = low if before < low else high if before > high else after
    if before == after:
        return time[n]
    share = (edge - before) / (after - before)
    return time[n - 1] + min(max(share, 0.0), 1.0) * (time[n] - time[n - 1])


def extremes(time, signal, start, stop=None):
    """Lowest and highest value in the window [start, stop]."""
    window = [value for moment, value in zip(time, signal) if moment >= start and (stop is None or moment <= stop)]
    if not window:
        raise MeasureError(f"no points between {start} and {stop}")
    return min(window), max(window)


def first_skip(time, decision, level, after):
    """Time of the first fall of the comparator's decision through level after the given moment, so the first
    event that the loop skips. None if every event fired."""
    falls = [moment for moment in edges(time, decision, level, rising=False) if moment > after]
    return falls[0] if falls else None


def ripple(time, signal, start, stop=None):
    low, high = extremes(time, signal, start, stop)
    return high - low


def edges(time, signal, level, rising=True):
    """Times at which the signal crosses level in one direction, interpolated between points."""
    found = []
    for n in range(1, len(time)):
        before, after = signal[n - 1], signal[n]
        if (before < level <= after) if rising else (before > level >= after):
            found.append(time[n - 1] + (level - before) / (after - before) * (time[n] - time[n - 1]))
    return found


def average(time, signal, start, stop):
    """Time average of the signal over [start, stop], by the trapezoid rule with the ends interpolated."""
    if not start < stop:
        raise MeasureError(f"empty window {start} to {stop}")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start} to {stop} lies outside the record {time[0]} to {time[-1]}")
    area = 0.0
    for n in range(1, len(time)):
        left, right = max(time[n - 1], start), min(time[n], stop)
        if right <= left:
            continue
        span = time[n] - time[n - 1]
        at_left = signal[n - 1] + (signal[n] - signal[n - 1]) * (left - time[n - 1]) / span
        at_right = signal[n - 1] + (signal[n] - signal[n - 1]) * (right - time[n - 1]) / span
        area += 0.5 * (at_left + at_right) * (right - left)
    return area / (stop - start)


def cycle_average(time, signal, events, start):
    """Average of the signal between the first and the last event after start, so over whole refresh cycles."""
    inside = [moment for moment in events if moment >= start]
    if len(inside) < 2:
        raise MeasureError(f"{len(inside)} events after {start}: a whole refresh cycle needs two")
    return average(time, signal, inside[0], inside[-1]), len(inside) - 1, inside[-1] - inside[0]


def burst_starts(events, gap, bursts=False):
    """The first event of each burst, where a burst ends at a pause longer than gap. With no such pause,
    every event starts a cycle of its own, as under load; with bursts, where refresh must come in bursts,
    the record then holds a single burst and only its first event is returned."""
    ordered = sorted(events)
    if not any(later - earlier > gap for earlier, later in zip(ordered, ordered[1:])):
        return ordered[:1] if bursts else ordered
    return [moment for n, moment in enumerate(ordered) if n == 0 or moment - ordered[n - 1] > gap]


def values_before(time, signal, moments, lead):
    """The signal at lead seconds before each of the moments."""
    found = []
    for moment in moments:
        target = moment - lead
        if target < time[0]:
            continue
        n = next(n for n in range(1, len(time)) if time[n] >= target)
        span = time[n] - time[n - 1]
        share = (target - time[n - 1]) / span if span else 1.0
        found.append(signal[n - 1] + share * (signal[n] - signal[n - 1]))
    return found


def charge_split(time, current, bounds):
    """Charge carried forward and backward by the current in each window between successive bounds."""
    windows = []
    for left, right in zip(bounds, bounds[1:]):
        forward = backward = 0.0
        for n in range(1, len(time)):
            a, b = max(time[n - 1], left), min(time[n], right)
            if b <= a:
                continue
            span = time[n] - time[n - 1]
            i_a = current[n - 1] + (current[n] - current[n - 1]) * (a - time[n - 1]) / span
            i_b = current[n - 1] + (current[n] - current[n - 1]) * (b - time[n - 1]) / span
            forward += 0.5 * (max(i_a, 0.0) + max(i_b, 0.0)) * (b - a)
            backward += 0.5 * (max(-i_a, 0.0) + max(-i_b, 0.0)) * (b - a)
        windows.append((left, right, forward, backward))
    return windows


def returned_share(windows, floor=0.1):
    """Worst share of charge returned against charge delivered, over the windows that delivered at least
    floor times the largest delivery (skipped events deliver almost nothing)."""
    if not windows:
        raise MeasureError("no event windows")
    largest = max(forward for _, _, forward, _ in windows)
    if largest <= 0:
        raise MeasureError("no window delivered any charge")
    fired = [(backward / forward) for _, _, forward, backward in windows if forward >= floor * largest]
    return max(fired), len(fired)


def settled(time, signal, window):
    """Average of the signal over the last window of the record, and its drift: the change from the window
    before it to the last one, per second."""
    stop = time[-1]
    if not 0 < window <= (stop - time[0]) / 2:
        raise MeasureError(f"window {window} does not fit twice into the record {time[0]} to {stop}")
    last = average(time, signal, stop - window, stop)
    before = average(time, signal, stop - 2 * window, stop - window)
    return last, (last - before) / window


def asymptote(time, signal, window, floor=0.5e-3):
    """Level that the signal tends to, from the averages of the last three windows. A settling first-order
    system gives averages in a geometric series, whose limit is taken. Where the last change is under floor,
    or the series does not shrink, the last average stands. Returns the level, the last average and the
    ratio of the last two changes (None where the last average stands)."""
    stop = time[-1]
    if not 0 < window <= (stop - time[0]) / 3:
        raise MeasureError(f"window {window} does not fit three times into the record {time[0]} to {stop}")
    first, middle, last = (average(time, signal, stop - k * window, stop - (k - 1) * window) for k in (3, 2, 1))
    if abs(last - middle) < floor or middle == first:
        return last, last, None
    ratio = (last - middle) / (middle - first)
    if not 0 < ratio < 1:
        return last, last, None
    return last + (last - middle) * ratio / (1 - ratio), last, ratio


def mean_over(time, signal, start, span):
    """Average of the signal over span seconds from start."""
    if start + span > time[-1]:
        raise MeasureError(f"window {start} + {span} runs past the end of the record {time[-1]}")
    return average(time, signal, start, start + span)


def normal_quantile(p):
    """Inverse of the standard normal distribution (Acklam's rational approximation, error below 1.2e-9)."""
    if not 0 < p < 1:
        raise MeasureError(f"quantile of {p}")
    a = [-3.969683028665376e+01, 2.209460984245205e+02, -2.759285104469687e+02, 1.383577518672690e+02, -3.066479806614716e+01, 2.506628277459239e+00]
    b = [-5.447609879822406e+01, 1.615858368580409e+02, -1.556989798598866e+02, 6.680131188771972e+01, -1.328068155288572e+01]
    c = [-7.784894002430293e-03, -3.223964580411365e-01, -2.400758277161838e+00, -2.549732539343734e+00, 4.374664141464968e+00, 2.938163982698783e+00]
    d = [7.784695709041462e-03, 3.224671290700398e-01, 2.445134137142996e+00, 3.754408661907416e+00]
    if p < 0.02425:
        q = math.sqrt(-2 * math.log(p))
        return (((((c[0] * q + c[1]) * q + c[2]) * q + c[3]) * q + c[4]) * q + c[5]) / ((((d[0] * q + d[1]) * q + d[2]) * q + d[3]) * q + 1)
    if p > 1 - 0.02425:
        return -normal_quantile(1 - p)
    q = p - 0.5
    r = q * q
    return (((((a[0] * r + a[1]) * r + a[2]) * r + a[3]) * r + a[4]) * r + a[5]) * q / (((((b[0] * r + b[1]) * r + b[2]) * r + b[3]) * r + b[4]) * r + 1)


def sigma_fit(samples):
    """Mean and sigma of mismatch samples, by moments and by a straight-line fit on normal probability axes.

    The fit's slope is sigma and its intercept the mean (Blom plotting positions). A long tail shows as the two
    sigmas parting. The upper bound is the one-sided 95 % bound of sigma from the chi-square distribution."""
    values = sorted(float(value) for value in samples)
    count = len(values)
    if count < 3:
        raise MeasureError(f"{count} samples are too few for a sigma")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    scores = [normal_quantile((rank + 1 - 0.375) / (count + 0.25)) for rank in range(count)]
    score_mean = statistics.fmean(scores)
    slope = sum((s - score_mean) * (v - mean) for s, v in zip(scores, values)) / sum((s - score_mean) ** 2 for s in scores)
    # Wilson-Hilferty approximation of the 5 % chi-square quantile
    dof = count - 1
    chi = dof * (1 - 2 / (9 * dof) - 1.6448536 * math.sqrt(2 / (9 * dof))) ** 3
    return {"count": count, "mean": mean, "sigma": sigma, "fit_mean": mean, "fit_sigma": slope,
            "sigma_upper95": sigma * math.sqrt(dof / chi), "mean_over_sigma": mean / sigma if sigma else math.inf}


def read_samples(path):
    if not os.path.exists(path):
        raise MeasureError(f"no sample file {path}")
    values = []
    with open(path) as handle:
        for count, line in enumerate(handle, 1):
            text = line.split("#")[0].strip()
            if text:
                try:
                    values.append(float(text))
                except ValueError:
                    raise MeasureError(f"{path}:{count}: unreadable sample {text!r}") from None
    return values


def _run_file(name):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return name if os.path.isabs(name) else os.path.join(folder, name)


def _vdd():
    if "SIGNOFF_VDD" not in os.environ:
        raise MeasureError("SIGNOFF_VDD is not set")
    return number(os.environ["SIGNOFF_VDD"])


PUMP_COLUMNS = ["vpp", "ipump", "fa", "fb", "plate_a", "plate_b", "gate_a", "gate_b", "input_a", "input_b"]
CHANNEL_COLUMNS = ["channel_a", "channel_b"]


def pump_figures(args):
    time, values = read_wrdata(_run_file(args.file), PUMP_COLUMNS + (CHANNEL_COLUMNS if args.channel else []))
    vdd, start, settle = _vdd(), number(args.start), number(args.settle)
    vpp = values["vpp"]

    # standby level set by the clamp before enable
    at_enable = values_before(time, vpp, [start], 0.0)
    if not at_enable:
        raise MeasureError(f"enable at {start:g} s is outside the record")
    print(f"standby_deficit_mv = {1000 * (vdd - at_enable[0]):.2f}")
    near = [moment for moment in edges(time, vpp, vdd - 0.03) if moment >= settle]
    if near and near[0] <= start:
        print(f"standby_wait_us = {(near[0] - settle) * 1e6:.4f}")

    entry = band_entry(time, vpp, start, 1.14, 1.26, 100e-9)
    if entry is None:
        print(f"pump: no entry into 1.14 to 1.26 V after {start:g} s; last value {vpp[-1]:.4f} V")
        return 1
    print(f"wake_us = {(entry - start) * 1e6:.4f}")
    print(f"gate_peak_v = {max(max(values['gate_a']), max(values['gate_b'])):.4f}")
    print(f"gate_in_peak_v = {max(max(values['input_a']), max(values['input_b'])):.4f}")

    rises = {branch: [moment for moment in edges(time, values[f"plate_{branch}"], vdd / 2) if moment > start]
             for branch in "ab"}
    bounds = sorted(rises["a"] + rises["b"])
    if not bounds:
        raise MeasureError("no plate rose after enable")
    print(f"ipump_vdd_ua = {1e6 * mean_over(time, values['ipump'], bounds[0], number(args.early)):.2f}")
    if args.channel:
        returned_figures(time, values, vpp, bounds)

    before = [level for branch in "ab" for level in values_before(time, values[f"f{branch}"], rises[branch], number(args.lead))]
    if not before:
        raise MeasureError("no fired event to read the flying node before")
    print(f"fly_min_v = {min(before):.4f}")
    print(f"fly_deficit_mv = {1000 * (vdd - min(before)):.2f}")
    return 0


def returned_figures(time, values, vpp, bounds):
    # returned charge: the switches' channel current, the probe's total beside it, and the displacement
    # current of their gates (the difference) apart. The model gives the channel current as a magnitude, so
    # its direction is taken from the switch's own drain (the flying node) against its source (VPP).
    channel = [(a if fa >= level else -a) + (b if fb >= level else -b) for a, b, fa, fb, level in
               zip(values["channel_a"], values["channel_b"], values["fa"], values["fb"], vpp)]
    windows = charge_split(time, channel, bounds)
    share, fired = returned_share(windows)
    total, _ = returned_share(charge_split(time, values["ipump"], bounds))
    print(f"returned_pct = {100 * share:.4f}")
    print(f"returned_total_pct = {100 * total:.4f}")
    print(f"fired_events = {fired}")
    displacement = [whole - part for whole, part in zip(values["ipump"], channel)]
    largest = max(forward for _, _, forward, _ in windows)
    moved = [(forward - backward, backward) for (_, _, delivered, _), (_, _, forward, backward)
             in zip(windows, charge_split(time, displacement, bounds)) if delivered >= 0.1 * largest]
    print(f"gate_coupling_pct = {100 * max(backward for _, backward in moved) / largest:.4f}")
    print(f"gate_coupling_net_pct = {100 * max(abs(net) for net, _ in moved) / largest:.4f}")


def settle_figures(args):
    time, values = read_wrdata(_run_file(args.file), [args.signal])
    window = number(args.window)
    last, drift = settled(time, values[args.signal], window)
    if args.extrapolate:
        level, last, ratio = asymptote(time, values[args.signal], window)
        print(f"{args.prefix}_last_v = {last:.4f}")
        print(f"window_ratio = {ratio:.4f}" if ratio is not None else "window_ratio = none, the last window stands")
    else:
        level = last
    print(f"{args.prefix}_v = {level:.4f}")
    print(f"drift_mv_us = {drift * 1e-3:.3f}")
    return 0


def recover_figures(args):
    time, values = read_wrdata(_run_file(args.file), [args.signal])
    signal = values[args.signal]
    moments = named_numbers(args.after, "--after takes NAME=TIME")
    missing = 0
    for name, moment in moments:
        entry = band_entry(time, signal, moment, args.low, args.high, number(args.hold))
        if entry is None:
            print(f"recover: no entry into {args.low} to {args.high} V after {name} at {moment:g} s")
            missing += 1
        else:
            print(f"{name}_us = {(entry - moment) * 1e6:.4f}")
    print(f"{args.signal}_lowest_v = {extremes(time, signal, min(moment for _, moment in moments))[0]:.4f}")
    return 1 if missing else 0


def supply_figures(args):
    time, values = read_wrdata(_run_file(args.file), ["vpp", "ivdd", "plate_a", "plate_b"])
    vdd, start, load = _vdd(), number(args.start), number(args.load)
    plates = edges(time, values["plate_a"], vdd / 2) + edges(time, values["plate_b"], vdd / 2)
    # with no load, refresh events come in bursts, and a whole cycle runs from one burst's start to the next
    events = burst_starts(plates, 200e-9, bursts=not load)
    # ngspice gives a source's current into its positive node, so the supply's output is its negative
    supply = [-value for value in values["ivdd"]]
    current, cycles, span = cycle_average(time, supply, events, start)
    print(f"idd_ua = {current * 1e6:.4f}")
    print(f"cycle_events = {cycles}")
    print(f"cycle_span_us = {span * 1e6:.4f}")
    # Drift: the change from the average over the first half of the whole cycles to that over the second half,
    # over the time between the two halves' centres. A single cycle has no halves.
    inside = [moment for moment in events if moment >= start]
    if cycles >= 2:
        middle = inside[len(inside) // 2]
        first, second = average(time, supply, inside[0], middle), average(time, supply, middle, inside[-1])
        # A/s is uA/us
        print(f"idd_drift_ua_us = {(second - first) / ((inside[-1] - inside[0]) / 2):.4f}")
    else:
        print("idd_drift_ua_us = none, one whole cycle")
    if load:
        vpp = average(time, values["vpp"], inside[0], inside[-1])
        print(f"eff_pct = {100 * vpp * load / (vdd * current):.3f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True)
    band = commands.add_parser("band", help="band entry and extremes after it")
    band.add_argument("file")
    band.add_argument("--signal", default="vpp")
    band.add_argument("--columns", default="", help="names of every vector in the file, comma-separated (default: the signal alone)")
    band.add_argument("--start", default="0", help="enable time")
    band.add_argument("--low", type=float, default=1.14)
    band.add_argument("--high", type=float, default=1.26)
    band.add_argument("--hold", default="100n", help="time the signal must stay in the band")
    band.add_argument("--prefix", required=True, help="figure prefix: wake_us, settle_us or band")
    band.add_argument("--extremes", action="store_true", help="also print the lowest and highest value after entry")
    band.add_argument("--skip", default="", help="column of the comparator decision: also print the lowest value "
                      "from the first skipped event to the end, the regulated minimum")
    pump = commands.add_parser("pump", help="wake, gate peaks, returned charge, refill level and standby level")
    pump.add_argument("file", help="wrdata of " + ", ".join(PUMP_COLUMNS) + ", then with --channel " + ", ".join(CHANNEL_COLUMNS))
    pump.add_argument("--channel", action="store_true", help="the record also holds the output switches' channel "
                      "currents: print the returned charge")
    pump.add_argument("--start", default="0", help="enable time")
    pump.add_argument("--settle", default="0", help="time at which VDD has settled, for the standby wait")
    pump.add_argument("--early", default="40n", help="span after the first event over which the pump current is averaged")
    pump.add_argument("--lead", default="0.2n", help="how long before a plate rise the flying node is read")
    settle = commands.add_parser("settle", help="level over the last window and its drift")
    settle.add_argument("file")
    settle.add_argument("--signal", default="vpp")
    settle.add_argument("--window", default="0.5u")
    settle.add_argument("--prefix", required=True, help="figure prefix, e.g. vpp_open")
    settle.add_argument("--extrapolate", action="store_true", help="give the level that the last three windows "
                        "tend to, with the last window's average beside it")
    recover = commands.add_parser("recover", help="band entry after each named moment")
    recover.add_argument("file")
    recover.add_argument("--signal", default="vpp")
    recover.add_argument("--after", action="append", required=True, help="NAME=TIME, the moment the disturbance ends")
    recover.add_argument("--low", type=float, default=1.14)
    recover.add_argument("--high", type=float, default=1.26)
    recover.add_argument("--hold", default="100n")
    supply = commands.add_parser("supply", help="VDD current and efficiency over whole refresh cycles")
    supply.add_argument("file", help="wrdata of vpp, VDD source current, plate a, plate b")
    supply.add_argument("--start", required=True, help="first time to count from")
    supply.add_argument("--load", default="0", help="load current from VPP, for the efficiency")
    sigma = commands.add_parser("sigma", help="mean and sigma of samples, one a line")
    sigma.add_argument("file")
    args = parser.parse_args(argv)
    try:
        if args.command == "band":
            folder = os.environ.get("SIGNOFF_DIR", ".")
            path = args.file if os.path.isabs(args.file) else os.path.join(folder, args.file)
            columns = args.columns.split(",") if args.columns else [args.signal]
            if args.signal not in columns:
                raise MeasureError(f"{args.signal} is not among the columns {columns}")
            time, values = read_wrdata(path, columns)
            signal, start = values[args.signal], number(args.start)
            entry = band_entry(time, signal, start, args.low, args.high, number(args.hold))
            if entry is None:
                # A signal that never enters prints no time; signoff then fails the row for a missing figure
                print(f"{args.prefix}: no entry into {args.low} to {args.high} V after {start:g} s; last value {signal[-1]:.4f} V")
                return 1
            print(f"{args.prefix}_us = {(entry - start) * 1e6:.4f}")
            if args.extremes:
                low, high = extremes(time, signal, entry)
                print(f"{args.signal}_min_v = {low:.5f}")
                print(f"{args.signal}_max_v = {high:.5f}")
            if args.skip:
                if args.skip not in columns:
                    raise MeasureError(f"{args.skip} is not among the columns {columns}")
                skip = first_skip(time, values[args.skip], 0.5 * _vdd(), entry)
                if skip is None:
                    raise MeasureError(f"no skipped event after entry at {entry:g} s")
                print(f"{args.signal}_reg_min_v = {extremes(time, signal, skip)[0]:.5f}")
        elif args.command == "pump":
            return pump_figures(args)
        elif args.command == "supply":
            return supply_figures(args)
        elif args.command == "settle":
            return settle_figures(args)
        elif args.command == "recover":
            return recover_figures(args)
        else:
            fit = sigma_fit(read_samples(args.file))
            for name, value in fit.items():
                print(f"{name} = {value:.6g}")
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
