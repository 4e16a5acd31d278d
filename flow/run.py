#!/usr/bin/env python3
# ==============================================================================
# run.py                           vpp_ctrl through the stock OpenROAD flow
# ==============================================================================

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/vpp_sync.sv", "rtl/vpp_ctrl.sv", "flow/config.mk", "flow/vpp_ctrl.sdc"]
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# One corner a session, on the final database and the flow's extracted SPEF
SLACK_TCL = """\
define_corners $::env(CORNER)
read_liberty -corner $::env(CORNER) $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------
def number(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: expected one match of {pattern!r}, found {len(found)}")
    return float(found[0])


def slack(text, corner):
    setup = number(text, r"^worst slack max (-?\d+\.\d+)$", f"setup slack at {corner}")
    hold = number(text, r"^worst slack min (-?\d+\.\d+)$", f"hold slack at {corner}")
    return setup, hold


def route_violations(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from error
    violations = metrics.get("detailedroute__route__drc_errors")
    if type(violations) is not int or violations < 0:
        raise FlowError(f"{path} holds no count detailedroute__route__drc_errors")
    return violations


def worst(by_corner):
    if not by_corner:
        raise FlowError("no corner was timed")
    return min(by_corner.values())


# Icarus can't parse the kit's specify blocks (ifnone on edge paths). The
# delayed_ nets of the registers are driven only from $setuphold there, so
# each is tied to its pin.
def cell_models(text):
    text, blocks = re.subn(r"^\s*specify\b.*?^\s*endspecify\b", "", text, flags=re.DOTALL | re.MULTILINE)
    if blocks == 0:
        raise FlowError("no specify block found in the cell models")
    return re.sub(r"\bdelayed_(\w+)", r"\1", text)


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------
def run_flow(flow_home, run, env):
    sources = run / "sources"
    work = run / "orfs"
    for folder in (sources, work):
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
    for name in SOURCES:
        shutil.copy(ROOT / name, sources)

    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={sources}/config.mk",
               f"FLOW_SOURCES={sources}", f"WORK_HOME={work}"]
    start = time.monotonic()
    with open(run / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"make exited with {result.returncode}, see {run / 'flow.log'}")
    print(f"flow: make took {time.monotonic() - start:.0f} s")
    return work / "results/ihp-sg13g2/vpp_ctrl/base", work / "logs/ihp-sg13g2/vpp_ctrl/base"


def time_corners(flow_home, run, env, results):
    script = run / "slack.tcl"
    script.write_text(SLACK_TCL)
    setup, hold = {}, {}
    for corner, liberty in CORNERS.items():
        corner_env = dict(env, CORNER=corner, RESULTS=str(results), SDC=str(run / "sources/vpp_ctrl.sdc"),
                          LIBERTY=f"{flow_home}/platforms/ihp-sg13g2/lib/{liberty}")
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                                cwd=run, env=corner_env, capture_output=True, text=True)
        (run / f"slack_{corner}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise FlowError(f"openroad exited with {result.returncode} at {corner}, see slack_{corner}.log")
        setup[corner], hold[corner] = slack(result.stdout, corner)
    return setup, hold


def reset_test(run, results):
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
    models = cells / "sg13g2_stdcell.v"
    if not models.is_file():
        raise FlowError(f"{models} is missing")
    (run / "sg13g2_stdcell.v").write_text(cell_models(models.read_text()))

    steps = [
        ["iverilog", "-g2012", "-o", str(run / "reset.vvp"), "-s", "vpp_ctrl_reset_tb",
         str(cells / "sg13g2_udp.v"), str(run / "sg13g2_stdcell.v"), str(results / "6_final.v"),
         str(ROOT / "benches/ctrl/vpp_ctrl_reset_tb.sv")],
        ["vvp", "-n", str(run / "reset.vvp")],
    ]
    with open(run / "reset.log", "w") as log:
        for step in steps:
            result = subprocess.run(step, cwd=run, capture_output=True, text=True)
            log.write(result.stdout + result.stderr)
            if result.returncode != 0:
                raise FlowError(f"{step[0]} exited with {result.returncode}, see {run / 'reset.log'}")
    return int(number(result.stdout, r"^unknowns = (\d+)$", "unknown outputs of the routed netlist"))


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow's Makefile")
    run = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()

    # Yosys's abc can hang with a long TMPDIR
    env = dict(os.environ, TMPDIR="/tmp")

    results, logs = run_flow(flow_home, run, env)
    setup, hold = time_corners(flow_home, run, env, results)
    violations = route_violations(logs / "5_2_route.json")
    unknowns = reset_test(run, results)

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"setup_slack_ns = {worst(setup):.4f}")
    print(f"hold_slack_ns = {worst(hold):.4f}")
    print(f"route_violations = {violations}")
    print(f"gate_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
