# ==============================================================================
# test_stress.py             Stress measure on a netlist case and waveforms
# ==============================================================================

import math
import os

import numpy
import pytest

from lilvpp import stress

CASE = os.path.join(os.path.dirname(__file__), "cases", "stress", "deck.sp")

# Waveforms at 0 to 4 ns; each figure below is worked out by hand from them
TIME = [0, 1e-9, 2e-9, 3e-9, 4e-9]
WAVES = {
    "a":           [0.0, 1.2, 0.5, 0.0, -0.2],
    "b":           [0.0, 0.3, 1.4, 0.2, 0.0],
    "xtop.xleaf.w": [1.0, 1.0, 1.0, 1.0, 1.0],
    "vdd":         [1.0, 1.0, 1.0, 1.0, 1.0],
}


def write_raw(path, waves, time=TIME, flags="real", points=None, cut=0):
    names = ["time"] + list(waves)
    rows = numpy.array([time] + [waves[name] for name in waves], dtype="<f8").T
    lines = ["Title: case", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points or len(time)}", "Variables:"]
    for n, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        lines.append(f"\t{n}\t{name if name == 'time' else 'v(' + name + ')'}\t{kind}")
    body = rows.tobytes()
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode())
        handle.write(body[:len(body) - cut])
    return path


def run(tmp_path, capsys, waves=WAVES, **options):
    raw = write_raw(tmp_path / "case.raw", waves, **options)
    code = stress.main([CASE, str(raw), "--scope", "xtop"])
    out = capsys.readouterr()
    return code, out.out, out.err


def figures(text):
    values = {}
    lines = text.splitlines()
    for n, line in enumerate(lines):
        if " = " in line and not line.startswith(" "):
            name, value = line.split(" = ")
            following = lines[n + 1].strip() if n + 1 < len(lines) else ""
            values[name] = (float(value), following)
    return values


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_devices_flattened_with_ports_mapped():
    found = {d["name"]: d for d in stress.devices(CASE, ["xtop"])}
    assert sorted(found) == ["xtop.xleaf.xh1", "xtop.xleaf.xh2", "xtop.xleaf.xp1", "xtop.xn1"]
    assert (found["xtop.xn1"]["d"], found["xtop.xn1"]["g"], found["xtop.xn1"]["s"]) == ("a", "b", "0")
    assert found["xtop.xleaf.xp1"]["s"] == "xtop.xleaf.w"
    assert found["xtop.xleaf.xp1"]["d"] == "b"
    assert math.isclose(found["xtop.xleaf.xp1"]["length"], 0.13e-6)
    assert found["xtop.xleaf.xh1"]["kind"] == "hv" and found["xtop.xleaf.xh1"]["polarity"] == "n"
    assert found["xtop.xleaf.xh2"]["polarity"] == "p"


def test_scope_leaves_other_instances_out():
    names = [d["name"] for d in stress.devices(CASE, ["xout"])]
    assert names == ["xout.xn9"]


def test_unknown_scope_fails():
    with pytest.raises(stress.StressError):
        stress.devices(CASE, ["xnone"])


def test_device_without_length_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("case\nXTOP a b 0 0 sg13_lv_nmos w=1u\n.end\n")
    with pytest.raises(stress.StressError):
        stress.devices(str(deck), ["xtop"])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(stress.StressError):
        stress.devices(str(tmp_path / "none.sp"), ["xtop"])


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_figures_and_devices(tmp_path, capsys):
    code, out, err = run(tmp_path, capsys)
    assert code == 0, err
    values = figures(out)
    assert values["lv_vgs_v"][0] == pytest.approx(1.4)
    assert "xtop.xn1 at 2.00 ns" in values["lv_vgs_v"][1]
    assert values["lv_vds_v"][0] == pytest.approx(1.2)
    assert "xtop.xn1 at 1.00 ns" in values["lv_vds_v"][1]
    assert values["hv_vgs_v"][0] == pytest.approx(1.4)
    assert "xtop.xleaf.xh1" in values["hv_vgs_v"][1]
    assert values["hv_vgd_v"][0] == pytest.approx(1.4)
    assert "xtop.xleaf.xh2" in values["hv_vgd_v"][1]
    assert values["hv_vds_v"][0] == pytest.approx(1.2)
    assert "xtop.xleaf.xh1" in values["hv_vds_v"][1]
    assert values["hv_short_devices"][0] == 1
    assert "xtop.xleaf.xh1 at L = 0.45 um" in out
    assert values["devices_read"][0] == 4


