# ==============================================================================
# test_measure.py                Measurement code on synthetic waveforms
# ==============================================================================

import math
import random

import pytest

from lilvpp import measure


def ramp_then_hold(rate, start=0.2e-6, base=1.0, level=1.20, step=1e-9, stop=3e-6):
    """VDD until start, then a straight rise at rate V/s up to level, then flat."""
    time = [n * step for n in range(round(stop / step) + 1)]
    signal = [base if t < start else min(level, base + rate * (t - start)) for t in time]
    return time, signal


def write(path, columns):
    time = columns[0]
    with open(path, "w") as handle:
        for n, moment in enumerate(time):
            handle.write(" ".join(f"{moment:.9e} {column[n]:.9e}" for column in columns[1:]) + "\n")


# Band entry

def test_entry_of_a_ramp():
    time, signal = ramp_then_hold(rate=0.2e6)
    entry = measure.band_entry(time, signal, 0.2e-6, 1.14, 1.26, 100e-9)
    assert entry - 0.2e-6 == pytest.approx(0.7e-6, abs=2e-9)


def test_entry_follows_the_rate():
    slow = measure.band_entry(*ramp_then_hold(rate=0.1e6), 0.2e-6, 1.14, 1.26, 100e-9)
    fast = measure.band_entry(*ramp_then_hold(rate=0.2e6), 0.2e-6, 1.14, 1.26, 100e-9)
    assert (slow - 0.2e-6) == pytest.approx(2 * (fast - 0.2e-6), rel=0.01)


def test_pass_through_overshoot_is_not_entry():
    # rises past the band to 1.30 V, then falls back into it at 1.5 us
    time = [n * 1e-9 for n in range(3001)]
    signal = []
    for t in time:
        if t < 0.5e-6:
            signal.append(1.0 + 0.6 * t / 0.5e-6)
        elif t < 1.5e-6:
            signal.append(1.30)
        else:
            signal.append(1.20)
    entry = measure.band_entry(time, signal, 0.0, 1.14, 1.26, 100e-9)
    assert entry == pytest.approx(1.5e-6, abs=2e-9)


def test_falling_entry_from_above():
    time = [n * 1e-9 for n in range(2001)]
    signal = [1.40 - 0.4 * min(t, 1e-6) / 1e-6 for t in time]
    entry = measure.band_entry(time, signal, 0.0, 1.14, 1.26, 100e-9)
    assert entry == pytest.approx(0.35e-6, abs=2e-9)


def test_never_entering_gives_none():
    time, signal = ramp_then_hold(rate=0.2e6, level=1.10)
    assert measure.band_entry(time, signal, 0.2e-6, 1.14, 1.26, 100e-9) is None


def test_time_before_start_is_ignored():
    time, signal = ramp_then_hold(rate=0.2e6)
    signal = [1.2 if t < 0.1e-6 else value for t, value in zip(time, signal)]
    entry = measure.band_entry(time, signal, 0.2e-6, 1.14, 1.26, 100e-9)
    assert entry == pytest.approx(0.9e-6, abs=2e-9)


def test_empty_band_fails():
    time, signal = ramp_then_hold(rate=0.2e6)
    with pytest.raises(measure.MeasureError):
        measure.band_entry(time, signal, 0.2e-6, 1.26, 1.14, 100e-9)


# Extremes and ripple

def test_extremes_pick_lowest_and_highest_in_both_orders():
    time = [0, 1, 2, 3, 4]
    assert measure.extremes(time, [1.20, 1.15, 1.25, 1.18, 1.21], 0) == (1.15, 1.25)
    assert measure.extremes(time, [1.21, 1.25, 1.15, 1.18, 1.20], 0) == (1.15, 1.25)


def test_extremes_respect_the_window():
    time = [0, 1, 2, 3, 4]
    assert measure.extremes(time, [1.0, 1.15, 1.25, 1.18, 1.30], 1, 3) == (1.15, 1.25)


def test_ripple_of_a_sawtooth():
    time = [n * 1e-9 for n in range(1000)]
    signal = [1.18 + 0.02 * ((n % 20) / 19) for n in range(1000)]
    assert measure.ripple(time, signal, 0) == pytest.approx(0.02, rel=1e-6)


