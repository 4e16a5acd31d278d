"""Sums of the CPU and elapsed time lines of ngspice logs."""

from lilvpp import cputime


def write(root, path, text):
    log = root / path / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


def test_sums_cpu_and_elapsed_by_bench(tmp_path):
    write(tmp_path, "lilvpp/spec/wake/tt", "Total analysis time (seconds) = 10.5\nngspice CPU time (seconds) = 9.25\n")
    write(tmp_path, "lilvpp/spec/wake/slow", "Total analysis time (seconds) = 20\nngspice CPU time (seconds) = 19.75\n")
    write(tmp_path, "lilvpp/spec/trip/slow_sample_1", "Total analysis time (seconds) = 3\n")
    write(tmp_path, "recover/spec/recover/tt", "doAnalyses: TRAN:  Timestep too small\n")
    write(tmp_path, "lilvpp/faults/slip/run/spec/openloop/slow", "Total analysis time (seconds) = 4\nngspice CPU time (seconds) = 3.5\n")
    benches = cputime.read(tmp_path)
    assert benches["lilvpp/wake"] == [29.0, 30.5, 2, 2, 0, 29.0]
    assert benches["lilvpp/trip"] == [0.0, 3.0, 1, 0, 0, 3.0]
    assert benches["recover/recover"] == [0.0, 0.0, 1, 0, 1, 0.0]
    assert benches["lilvpp/openloop (fault slip)"] == [3.5, 4.0, 1, 1, 0, 3.5]


def test_no_logs_is_an_error(tmp_path, capsys):
    assert cputime.main([str(tmp_path)]) == 1
    assert "no ngspice logs" in capsys.readouterr().out


def test_charged_total_against_budget(tmp_path, capsys):
    write(tmp_path, "lilvpp/spec/wake/tt", "Total analysis time (seconds) = 10.5\nngspice CPU time (seconds) = 9.25\n")
    write(tmp_path, "lilvpp/spec/trip/slow_sample_1", "Total analysis time (seconds) = 3\n")
    assert cputime.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "charged time 12 s" in out and "within the CI budget of 9000 s" in out


def test_charged_total_over_budget(tmp_path, capsys):
    write(tmp_path, "lilvpp/spec/system/tt", "Total analysis time (seconds) = 9100\nngspice CPU time (seconds) = 9050\n")
    assert cputime.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "charged time 9050 s" in out and "over the CI budget of 9000 s" in out
