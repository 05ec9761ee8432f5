#!/usr/bin/env bash
# ============================================================================
# cpu_time.sh        CPU seconds of the calling ngspice process
# ============================================================================
# ngspice runs shell commands through sh, so the simulator is the grandparent
# of this script, or the parent where sh execs it directly.
set -euo pipefail
pid=$PPID
name=$(ps -o comm= -p "$pid")
if [ "$name" != "ngspice" ]; then
    pid=$(ps -o ppid= -p "$pid" | tr -d ' ')
    name=$(ps -o comm= -p "$pid")
fi
[ "$name" = "ngspice" ] || { echo "cpu_time: no ngspice parent" >&2; exit 1; }
echo "${1:-cpu}_s = $(ps -o times= -p "$pid" | tr -d ' ')"
