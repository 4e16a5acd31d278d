# ==============================================================================
# test_records.py                Record measurements on synthetic records
# ==============================================================================

import pytest

from lilvpp import records
from lilvpp.records import RecordError

STEP = 2.5e-9


def write_record(path, samples, meta=None, end=True, header=records.HEADER):
    """A record as the benches write it, from (time_s, vpp, load, charge, fired, skipped) tuples."""
    lines = [header]
    for name, value in (meta or {}).items():
        lines.append(f"# {name} {value}")
    for moment, vpp, load, charge, fired, skipped in samples:
        lines.append(f"{moment * 1e9:.4f} {vpp:.7f} {load:.6e} {charge:.9e} {fired} {skipped}")
    if end:
        lines.append(records.END)
    path.write_text("\n".join(lines) + "\n")
    return path


def sawtooth(count, low=1.19, high=1.21, period=40):
    """VPP falling linearly from high to low over each period of samples, then back at high."""
    return [high - (high - low) * (n % period) / (period - 1) for n in range(count)]


# Known answers

def test_regulation_of_a_sawtooth():
    count = 4000
    time = [n * STEP for n in range(count)]
    figures = records.regulation(time, sawtooth(count), time[0], time[-1])
    assert figures["low"] == pytest.approx(1.19)
    assert figures["high"] == pytest.approx(1.21)
    assert figures["ripple"] == pytest.approx(0.02)
    assert figures["mean"] == pytest.approx(1.20, abs=2e-4)
    assert abs(figures["drift"]) < 1e-4


def test_drift_is_second_half_against_first_with_its_sign():
    time = [n * STEP for n in range(1001)]
    slope = 1e3  # V/s, so 2.5 mV over the window
    rising = [1.2 + slope * moment for moment in time]
    falling = [1.2 - slope * moment for moment in time]
    span = time[-1]
    assert records.regulation(time, rising, 0, span)["drift"] == pytest.approx(slope * span / 2)
    assert records.regulation(time, falling, 0, span)["drift"] == pytest.approx(-slope * span / 2)


def test_extremes_in_both_orders():
    time = [n * STEP for n in range(6)]
    early_low = [1.20, 1.15, 1.20, 1.20, 1.25, 1.20]
    late_low = [1.20, 1.25, 1.20, 1.20, 1.15, 1.20]
    for vpp in (early_low, late_low):
        figures = records.regulation(time, vpp, 0, time[-1])
        assert (figures["low"], figures["high"]) == (1.15, 1.25)
        assert figures["ripple"] == pytest.approx(0.10)


def test_window_limits_the_extremes():
    time = [n * STEP for n in range(10)]
    vpp = [1.30, 1.20, 1.21, 1.19, 1.20, 1.20, 1.20, 1.20, 1.20, 1.00]
    figures = records.regulation(time, vpp, time[1], time[8])
    assert (figures["low"], figures["high"]) == (1.19, 1.21)


