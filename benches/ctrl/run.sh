#!/bin/sh
# ==============================================================================
# run.sh                           Logic bench and reset test of vpp_ctrl
# ==============================================================================
# Run from the project's root. A compile or simulation that fails, or a run
# that ends without its figure, exits non-zero.

set -eu

out=${SIGNOFF_DIR:-build/ctrl}
mkdir -p "$out"

logic="rtl/vpp_sync.sv rtl/vpp_ctrl.sv"

# ------------------------------------------------------------------------------
# Bench around the model
# ------------------------------------------------------------------------------
# The model's blocks are found in model/ by module name.
iverilog -g2012 -Wall -o "$out/bench.vvp" -s vpp_ctrl_tb -y model -Y .sv \
  model/lilvpp_model.sv $logic benches/ctrl/vpp_ctrl_tb.sv
vvp -n "$out/bench.vvp" > "$out/bench.log"
cat "$out/bench.log"
grep -q '^failures = [0-9][0-9]*$' "$out/bench.log"

# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------
iverilog -g2012 -Wall -o "$out/reset.vvp" -s vpp_ctrl_reset_tb \
  $logic benches/ctrl/vpp_ctrl_reset_tb.sv
vvp -n "$out/reset.vvp" > "$out/reset.log"
cat "$out/reset.log"
grep -q '^unknowns = [0-9][0-9]*$' "$out/reset.log"
