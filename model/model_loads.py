#!/usr/bin/env python3
# ============================================================================
# model_loads.py     Calibration of the loop model over the row-1 loads
# ============================================================================
import os
import sys
from pathlib import Path

from model.model_params import CPU_SECONDS, SimulationError, extract, row_loads
from model.model_search import compile_model, cpu_seconds, search
from meas.waveform import MeasurementError


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    loads = row_loads()
    params = extract(folder / "blocks", loads)
    program = compile_model(folder)

    results = {load.name: search(program, params[load.name]) for load in loads}
    for name, figures in results.items():
        print(f"{name}_code = {figures['final_code']:.0f}")
        print(f"{name}_port_mv = {figures['port_mv']:.3f}")
        print(f"{name}_trip_mv = {figures['trip_mv']:.3f}")
        print(f"{name}_below_mv = {figures['below_mv']:.3f}")
        # One step below the trip, the lowest amplitude that quantization alone can leave
        if figures["above_mv"] > 0:
            print(f"{name}_trip_less_lsb_mv = {figures['trip_mv'] * figures['port_mv'] / figures['above_mv']:.3f}")
        print(f"{name}_cal_error_db = {figures['cal_error_db']:.3f}")

    # Every load's figure under the row's own name, so each one is judged
    for figures in results.values():
        print(f"cal_error_db = {figures['cal_error_db']:.3f}")
    for figures in results.values():
        print(f"search_us = {figures['search_us']:.4f}")
    errors = [figures["cal_error_db"] for figures in results.values()]
    print(f"cal_error_low_db = {min(errors):.3f}")
    print(f"cal_error_high_db = {max(errors):.3f}")
    for block, seconds in sorted(CPU_SECONDS.items()):
        print(f"cpu_{block}_s = {seconds:.0f}")
    print(f"cpu_s = {cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, SimulationError) as error:
        print(f"model_loads: {error}", file=sys.stderr)
        sys.exit(1)
