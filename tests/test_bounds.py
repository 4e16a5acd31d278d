# ==============================================================================
# test_bounds.py                 Bounds on figures of benches without rows
# ==============================================================================

from lilvpp import bounds


def write_log(folder, corner, text):
    (folder / corner).mkdir(parents=True, exist_ok=True)
    (folder / corner / "post.log").write_text(text)


def test_figures_under_their_bound_pass(tmp_path):
    write_log(tmp_path, "tt", "clock_us = 0.2180\nload_us = 0.1880\nvpp_lowest_v = 0.8680\n")
    write_log(tmp_path, "slow", "clock_us = 0.5210\nload_us = 0.5220\n")
    assert bounds.main([str(tmp_path), "--corners", "tt,slow", "--max", "clock_us=3", "--max", "load_us=3"]) == 0


def test_a_figure_over_its_bound_fails_in_either_corner(tmp_path):
    write_log(tmp_path, "tt", "clock_us = 3.5\nload_us = 0.2\n")
    write_log(tmp_path, "slow", "clock_us = 0.5\nload_us = 0.2\n")
    assert bounds.main([str(tmp_path), "--corners", "tt,slow", "--max", "clock_us=3"]) == 1
    assert bounds.main([str(tmp_path), "--corners", "slow,tt", "--max", "clock_us=3"]) == 1
    lines, misses = bounds.judge(str(tmp_path), ["tt", "slow"], [("clock_us", 3.0)])
    assert misses == 1 and lines[0].startswith("miss tt")


def test_a_missing_figure_or_log_fails(tmp_path):
    write_log(tmp_path, "tt", "recover: no entry into 1.14 to 1.26 V after clock at 2.6e-06 s\nload_us = 0.2\n")
    assert bounds.main([str(tmp_path), "--corners", "tt", "--max", "clock_us=3"]) == 1
    assert bounds.main([str(tmp_path), "--corners", "fast", "--max", "load_us=3"]) == 1


def test_a_garbled_figure_fails(tmp_path):
    write_log(tmp_path, "tt", "clock_us = 0.2x\n")
    assert bounds.main([str(tmp_path), "--corners", "tt", "--max", "clock_us=3"]) != 0


def test_a_garbled_bound_fails(tmp_path):
    write_log(tmp_path, "tt", "clock_us = 0.2\n")
    assert bounds.main([str(tmp_path), "--corners", "tt", "--max", "clock_us"]) == 2