def test_junction_sign_of_each_polarity(tmp_path, capsys):
    code, out, err = run(tmp_path, capsys)
    assert code == 0, err
    values = figures(out)
    # PMOS drain b 0.4 V above its well w; NMOS drain a 0.2 V under its bulk
    assert values["lv_junction_v"][0] == pytest.approx(0.4)
    assert "drain junction of xtop.xleaf.xp1 at 2.00 ns" in values["lv_junction_v"][1]
    assert values["hv_junction_v"][0] == pytest.approx(0.4)
    assert "xtop.xleaf.xh2" in values["hv_junction_v"][1]
    assert values["junction_v"][0] == pytest.approx(0.4)


def test_nmos_junction_wins_when_larger(tmp_path, capsys):
    waves = dict(WAVES, a=[0.0, 1.2, 0.5, 0.0, -0.6])
    code, out, err = run(tmp_path, capsys, waves=waves)
    assert code == 0, err
    values = figures(out)
    assert values["lv_junction_v"][0] == pytest.approx(0.6)
    assert "drain junction of xtop.xn1 at 4.00 ns" in values["lv_junction_v"][1]


def test_well_under_substrate_is_forward(tmp_path, capsys):
    waves = dict(WAVES)
    waves["xtop.xleaf.w"] = [1.0, 1.0, 1.0, 1.0, -0.5]
    code, out, err = run(tmp_path, capsys, waves=waves)
    assert code == 0, err
    values = figures(out)
    # at 4 ns the PMOS drain b (0 V) is 0.5 V above the well as well, so either
    # junction of xp1 sets 0.5 V; the hv PMOS source a (-0.2 V) is 0.3 V above it
    assert values["lv_junction_v"][0] == pytest.approx(0.5)
    assert "xtop.xleaf.xp1 at 4.00 ns" in values["lv_junction_v"][1]


@pytest.mark.parametrize("order", [0, 1])
def test_worst_in_both_orders(order):
    vectors = {"time": numpy.array([0.0, 1e-9]), "x": numpy.array([0.0, 1.1]), "y": numpy.array([0.0, 1.3])}
    first = {"name": "first", "kind": "lv", "polarity": "n", "d": "x", "g": "0", "s": "0", "b": "0"}
    second = {"name": "second", "kind": "lv", "polarity": "n", "d": "y", "g": "0", "s": "0", "b": "0"}
    pair = [first, second] if order == 0 else [second, first]
    table = stress.worst(pair, vectors)
    assert table[("lv", "vds")][2] == "second"
    assert table[("lv", "vds")][0] == pytest.approx(1.3)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_raw_fails(tmp_path, capsys):
    code = stress.main([CASE, str(tmp_path / "none.raw"), "--scope", "xtop"])
    assert code == 1
    assert "no waveform file" in capsys.readouterr().err


def test_missing_node_fails(tmp_path, capsys):
    waves = {name: wave for name, wave in WAVES.items() if name != "xtop.xleaf.w"}
    code, out, err = run(tmp_path, capsys, waves=waves)
    assert code == 1
    assert "no waveform of node xtop.xleaf.w" in err


def test_truncated_raw_fails(tmp_path, capsys):
    code, out, err = run(tmp_path, capsys, cut=8)
    assert code == 1
    assert "bytes of data" in err


def test_nan_fails(tmp_path, capsys):
    waves = dict(WAVES, a=[0.0, float("nan"), 0.5, 0.0, -0.2])
    code, out, err = run(tmp_path, capsys, waves=waves)
    assert code == 1
    assert "NaN" in err


def test_complex_raw_fails(tmp_path, capsys):
    code, out, err = run(tmp_path, capsys, flags="complex")
    assert code == 1
    assert "flags" in err