def test_ripple_of_an_empty_window_fails():
    with pytest.raises(measure.MeasureError):
        measure.ripple([0, 1], [1, 1], 5)


# Sigma fit

def test_sigma_fit_of_a_known_gaussian():
    rng = random.Random(7)
    samples = [rng.gauss(1.18, 0.006) for _ in range(2000)]
    fit = measure.sigma_fit(samples)
    assert fit["mean"] == pytest.approx(1.18, abs=0.001)
    assert fit["sigma"] == pytest.approx(0.006, rel=0.05)
    assert fit["fit_sigma"] == pytest.approx(0.006, rel=0.05)
    assert fit["sigma_upper95"] > fit["sigma"]


def test_sigma_fit_sign_and_scale():
    samples = [-0.2, -0.1, 0.0, 0.1, 0.2]
    fit = measure.sigma_fit(samples)
    doubled = measure.sigma_fit([2 * value for value in samples])
    assert fit["sigma"] == pytest.approx(math.sqrt(0.025))
    assert doubled["sigma"] == pytest.approx(2 * fit["sigma"])
    assert measure.sigma_fit([0.3 + value for value in samples])["mean_over_sigma"] > 0
    assert measure.sigma_fit([-0.3 + value for value in samples])["mean_over_sigma"] < 0


def test_sigma_fit_order_does_not_matter():
    samples = [0.21, 0.25, 0.19, 0.30, 0.22]
    assert measure.sigma_fit(samples) == measure.sigma_fit(list(reversed(samples)))


def test_sigma_upper_bound_for_fifty_samples():
    # chi-square 5 % point for 49 degrees of freedom is 33.93, so the bound is sigma * sqrt(49 / 33.93)
    fit = measure.sigma_fit([float(n) for n in range(50)])
    assert fit["sigma_upper95"] / fit["sigma"] == pytest.approx(math.sqrt(49 / 33.93), rel=0.002)


def test_normal_quantile_known_points():
    assert measure.normal_quantile(0.5) == pytest.approx(0.0, abs=1e-9)
    assert measure.normal_quantile(0.975) == pytest.approx(1.959964, abs=1e-6)
    assert measure.normal_quantile(0.00135) == pytest.approx(-3.0, abs=1e-3)


def test_too_few_samples_fail():
    with pytest.raises(measure.MeasureError):
        measure.sigma_fit([1.0, 2.0])


# Files

