# ==============================================================================
# test_flow_report.py            Readers of the logic flow's reports
# ==============================================================================

import importlib.util
import json
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "flow" / "run.py"
spec = importlib.util.spec_from_file_location("flow_run", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

REPORT = """\
OpenROAD 26Q2
[INFO ODB-0227] LEF file: sg13g2_tech.lef
worst slack max 7.6337
worst slack min 0.1105
"""


# Slack

def test_slack_known_values():
    assert flow.slack(REPORT, "slow") == (7.6337, 0.1105)


def test_slack_negative_values():
    text = "worst slack max -0.2500\nworst slack min -0.0310\n"
    assert flow.slack(text, "fast") == (-0.25, -0.031)


def test_slack_setup_and_hold_not_swapped():
    text = "worst slack min 0.5000\nworst slack max 9.0000\n"
    assert flow.slack(text, "slow") == (9.0, 0.5)


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 7.6337\n",
    "worst slack max INF\nworst slack min 0.1105\n",
    "worst slack max 7.6337\nworst slack max 7.0000\nworst slack min 0.1105\n",
    "Error: no clocks\n",
])
def test_slack_missing_or_garbled(text):
    with pytest.raises(flow.FlowError):
        flow.slack(text, "slow")


# Worst over corners

@pytest.mark.parametrize("by_corner", [
    {"slow": 0.11, "fast": 0.34},
    {"slow": 0.34, "fast": 0.11},
])
def test_worst_in_both_orders(by_corner):
    assert flow.worst(by_corner) == 0.11


def test_worst_of_no_corner():
    with pytest.raises(flow.FlowError):
        flow.worst({})


# Route violations

def write_metrics(tmp_path, metrics):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps(metrics))
    return path


@pytest.mark.parametrize("count", [0, 3])
def test_route_violations_known(tmp_path, count):
    path = write_metrics(tmp_path, {"detailedroute__route__drc_errors__iter:0": 51,
                                    "detailedroute__route__drc_errors": count})
    assert flow.route_violations(path) == count


@pytest.mark.parametrize("metrics", [
    {},
    {"detailedroute__route__drc_errors": "0"},
    {"detailedroute__route__drc_errors": 1.5},
    {"detailedroute__route__drc_errors": -1},
    {"detailedroute__route__drc_errors": True},
])
def test_route_violations_garbled(tmp_path, metrics):
    with pytest.raises(flow.FlowError):
        flow.route_violations(write_metrics(tmp_path, metrics))


def test_route_violations_missing_or_cut(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path / "5_2_route.json")
    path = tmp_path / "5_2_route.json"
    path.write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(flow.FlowError):
        flow.route_violations(path)


# Cell models for Icarus

CELL = """\
module sg13g2_dfrbpq_1 (Q, CLK, D, RESET_B);
	output Q;
	input CLK, D, RESET_B;
	wire delayed_D, delayed_RESET_B, delayed_CLK;
	ihp_dff_r (int_fwire_IQ, notifier, delayed_CLK, delayed_D, int_fwire_r, xcr_0);
	specify
		ifnone
			(posedge CLK => (Q : D)) = (0.0,0.0);
		$setuphold (posedge CLK, posedge D, 0, 0, notifier,,, delayed_CLK, delayed_D);
	endspecify
endmodule
"""


def test_cell_models_drop_specify_and_tie_delayed_nets():
    text = flow.cell_models(CELL)
    assert "specify" not in text and "setuphold" not in text and "delayed_" not in text
    assert "ihp_dff_r (int_fwire_IQ, notifier, CLK, D, int_fwire_r, xcr_0);" in text
    assert "module sg13g2_dfrbpq_1" in text and "endmodule" in text


def test_cell_models_without_specify():
    with pytest.raises(flow.FlowError):
        flow.cell_models("module x (A); input A; endmodule\n")
