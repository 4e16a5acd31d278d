# ==============================================================================
# test_model.py                  Fits of the model bench on synthetic records
# ==============================================================================

import pytest

from lilvpp import model
from lilvpp.measure import MeasureError

STEP = 0.05e-9
VDD = 1.0
LEVELS = [1.0, 1.2]

# known answers of the synthetic pump
G_EVENT = 3.0e-12
V_DROP = 0.25
V_FIRST = 0.4
K_VDD = 2.1
Q_VDD_FIRE = 0.5e-12
Q_VDD_SKIP = 0.08e-12
Q_VPP_SKIP = 0.01e-12
T_COMPARE = 3.0e-9
T_TRANSFER = 4.5e-9
R_CLAMP = 240.0


def pulse(time, start, width, charge):
    """Rectangular current carrying the charge over [start, start + width]."""
    return [charge / width if start <= moment < start + width else 0.0 for moment in time]


def synthetic_pump():
    """A record as the pump deck writes it: CLK edges every 10 ns from 2 ns and EN at 0.3 us, so slots from
    302 ns. The first slot of each branch falls short by V_FIRST, ten slots fire, the next two are left out
    and the two after them are skipped. Before EN the clamp passes its current at 20 mV."""
    stop = 443e-9
    time = [n * STEP for n in range(round(stop / STEP) + 1)]
    clk = [VDD if (moment - 2e-9) % 20e-9 < 10e-9 and moment >= 2e-9 else 0.0 for moment in time]
    values = {"clk": clk, "cmpck": [0.0] * len(time)}
    slots = [302e-9 + 10e-9 * k for k in range(14)]
    for k, level in enumerate(LEVELS, 1):
        ipp, idd = [0.0] * len(time), [0.0] * len(time)
        for n, start in enumerate(slots):
            if n < model.FIRED:
                shortfall = V_FIRST if n < 2 else 0.0
                q = G_EVENT * (2 * VDD - V_DROP - shortfall - level)
                # transfer pulse 2 ns wide centred on T_TRANSFER, supply drawn over the slot's first 6 ns
                ipp = add(ipp, pulse(time, start + T_TRANSFER - 1e-9, 2e-9, q))
                idd = add(idd, pulse(time, start + 1e-9, 6e-9, -(Q_VDD_FIRE + K_VDD * q)))
            elif n >= model.SKIPPED[0]:
                ipp = add(ipp, pulse(time, start + 2e-9, 4e-9, -Q_VPP_SKIP))
                idd = add(idd, pulse(time, start + 1e-9, 4e-9, -Q_VDD_SKIP))
        values[f"ipp{k}"], values[f"idd{k}"] = ipp, idd
    for start in slots:
        values["cmpck"] = [max(a, b) for a, b in zip(values["cmpck"], pulse(time, start + T_COMPARE, 4e-9, 4e-9 * VDD))]
    values["ipp1"] = add(values["ipp1"], pulse(time, 0.1e-6, 0.18e-6, 0.18e-6 * model.CLAMP[2] / R_CLAMP))
    return time, values


def add(first, second):
    return [a + b for a, b in zip(first, second)]


@pytest.fixture(scope="module")
def fitted():
    time, values = synthetic_pump()
    return model.pump_fit(time, values, VDD, LEVELS)


# Pump fit

@pytest.mark.parametrize("name, answer", [
    ("g_event", G_EVENT), ("v_drop", V_DROP), ("v_first", V_FIRST), ("k_vdd", K_VDD),
    ("q_vdd_fire", Q_VDD_FIRE), ("q_vdd_skip", Q_VDD_SKIP), ("q_vpp_skip", Q_VPP_SKIP),
    ("t_compare", T_COMPARE), ("t_transfer", T_TRANSFER), ("r_clamp", R_CLAMP)])
def test_pump_fit_recovers_each_parameter(fitted, name, answer):
    params, _, _ = fitted
    assert params[name] == pytest.approx(answer, rel=0.02)


def test_pump_fit_charges_per_level(fitted):
    _, measured, residual = fitted
    assert [m["q"] for m in measured] == pytest.approx([G_EVENT * (2 * VDD - V_DROP - v) for v in LEVELS], rel=1e-3)
    assert residual < 1e-15


def test_pump_fit_needs_enough_slots():
    time, values = synthetic_pump()
    cut = round(400e-9 / STEP)
    with pytest.raises(MeasureError):
        model.pump_fit(time[:cut], {name: column[:cut] for name, column in values.items()}, VDD, LEVELS)


def test_pump_fit_rejects_charge_rising_with_vpp():
    time, values = synthetic_pump()
    values["ipp1"], values["ipp2"] = values["ipp2"], values["ipp1"]
    with pytest.raises(MeasureError):
        model.pump_fit(time, values, VDD, LEVELS)


def test_pump_fit_needs_one_comparator_clock_a_slot():
    time, values = synthetic_pump()
    values["cmpck"] = [0.0] * len(time)
    with pytest.raises(MeasureError):
        model.pump_fit(time, values, VDD, LEVELS)


