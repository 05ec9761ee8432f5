#!/usr/bin/env bash
# ============================================================================
# logic_reset.sh     Icarus reset test of the search logic
# ============================================================================
set -euo pipefail
out=${SIGNOFF_DIR:-build/logic_reset}
mkdir -p "$out"
iverilog -g2012 -Wall -Wno-timescale -o "$out/logic_reset.vvp" benches/logic/logic_reset.sv rtl/igulo_sar.sv
vvp -n "$out/logic_reset.vvp" | tee "$out/logic_reset.log"
grep -q '^unknown_outputs = [0-9]\+$' "$out/logic_reset.log" || { echo "logic_reset: no count"; exit 1; }
grep -q '^checks = [1-9][0-9]*$' "$out/logic_reset.log" || { echo "logic_reset: no check was made"; exit 1; }