def test_rate_current_and_efficiency():
    time = [n * STEP for n in range(401)]
    fired = [n // 4 for n in range(401)]       # one event every 10 ns
    charge = [2e-6 * moment for moment in time]  # 2 uA
    assert records.rate(time, fired, 0, time[-1]) == pytest.approx(1e8)
    assert records.supply_current(time, charge, 0, time[-1]) == pytest.approx(2e-6)
    assert records.efficiency(1.2, 50e-6, 1.0, 150e-6) == pytest.approx(40.0)
    assert records.efficiency(1.2, 0.0, 1.0, 20e-6) == 0.0


def test_load_figures_of_a_written_record(tmp_path):
    count = 8001
    vpp = sawtooth(count)
    samples = [(n * STEP, vpp[n], 50e-6, 120e-6 * n * STEP, n // 8, n // 16) for n in range(count)]
    figures = records.load_figures(records.read_record(write_record(tmp_path / "r.txt", samples)), vdd=1.0)
    span = (count - 1) * STEP
    assert figures["load"] == 50e-6
    assert figures["idd"] == pytest.approx(120e-6, rel=1e-6)
    assert figures["fired_per_s"] == pytest.approx(((count - 1) // 8) / span)
    assert figures["eff"] == pytest.approx(100 * figures["mean"] * 50e-6 / 120e-6, rel=1e-6)
    assert figures["ripple"] == pytest.approx(0.02, abs=1e-6)
    assert figures["in_band"]


def test_step_record_entry_and_miss(tmp_path):
    time = [n * 10e-9 for n in range(300)]
    vpp = [1.0 if moment < 1.2e-6 else 1.20 for moment in time]
    vpp[130] = 1.15
    vpp[250] = 1.13
    vpp[270] = 1.22
    skipped = [0 if n < 200 else n - 199 for n in range(300)]
    samples = [(moment, level, 0.0, 1e-15 * n, n, skip) for n, (moment, level, skip) in enumerate(zip(time, vpp, skipped))]
    record = records.read_record(write_record(tmp_path / "s.txt", samples, meta={"enable_ns": 1000.0}))
    figures = records.step_figures(record)
    assert figures["entry"] == pytest.approx(0.2e-6, abs=11e-9)
    assert figures["low"] == 1.13
    assert figures["high"] == 1.22
    assert not figures["in_band"]
    assert figures["skip"] == pytest.approx(1.0e-6, abs=1e-12)
    assert (figures["reg_low"], figures["reg_high"]) == (1.13, 1.22)


def test_step_record_that_never_skips(tmp_path):
    samples = [(n * 10e-9, 1.2, 0.0, 1e-15 * n, n, 0) for n in range(100)]
    record = records.read_record(write_record(tmp_path / "s.txt", samples, meta={"enable_ns": 100.0}))
    with pytest.raises(RecordError, match="never regulated"):
        records.step_figures(record)


def test_step_record_that_never_enters(tmp_path):
    samples = [(n * 10e-9, 1.0, 0.0, 1e-15 * n, n, 0) for n in range(100)]
    record = records.read_record(write_record(tmp_path / "s.txt", samples, meta={"enable_ns": 100.0}))
    figures = records.step_figures(record)
    assert figures["entry"] is None and not figures["in_band"]


# Missing and garbled input

GOOD = [(n * STEP, 1.2, 0.0, 1e-15 * n, n, 0) for n in range(5)]


def test_missing_record(tmp_path):
    with pytest.raises(RecordError, match="no record"):
        records.read_record(tmp_path / "absent.txt")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(records.HEADER, "# time vpp"), "first line"),
    (lambda text: text.replace(records.END + "\n", ""), "did not finish"),
    (lambda text: text.replace("1.2000000 0.000000e+00", "1.2000000", 1), "fields"),
    (lambda text: text.replace("1.2000000", "one", 1), "unreadable"),
    (lambda text: text.replace("1.2000000", "nan", 1), "not finite"),
    (lambda text: text.replace("2.5000 ", "0.0000 ", 1), "time does not advance"),
    (lambda text: text.replace(" 2 0\n", " 0 0\n", 1), "count falls"),
    (lambda text: text.replace(records.HEADER + "\n", records.HEADER + "\n# enable_ns\n"), "comment"),
    (lambda text: records.HEADER + "\n" + records.END + "\n", "fewer than three"),
])
def test_garbled_record(tmp_path, change, message):
    path = write_record(tmp_path / "r.txt", GOOD)
    path.write_text(change(path.read_text()))
    with pytest.raises(RecordError, match=message):
        records.read_record(path)


def test_load_that_changes_in_a_constant_load_record(tmp_path):
    samples = [(n * STEP, 1.2, 50e-6 if n > 2 else 0.0, 1e-15 * n, n, 0) for n in range(6)]
    with pytest.raises(RecordError, match="load changes"):
        records.load_figures(records.read_record(write_record(tmp_path / "r.txt", samples)), vdd=1.0)


def test_record_without_supply_charge(tmp_path):
    samples = [(n * STEP, 1.2, 0.0, 0.0, n, 0) for n in range(6)]
    with pytest.raises(RecordError, match="no supply charge"):
        records.load_figures(records.read_record(write_record(tmp_path / "r.txt", samples)), vdd=1.0)


def test_step_record_without_enable(tmp_path):
    with pytest.raises(RecordError, match="enable_ns"):
        records.step_figures(records.read_record(write_record(tmp_path / "r.txt", GOOD)))


def test_empty_window():
    with pytest.raises(RecordError, match="empty window"):
        records.regulation([0.0, 1.0, 2.0], [1.2, 1.2, 1.2], 1.0, 1.0)


def test_command_fails_without_model(tmp_path):
    code = records.main(["load", "--out", str(tmp_path / "out"), "--model", str(tmp_path / "nomodel.sv")])
    assert code == 2


def test_missing_parameter_file(tmp_path):
    with pytest.raises(RecordError, match="no parameter file"):
        records.plusargs(tmp_path / "absent.txt")


# Datasheet curves from the records and sample runs

def test_margin_curve_from_bench_margins():
    from lilvpp import datasheet

    margins = [0.40, 0.42, 0.38]  # flip voltages 0.74, 0.72 and 0.76 V
    mean_line, low_line, flip, sigma = datasheet.margin_curve(margins, [0.9, 1.14])
    assert flip == pytest.approx(0.74)
    assert sigma == pytest.approx(0.02)
    assert mean_line == pytest.approx([0.16, 0.40])
    assert low_line == pytest.approx([0.10, 0.34])


def test_record_table_round_trip_and_garbled(tmp_path):
    from lilvpp import datasheet

    path = tmp_path / "load.csv"
    row = "50,1.2,1.19,1.21,20,0.1,2e7,130,45,1"
    path.write_text("# source line, with commas\n" + ",".join(records.TABLE_COLUMNS) + "\n" + row + "\n")
    assert datasheet.read_record_table(path)[0]["eff_pct"] == 45.0
    path.write_text(",".join(records.TABLE_COLUMNS) + "\n" + row.replace("1.19", "low") + "\n")
    with pytest.raises(datasheet.DatasheetError, match="unreadable"):
        datasheet.read_record_table(path)
    path.write_text("load_ua,mean_v\n50,1.2\n")
    with pytest.raises(datasheet.DatasheetError, match="header"):
        datasheet.read_record_table(path)
    with pytest.raises(datasheet.DatasheetError, match="no "):
        datasheet.read_record_table(tmp_path / "absent.csv")