def test_wrdata_round_trip(tmp_path):
    time, signal = ramp_then_hold(rate=0.2e6, stop=1e-6)
    path = tmp_path / "vpp.txt"
    write(path, [time, signal, [0.0] * len(time)])
    read_time, values = measure.read_wrdata(str(path), ["vpp", "wl"])
    assert read_time[-1] == pytest.approx(1e-6)
    assert values["vpp"][-1] == pytest.approx(signal[-1])


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(tmp_path / "absent.txt"), ["vpp"])


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "vpp.txt"
    path.write_text("0 1.0\n1e-9 1.0\n2e-9 abc\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path), ["vpp"])


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "vpp.txt"
    path.write_text("0 1.0 0 2.0\n1e-9 1.0 1e-9 2.0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path), ["vpp"])


def test_backward_time_fails(tmp_path):
    path = tmp_path / "vpp.txt"
    path.write_text("0 1.0\n2e-9 1.0\n1e-9 1.0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path), ["vpp"])


def test_command_prints_wake_and_extremes(tmp_path, capsys):
    time, signal = ramp_then_hold(rate=0.2e6)
    write(tmp_path / "vpp.txt", [time, signal])
    assert measure.main(["band", str(tmp_path / "vpp.txt"), "--start", "0.2u", "--prefix", "wake", "--extremes"]) == 0
    lines = capsys.readouterr().out.split("\n")
    assert lines[0] == "wake_us = 0.7000"
    assert lines[1] == "vpp_min_v = 1.14000"
    assert lines[2] == "vpp_max_v = 1.20000"


def test_command_fails_without_entry(tmp_path):
    time, signal = ramp_then_hold(rate=0.2e6, level=1.1)
    write(tmp_path / "vpp.txt", [time, signal])
    assert measure.main(["band", str(tmp_path / "vpp.txt"), "--start", "0.2u", "--prefix", "wake"]) != 0


def test_command_fails_on_a_missing_file(tmp_path):
    assert measure.main(["band", str(tmp_path / "none.txt"), "--prefix", "wake"]) != 0


def test_numbers_with_suffixes():
    assert measure.number("0.2u") == pytest.approx(0.2e-6)
    assert measure.number("100n") == pytest.approx(1e-7)
    with pytest.raises(measure.MeasureError):
        measure.number("fast")


# Edges, averages and refresh cycles

def square(period=20e-9, high=1.0, stop=200e-9, step=0.5e-9):
    time = [n * step for n in range(round(stop / step) + 1)]
    return time, [high if (t % period) < period / 2 else 0.0 for t in time]


def test_edges_rising_and_falling_differ():
    time, signal = square()
    rising = measure.edges(time, signal, 0.5, rising=True)
    falling = measure.edges(time, signal, 0.5, rising=False)
    assert rising[0] == pytest.approx(19.75e-9, abs=1e-12)
    assert falling[0] == pytest.approx(9.75e-9, abs=1e-12)
    assert len(rising) == 10 and len(falling) == 10


def test_average_of_a_square_wave_is_half():
    time, signal = square()
    assert measure.average(time, signal, 0, 200e-9) == pytest.approx(0.5, abs=0.01)


def test_average_of_a_ramp():
    time = [n * 1e-9 for n in range(101)]
    assert measure.average(time, [2.0 * t / 100e-9 for t in time], 0, 100e-9) == pytest.approx(1.0)
    assert measure.average(time, [-2.0 * t / 100e-9 for t in time], 50e-9, 100e-9) == pytest.approx(-1.5)


def test_average_outside_record_fails():
    with pytest.raises(measure.MeasureError):
        measure.average([0, 1], [1, 1], 0, 2)


def test_cycle_average_uses_whole_cycles():
    # a current pulse of 1 mA for 1 ns at each event, every 100 ns, on 10 uA: 10 uA + 10 uA average
    step = 0.1e-9
    time = [n * step for n in range(round(1e-6 / step) + 1)]
    current = [10e-6 + (1e-3 if (t % 100e-9) < 1e-9 else 0.0) for t in time]
    events = [n * 100e-9 for n in range(10)]
    value, cycles, span = measure.cycle_average(time, current, events, 50e-9)
    assert value == pytest.approx(20e-6, rel=0.02)
    assert cycles == 8
    assert span == pytest.approx(800e-9)


def test_cycle_average_needs_two_events():
    with pytest.raises(measure.MeasureError):
        measure.cycle_average([0, 1], [1, 1], [0.5], 0)


def test_values_before_events():
    time = [n * 1e-9 for n in range(101)]
    signal = [t * 1e9 for t in time]
    assert measure.values_before(time, signal, [50e-9, 80.5e-9], 2e-9) == pytest.approx([48.0, 78.5])


# Pump charge and supply figures

def pulses(period=20e-9, step=0.1e-9, stop=200e-9, back=0.0):
    """A 1 mA pulse 2 ns long in each half period, then back times as much flowing back for 2 ns."""
    half = round(period / 2 / step)
    time, current = [], []
    for n in range(round(stop / step) + 1):
        phase = (n % half) * step
        time.append(n * step)
        current.append(1e-3 if 1e-9 <= phase + 1e-13 < 3e-9 else -back * 1e-3 if 5e-9 <= phase + 1e-13 < 7e-9 else 0.0)
    return time, current


def test_charge_split_forward_and_back():
    time, current = pulses(back=0.02)
    windows = measure.charge_split(time, current, [n * 10e-9 for n in range(11)])
    assert len(windows) == 10
    for _, _, forward, backward in windows:
        assert forward == pytest.approx(2e-12, rel=0.06)
        assert backward == pytest.approx(0.04e-12, rel=0.06)
    share, fired = measure.returned_share(windows)
    assert share == pytest.approx(0.02, rel=0.05)
    assert fired == 10


def test_returned_share_picks_the_worst_window_in_both_orders():
    low, high = (0, 1, 1.0, 0.001), (1, 2, 1.0, 0.005)
    assert measure.returned_share([low, high])[0] == pytest.approx(0.005)
    assert measure.returned_share([high, low])[0] == pytest.approx(0.005)


def test_returned_share_ignores_skipped_events():
    fired, skipped = (0, 1, 1.0, 0.001), (1, 2, 0.001, 0.001)
    share, count = measure.returned_share([fired, skipped])
    assert share == pytest.approx(0.001)
    assert count == 1


def test_returned_share_without_delivery_fails():
    with pytest.raises(measure.MeasureError):
        measure.returned_share([(0, 1, 0.0, 0.1)])


def test_supply_command(tmp_path, capsys, monkeypatch):
    # 100 uA drawn from VDD, plates rising every 20 ns, 50 uA out at 1.2 V from 1.0 V: 60 %
    step = 0.1e-9
    time = [n * step for n in range(round(400e-9 / step) + 1)]
    plate_a = [1.0 if (t % 20e-9) < 10e-9 else 0.0 for t in time]
    plate_b = [0.0 if (t % 20e-9) < 10e-9 else 1.0 for t in time]
    write(tmp_path / "supply.txt", [time, [1.2] * len(time), [-100e-6] * len(time), plate_a, plate_b])
    monkeypatch.setenv("SIGNOFF_VDD", "1.0")
    assert measure.main(["supply", str(tmp_path / "supply.txt"), "--start", "50n", "--load", "50u"]) == 0
    out = capsys.readouterr().out
    assert "idd_ua = 100.0000" in out
    assert "eff_pct = 60.000" in out
    assert figures(out)["idd_drift_ua_us"] == pytest.approx(0.0, abs=1e-4)


def test_supply_command_drift_of_a_rising_current(tmp_path, capsys, monkeypatch):
    # 100 uA rising by 10 uA/us, plates rising every 20 ns: the halves differ by 10 uA/us
    step = 0.1e-9
    time = [n * step for n in range(round(400e-9 / step) + 1)]
    plate_a = [1.0 if (t % 20e-9) < 10e-9 else 0.0 for t in time]
    plate_b = [0.0 if (t % 20e-9) < 10e-9 else 1.0 for t in time]
    current = [-(100e-6 + 10.0 * t) for t in time]
    write(tmp_path / "supply.txt", [time, [1.2] * len(time), current, plate_a, plate_b])
    monkeypatch.setenv("SIGNOFF_VDD", "1.0")
    assert measure.main(["supply", str(tmp_path / "supply.txt"), "--start", "50n", "--load", "50u"]) == 0
    out = figures(capsys.readouterr().out)
    assert out["idd_drift_ua_us"] == pytest.approx(10.0, rel=1e-3)


def pump_record(step=0.1e-9, stop=2e-6):
    """Standby at 0.98 V reached at 40 ns, enable at 0.1 us, band entry 1 us later. Branch A's channel carries
    2 pC forward and 0.4 % of it back each half period; the probe adds 0.1 pC of gate coupling forward at
    0.5 ns and back at 3.2 ns, which nets to zero."""
    time = [n * step for n in range(round(stop / step) + 1)]
    vpp = [min(0.98, 0.98 * t / 40e-9) if t < 0.1e-6 else min(1.2, 0.98 + 0.16 * (t - 0.1e-6) / 1e-6) for t in time]
    _, channel = pulses(stop=stop, back=0.004)
    plate_a = [1.0 if (t % 20e-9) < 10e-9 else 0.0 for t in time]
    # the model's channel current is a magnitude: each branch carries the pulses of its own half period, and
    # its flying node sits under VPP while the current flows back
    magnitude_a = [abs(i) if level else 0.0 for i, level in zip(channel, plate_a)]
    magnitude_b = [0.0 if level else abs(i) for i, level in zip(channel, plate_a)]
    fly_a = [(2.0 if i >= 0 else 0.9) if level else 0.98 for i, level in zip(channel, plate_a)]
    fly_b = [0.98 if level else (2.0 if i >= 0 else 0.9) for i, level in zip(channel, plate_a)]
    coupling = []
    for t in time:
        phase = (t + 1e-13) % 10e-9
        coupling.append(0.5e-3 if 0.5e-9 <= phase < 0.7e-9 else -0.5e-3 if 3.2e-9 <= phase < 3.4e-9 else 0.0)
    probe = [a + b for a, b in zip(channel, coupling)]
    plate_b = [0.0 if (t % 20e-9) < 10e-9 else 1.0 for t in time]
    gate_a = [2.9 if level else 1.0 for level in plate_a]
    gate_b = [3.0 if level else 1.0 for level in plate_b]
    input_a = [1.0 if level else 2.2 for level in plate_a]
    input_b = [1.0 if level else 2.25 for level in plate_b]
    return [time, vpp, probe, fly_a, fly_b, plate_a, plate_b, gate_a, gate_b, input_a, input_b,
            magnitude_a, magnitude_b]


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_pump_command(tmp_path, capsys, monkeypatch):
    write(tmp_path / "wake.txt", pump_record())
    monkeypatch.setenv("SIGNOFF_VDD", "1.0")
    assert measure.main(["pump", str(tmp_path / "wake.txt"), "--start", "0.1u", "--settle", "20n", "--channel"]) == 0
    out = figures(capsys.readouterr().out)
    assert out["wake_us"] == pytest.approx(1.0, abs=1e-4)
    assert out["standby_deficit_mv"] == pytest.approx(20.0, abs=0.01)
    assert out["standby_wait_us"] == pytest.approx(0.0196, abs=1e-4)
    assert out["gate_peak_v"] == pytest.approx(3.0)
    assert out["gate_in_peak_v"] == pytest.approx(2.25)
    assert out["fly_min_v"] == pytest.approx(0.98)
    assert out["fly_deficit_mv"] == pytest.approx(20.0)
    # the channel alone returns 0.4 %; the probe also counts the coupling's 0.1 pC back
    assert out["returned_pct"] == pytest.approx(0.4, rel=0.06)
    assert out["returned_total_pct"] == pytest.approx(100 * 0.108 / 2.1, rel=0.06)
    assert out["gate_coupling_pct"] == pytest.approx(5.0, rel=0.06)
    assert out["gate_coupling_net_pct"] < 0.05
    # 2 pC less 0.008 pC back each 10 ns
    assert out["ipump_vdd_ua"] == pytest.approx(199.2, rel=0.01)


def test_pump_command_sign_of_the_channel(tmp_path, capsys, monkeypatch):
    # with the flying nodes always above VPP, the back pulses count as delivery and nothing returns
    columns = pump_record()
    columns[3] = [2.0 if value == 0.9 else value for value in columns[3]]
    columns[4] = [2.0 if value == 0.9 else value for value in columns[4]]
    write(tmp_path / "wake.txt", columns)
    monkeypatch.setenv("SIGNOFF_VDD", "1.0")
    assert measure.main(["pump", str(tmp_path / "wake.txt"), "--start", "0.1u", "--settle", "20n", "--channel"]) == 0
    out = figures(capsys.readouterr().out)
    assert out["returned_pct"] == 0
    assert out["returned_total_pct"] == pytest.approx(100 * 0.108 / 2.1, rel=0.06)


def test_pump_command_fails_on_missing_columns(tmp_path, monkeypatch):
    write(tmp_path / "wake.txt", pump_record()[:9])
    monkeypatch.setenv("SIGNOFF_VDD", "1.0")
    assert measure.main(["pump", str(tmp_path / "wake.txt"), "--start", "0.1u"]) == 2


def test_pump_command_without_channel_currents(tmp_path, capsys, monkeypatch):
    # a record of the ports alone: every figure but the returned charge
    write(tmp_path / "wake.txt", pump_record()[:11])
    monkeypatch.setenv("SIGNOFF_VDD", "1.0")
    assert measure.main(["pump", str(tmp_path / "wake.txt"), "--start", "0.1u", "--settle", "20n"]) == 0
    out = figures(capsys.readouterr().out)
    assert out["wake_us"] == pytest.approx(1.0, abs=1e-4)
    assert out["fly_deficit_mv"] == pytest.approx(20.0)
    assert out["ipump_vdd_ua"] == pytest.approx(199.2, rel=0.01)
    assert "returned_pct" not in out and "returned_total_pct" not in out


def test_pump_command_with_channel_asked_but_missing(tmp_path, monkeypatch):
    write(tmp_path / "wake.txt", pump_record()[:11])
    monkeypatch.setenv("SIGNOFF_VDD", "1.0")
    assert measure.main(["pump", str(tmp_path / "wake.txt"), "--start", "0.1u", "--channel"]) == 2


# Settled level and recovery

def test_settled_level_and_drift_of_a_ramp():
    time = [n * 1e-9 for n in range(3001)]
    signal = [1.5 - 0.004 * t / 1e-6 for t in time]
    level, drift = measure.settled(time, signal, 0.5e-6)
    assert level == pytest.approx(1.5 - 0.004 * 2.75, abs=1e-7)
    assert drift == pytest.approx(-4e3, rel=1e-4)


def test_settled_level_of_a_flat_signal_has_no_drift():
    time = [n * 1e-9 for n in range(2001)]
    level, drift = measure.settled(time, [1.52] * len(time), 0.5e-6)
    assert level == pytest.approx(1.52)
    assert abs(drift) < 1e-6


def test_settled_window_must_fit_twice():
    time = [n * 1e-9 for n in range(801)]
    with pytest.raises(measure.MeasureError):
        measure.settled(time, [1.0] * len(time), 0.5e-6)


def test_asymptote_of_a_first_order_settling():
    time = [n * 1e-9 for n in range(2001)]
    signal = [1.30 + 0.2 * math.exp(-t / 1.4e-6) for t in time]
    level, last, ratio = measure.asymptote(time, signal, 0.5e-6)
    assert level == pytest.approx(1.30, abs=2e-4)
    assert last > 1.33
    assert ratio == pytest.approx(math.exp(-0.5 / 1.4), rel=1e-3)


def test_asymptote_from_below():
    time = [n * 1e-9 for n in range(2001)]
    signal = [1.45 - 0.1 * math.exp(-t / 0.8e-6) for t in time]
    level, _, _ = measure.asymptote(time, signal, 0.5e-6)
    assert level == pytest.approx(1.45, abs=2e-4)


def test_asymptote_keeps_the_last_window_where_nothing_shrinks():
    time = [n * 1e-9 for n in range(2001)]
    ramp = [1.5 - 0.004 * t / 1e-6 for t in time]
    level, last, ratio = measure.asymptote(time, ramp, 0.5e-6)
    assert ratio is None and level == last == pytest.approx(1.5 - 0.004 * 1.75, abs=1e-7)
    flat = [1.4 + (1e-4 if n % 2 else 0) for n in range(2001)]
    level, last, ratio = measure.asymptote(time, flat, 0.5e-6)
    assert ratio is None and level == pytest.approx(1.40005, abs=1e-5)


def test_asymptote_window_must_fit_three_times():
    time = [n * 1e-9 for n in range(1001)]
    with pytest.raises(measure.MeasureError):
        measure.asymptote(time, [1.0] * len(time), 0.5e-6)


def test_settle_command_extrapolated(tmp_path, capsys):
    time = [n * 1e-9 for n in range(2001)]
    write(tmp_path / "openloop.txt", [time, [1.30 + 0.2 * math.exp(-t / 1.4e-6) for t in time]])
    assert measure.main(["settle", str(tmp_path / "openloop.txt"), "--window", "0.5u", "--prefix", "vpp_open",
                         "--extrapolate"]) == 0
    out = figures(capsys.readouterr().out)
    assert out["vpp_open_v"] == pytest.approx(1.30, abs=2e-4)
    assert out["vpp_open_last_v"] > 1.33
    assert out["drift_mv_us"] < 0


def test_settle_command(tmp_path, capsys):
    time = [n * 1e-9 for n in range(3001)]
    write(tmp_path / "openloop.txt", [time, [1.5 + 0.002 * t / 1e-6 for t in time]])
    assert measure.main(["settle", str(tmp_path / "openloop.txt"), "--window", "0.5u", "--prefix", "vpp_open"]) == 0
    out = figures(capsys.readouterr().out)
    assert out["vpp_open_v"] == pytest.approx(1.5055, abs=1e-4)
    assert out["drift_mv_us"] == pytest.approx(2.0, abs=1e-3)
    assert measure.main(["settle", str(tmp_path / "missing.txt"), "--prefix", "vpp_open"]) == 2


def recovery_record():
    """Regulated at 1.2 V, pulled to 0.3 V at 1 us, back at 1.2 V 1.5 us after the pull ends at 1.5 us
    (entry at 1.14 V at 2.9 us); a second fall at 4 us recovers to 1.14 V at 5.0 us."""
    time = [n * 1e-9 for n in range(7001)]
    vpp = []
    for t in time:
        us = t * 1e6
        if us < 1.0:
            level = 1.2
        elif us < 1.5:
            level = 1.2 - 0.9 * (us - 1.0) / 0.5
        elif us < 3.0:
            level = 0.3 + 0.9 * (us - 1.5) / 1.5
        elif us < 4.0:
            level = 1.2
        elif us < 4.5:
            level = 1.2 - 0.2 * (us - 4.0) / 0.5
        else:
            level = min(1.2, 1.0 + 0.14 * (us - 4.5) / 0.5)
        vpp.append(level)
    return time, vpp


def test_recover_command(tmp_path, capsys):
    time, vpp = recovery_record()
    write(tmp_path / "recover.txt", [time, vpp])
    assert measure.main(["recover", str(tmp_path / "recover.txt"), "--after", "load=1.5u", "--after", "clock=4.5u"]) == 0
    out = figures(capsys.readouterr().out)
    assert out["load_us"] == pytest.approx(1.4, abs=2e-3)
    assert out["clock_us"] == pytest.approx(0.5, abs=2e-3)
    assert out["vpp_lowest_v"] == pytest.approx(0.3, abs=1e-3)


def test_recover_command_fails_without_entry(tmp_path, capsys):
    time, vpp = recovery_record()
    vpp = [min(level, 1.1) if t > 4e-6 else level for t, level in zip(time, vpp)]
    write(tmp_path / "recover.txt", [time, vpp])
    assert measure.main(["recover", str(tmp_path / "recover.txt"), "--after", "load=1.5u", "--after", "clock=4.5u"]) == 1
    out = capsys.readouterr().out
    assert "load_us = " in out and "clock_us" not in out
    assert measure.main(["recover", str(tmp_path / "recover.txt"), "--after", "load"]) == 2


def test_band_command_picks_the_named_column(tmp_path, capsys):
    time, signal = ramp_then_hold(rate=0.2e6)
    write(tmp_path / "system.txt", [time, [0.0] * len(time), signal])
    assert measure.main(["band", str(tmp_path / "system.txt"), "--columns", "wl,vpp", "--signal", "vpp",
                         "--start", "0.2u", "--prefix", "entry"]) == 0
    assert capsys.readouterr().out.split("\n")[0] == "entry_us = 0.7000"
    assert measure.main(["band", str(tmp_path / "system.txt"), "--columns", "wl,vpp", "--signal", "ml",
                         "--prefix", "entry"]) != 0


def test_burst_starts_split_at_long_pauses():
    events = [1.00e-6, 1.02e-6, 1.04e-6, 3.60e-6, 3.62e-6, 6.1e-6]
    assert measure.burst_starts(events, 200e-9) == [1.00e-6, 3.60e-6, 6.1e-6]
    assert measure.burst_starts(list(reversed(events)), 200e-9) == [1.00e-6, 3.60e-6, 6.1e-6]


def test_burst_starts_keep_every_event_without_pauses():
    events = [n * 20e-9 for n in range(10)]
    assert measure.burst_starts(events, 200e-9) == events


def test_burst_starts_of_a_single_burst_where_bursts_are_due():
    events = [15e-9, 35e-9, 25e-9]
    assert measure.burst_starts(events, 200e-9, bursts=True) == [15e-9]


def idle_record(bursts):
    """27 uA drawn at rest and 1 mA for 10 ns at each plate rise of branch A, which rises at the given times."""
    step = 0.5e-9
    time = [n * step for n in range(round(3e-6 / step) + 1)]
    plate_a = [1.0 if any(0 <= t - b < 5e-9 for b in bursts) else 0.0 for t in time]
    current = [-(1e-3 if any(0 <= t - b < 10e-9 for b in bursts) else 27e-6) for t in time]
    return [time, [1.19] * len(time), current, plate_a, [0.0] * len(time)]


def test_supply_command_idle_over_a_whole_cycle(tmp_path, capsys, monkeypatch):
    # 27 uA, plus 10 pC in a 1 us cycle
    write(tmp_path / "idle.txt", idle_record([0.5e-6, 1.5e-6]))
    monkeypatch.setenv("SIGNOFF_VDD", "1.0")
    assert measure.main(["supply", str(tmp_path / "idle.txt"), "--start", "0.1u"]) == 0
    text = capsys.readouterr().out
    # one whole cycle has no halves to give a drift, and says so
    assert "idd_drift_ua_us = none, one whole cycle" in text
    out = figures("\n".join(line for line in text.splitlines() if not line.startswith("idd_drift")))
    assert out["idd_ua"] == pytest.approx(27 + 10 * 0.973, rel=0.01)
    assert out["cycle_events"] == 1


def test_supply_command_idle_fails_on_one_burst(tmp_path, monkeypatch):
    # one burst of three events is no whole refresh cycle
    write(tmp_path / "idle.txt", idle_record([15e-9, 25e-9, 35e-9]))
    monkeypatch.setenv("SIGNOFF_VDD", "1.0")
    assert measure.main(["supply", str(tmp_path / "idle.txt"), "--start", "5n"]) == 2


# Regulated minimum

def test_first_skip_is_the_first_fall_after_entry():
    time = [n * 1e-9 for n in range(10)]
    decision = [1.0, 0.0, 1.0, 1.0, 1.0, 1.0, 0.0, 0.0, 1.0, 0.0]
    assert measure.first_skip(time, decision, 0.5, 2e-9) == pytest.approx(5.5e-9)
    assert measure.first_skip(time, [1.0] * 10, 0.5, 0) is None


def test_band_command_prints_the_regulated_minimum(tmp_path, capsys, monkeypatch):
    time = [n * 10e-9 for n in range(200)]
    # rise into the band (entry at 1.14 V), dip to 1.15 V while every event still fires, then regulate
    # between 1.17 and 1.19 V
    vpp = [min(1.0 + 0.004 * n, 1.19) for n in range(60)] + [1.15] + [1.17 + 0.02 * (n % 2) for n in range(139)]
    up = [1.0] * 70 + [0.0 if n % 3 else 1.0 for n in range(130)]
    write(tmp_path / "system.txt", [time, vpp, up])
    monkeypatch.setenv("SIGNOFF_VDD", "1.0")
    assert measure.main(["band", str(tmp_path / "system.txt"), "--columns", "vpp,up", "--prefix", "entry",
                         "--extremes", "--skip", "up"]) == 0
    printed = capsys.readouterr().out
    assert "vpp_min_v = 1.14000" in printed
    assert "vpp_reg_min_v = 1.17000" in printed


def test_band_command_fails_without_a_skip(tmp_path, monkeypatch):
    time = [n * 10e-9 for n in range(100)]
    vpp = [min(1.0 + 0.004 * n, 1.19) for n in range(100)]
    write(tmp_path / "system.txt", [time, vpp, [1.0] * 100])
    monkeypatch.setenv("SIGNOFF_VDD", "1.0")
    assert measure.main(["band", str(tmp_path / "system.txt"), "--columns", "vpp,up", "--prefix", "entry",
                         "--skip", "up"]) == 2
