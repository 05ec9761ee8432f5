#!/usr/bin/env bash
# ============================================================================
# logic_packet.sh    Icarus run of the second-packet cases
# ============================================================================
set -euo pipefail
out=${SIGNOFF_DIR:-build/logic_packet}
mkdir -p "$out"
iverilog -g2012 -Wall -o "$out/logic_packet.vvp" benches/logic/logic_packet.sv rtl/igulo_sar.sv
vvp -n "$out/logic_packet.vvp" | tee "$out/logic_packet.log"
grep -q '^failures = [0-9]\+$' "$out/logic_packet.log" || { echo "logic_packet: no failure count"; exit 1; }