# Pieces

def test_line_fit_both_orders():
    assert model.line_fit([1.0, 2.0, 3.0], [1.0, -1.0, -3.0])[:2] == pytest.approx((-2.0, 3.0))
    assert model.line_fit([3.0, 1.0], [5.0, 1.0])[:2] == pytest.approx((2.0, -1.0))


@pytest.mark.parametrize("x, y", [([1.0], [2.0]), ([1.0, 1.0], [2.0, 3.0]), ([1.0, 2.0], [1.0])])
def test_line_fit_rejects_a_degenerate_set(x, y):
    with pytest.raises(MeasureError):
        model.line_fit(x, y)


def test_window_charge_and_sign():
    time = [n * STEP for n in range(401)]
    current = pulse(time, 5e-9, 4e-9, 2e-12)
    assert model.window_charge(time, current, 0.0, 20e-9) == pytest.approx(2e-12, rel=0.02)
    assert model.window_charge(time, [-value for value in current], 0.0, 20e-9) == pytest.approx(-2e-12, rel=0.02)


def test_centroid_of_an_early_and_a_late_pulse():
    time = [n * STEP for n in range(201)]
    assert model.centroid(time, pulse(time, 1e-9, 2e-9, 1e-12), 0.0, 10e-9) == pytest.approx(2e-9, rel=0.03)
    assert model.centroid(time, pulse(time, 6e-9, 2e-9, 1e-12), 0.0, 10e-9) == pytest.approx(7e-9, rel=0.03)
    with pytest.raises(MeasureError):
        model.centroid(time, [-value for value in pulse(time, 1e-9, 2e-9, 1e-12)], 0.0, 10e-9)


def test_printed_values():
    text = "r_div = 1.0e6\nc_res   =  2.01e-10\nother = 3\n"
    assert model.printed_values(text, ["r_div", "c_res"]) == {"r_div": 1.0e6, "c_res": 2.01e-10}
    with pytest.raises(MeasureError):
        model.printed_values(text, ["r_div", "v_trip"])
    with pytest.raises(MeasureError):
        model.printed_values("v_trip = failed\n", ["v_trip"])
    with pytest.raises(MeasureError):
        model.printed_values("v_trip = nan\n", ["v_trip"])


def test_loop_fit_splits_the_trip():
    loop = {"r_div": 1e6, "k_div": 0.5, "v_ref": 0.6, "c_res": 2e-10, "v_trip": 1.21, "t_decide": 2e-9,
            "i_static": 1e-5}
    assert model.loop_fit(loop)["v_offset"] == pytest.approx(0.005)
    assert model.loop_fit(dict(loop, v_trip=1.19))["v_offset"] == pytest.approx(-0.005)


def test_deck_text_replaces_the_cells(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include ../../cells/pump.spice\n.include ../cells/clk4ph.spice\nV1 a 0 1\n.end\n")
    text = model.deck_text(deck, "/h/header.spice", "/h/cells.spice")
    assert text.splitlines() == ["title", ".include /h/header.spice", ".include /h/cells.spice", "V1 a 0 1", ".end"]
    deck.write_text("title\nV1 a 0 1\n.end\n")
    with pytest.raises(MeasureError):
        model.deck_text(deck, "/h/header.spice", "/h/cells.spice")


# Model and its parameter file

def full_params():
    return {"vdd": 1.0, "c_res": 201e-12, "r_div": 1e6, "r_clamp": 200.0, "i_static": 10e-6, "g_event": 3e-12,
            "v_drop": 0.25, "v_first": 0.4, "k_vdd": 2.0, "q_vdd_fire": 0.5e-12, "q_vdd_skip": 0.1e-12,
            "q_vpp_skip": 0.0, "k_div": 0.5085, "v_ref": 0.6, "v_offset": 0.0, "t_compare": 3e-9, "t_decide": 1e-9, "t_transfer": 5e-9}


def test_model_wake_from_a_written_file(tmp_path):
    params = tmp_path / "model_params.txt"
    model.write_params(params, full_params(), "a test")
    wake = model.model_wake(tmp_path, params)
    # 3 pF at 0.75 V of headroom gives about 11 mV an event at first, so the 155 mV to the band take 10 to
    # 40 slots of 10 ns
    assert 0.1e-6 < wake < 0.4e-6


def test_model_rejects_an_unknown_parameter(tmp_path):
    params = tmp_path / "model_params.txt"
    model.write_params(params, full_params(), "a test")
    params.write_text(params.read_text() + "g_evnt 3e-12\n")
    with pytest.raises(MeasureError):
        model.model_wake(tmp_path, params)


def test_model_rejects_a_missing_parameter(tmp_path):
    params = tmp_path / "model_params.txt"
    model.write_params(params, full_params(), "a test")
    params.write_text("".join(line for line in params.read_text().splitlines(True) if not line.startswith("v_offset")))
    with pytest.raises(MeasureError):
        model.model_wake(tmp_path, params)
