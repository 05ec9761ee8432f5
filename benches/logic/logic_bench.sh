#!/usr/bin/env bash
# ============================================================================
# logic_bench.sh     Icarus run of the logic testbench on each plant
# ============================================================================
set -euo pipefail
out=${SIGNOFF_DIR:-build/logic_bench}
mkdir -p "$out"

iverilog -g2012 -Wall -Wno-timescale -o "$out/logic_bench.vvp" \
    benches/logic/logic_bench.sv model/igulo_loop.sv rtl/igulo_sar.sv

total=0
for plant in tests/cases/logic_linear.params tests/cases/logic_offset.params; do
    name=$(basename "$plant" .params)
    vvp -n "$out/logic_bench.vvp" +params="$plant" > "$out/$name.log"
    count=$(sed -n 's/^failures = \([0-9]\+\)$/\1/p' "$out/$name.log")
    [[ -n $count ]] || { cat "$out/$name.log"; echo "logic_bench: no failure count for $name"; exit 1; }
    grep '^FAIL ' "$out/$name.log" | sed "s/^/$name: /" || true
    echo "$name: $count failures"
    total=$((total + count))
done
echo "failures = $total"
