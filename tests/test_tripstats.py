# ==============================================================================
# test_tripstats.py              Trip statistics on synthetic run folders
# ==============================================================================

import math

import pytest

from lilvpp import tripstats

SIGMA = 0.005
MEAN = 1.18


def known_samples(count=50):
    """Half the samples a step above the mean and half below, so the sample sigma is exactly SIGMA."""
    step = SIGMA * math.sqrt((count - 1) / count)
    return [MEAN + step if n % 2 else MEAN - step for n in range(count)]


def write_run(folder, samples, logs=None, rows=True):
    spec = folder / "spec"
    for n, value in enumerate(samples, 1):
        run = spec / "trip" / f"slow_sample_{n}"
        run.mkdir(parents=True)
        text = logs.get(n) if logs and n in logs else f"vpp_trip_v          =  {value:.6e}\ntdec_ns             =  3.10000e+00\n"
        (run / "run.log").write_text(text)
    lines = ["row,where,value,unit,netlist"]
    if rows:
        count = len(samples)
        mean = sum(samples) / count
        sigma = math.sqrt(sum((value - mean) ** 2 for value in samples) / (count - 1))
        for value in (mean - 3 * sigma, mean + 3 * sigma):
            lines.append(f'trip_spread,"slow, 3sigma of {count} samples",{value!r},V,schematic')
    (spec / "values.csv").write_text("\n".join(lines) + "\n")


# Known answers

def test_known_mean_and_sigma(tmp_path):
    write_run(tmp_path, known_samples())
    stats = tripstats.trip_stats(tmp_path)
    assert stats["runs"] == 50 and stats["failed"] == 0
    assert stats["mean"] == pytest.approx(MEAN, abs=1e-6)
    assert stats["sigma"] == pytest.approx(SIGMA, rel=1e-3)
    assert stats["low"] == pytest.approx(MEAN - 3 * SIGMA, abs=1e-5)
    assert stats["high"] == pytest.approx(MEAN + 3 * SIGMA, abs=1e-5)


def test_sigma_scales_and_mean_moves(tmp_path):
    wide = [MEAN + 2 * (value - MEAN) for value in known_samples()]
    write_run(tmp_path / "wide", wide)
    write_run(tmp_path / "low", [value - 0.02 for value in known_samples()])
    assert tripstats.trip_stats(tmp_path / "wide")["sigma"] == pytest.approx(2 * SIGMA, rel=1e-3)
    assert tripstats.trip_stats(tmp_path / "low")["mean"] == pytest.approx(MEAN - 0.02, abs=1e-6)


def test_sample_order_does_not_matter(tmp_path):
    samples = [1.17 + 0.001 * n for n in range(20)]
    write_run(tmp_path / "up", samples)
    write_run(tmp_path / "down", list(reversed(samples)))
    assert tripstats.trip_stats(tmp_path / "up")["sigma"] == pytest.approx(tripstats.trip_stats(tmp_path / "down")["sigma"])


# Failed runs

def test_failed_runs_are_counted(tmp_path):
    stopped = "doAnalyses: TRAN:  Timestep too small; time = 1.84708e-06\nrun simulation(s) aborted\n"
    unmeasured = "vpp_trip_v          =   failed\n"
    write_run(tmp_path, known_samples(), logs={7: stopped, 31: unmeasured}, rows=False)
    stats = tripstats.trip_stats(tmp_path)
    assert stats["failed"] == 2
    assert stats["failed_runs"] == ["slow_sample_7", "slow_sample_31"]
    assert stats["finished"] == 48
    assert tripstats.main([str(tmp_path)]) == 1


def test_missing_log_is_a_failed_run(tmp_path):
    write_run(tmp_path, known_samples(10), rows=False)
    (tmp_path / "spec" / "trip" / "slow_sample_4" / "run.log").unlink()
    assert tripstats.trip_stats(tmp_path)["failed"] == 1


# Bad input

def test_garbled_values_file_fails(tmp_path):
    write_run(tmp_path, known_samples())
    (tmp_path / "spec" / "values.csv").write_text("row,where,value\ntrip_spread,slow,1.16x\n")
    with pytest.raises(tripstats.TripStatsError):
        tripstats.trip_stats(tmp_path)
    assert tripstats.main([str(tmp_path)]) == 2


def test_unreadable_row_value_fails(tmp_path):
    write_run(tmp_path, known_samples())
    values = tmp_path / "spec" / "values.csv"
    values.write_text(values.read_text().replace("trip_spread,\"slow, 3sigma of 50 samples\",1.1", "trip_spread,\"slow, 3sigma of 50 samples\",x1.1", 1))
    with pytest.raises(tripstats.TripStatsError):
        tripstats.trip_stats(tmp_path)


def test_values_file_that_disagrees_with_the_logs_fails(tmp_path):
    write_run(tmp_path, known_samples())
    values = tmp_path / "spec" / "values.csv"
    lines = values.read_text().splitlines()
    low = float(lines[1].rsplit(",", 3)[1])
    lines[1] = lines[1].replace(repr(low), repr(low - 0.0001))
    values.write_text("\n".join(lines) + "\n")
    with pytest.raises(tripstats.TripStatsError):
        tripstats.trip_stats(tmp_path)


def test_missing_values_file_fails(tmp_path):
    write_run(tmp_path, known_samples())
    (tmp_path / "spec" / "values.csv").unlink()
    with pytest.raises(tripstats.TripStatsError):
        tripstats.trip_stats(tmp_path)


def test_no_runs_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(tripstats.TripStatsError):
        tripstats.trip_stats(tmp_path)
