#!/usr/bin/env python3
# ============================================================================
# loop_full.py       Whole transistor search, and the model against it
# ============================================================================
import concurrent.futures
import os
import re
import sys
from pathlib import Path

import numpy as np

from model.model_params import CPU_SECONDS, ROOT, Load, SimulationError, extract, header_files, run_deck
from model.model_search import compile_model, cpu_seconds, search
from meas.spectrum import cycle_mean, error_db, fundamental
from meas.steps import code_at, outside_db, sar_decisions, trip_bracket
from meas.waveform import MeasurementError, column, read_columns

CARRIER = 2.44e9
CAPTURE_EDGE = 10e-9
CLOCK = 500e-9
STROBES = [CAPTURE_EDGE + 250e-9 + CLOCK * k for k in range(6)]
STROBE_WINDOW = 50e-9
TARGET = 0.1
# Port window after DONE, past the LDO's settling from the last bit's step
WINDOW_AFTER_DONE = (250e-9, 350e-9)
DECK = ROOT / "benches" / "loop" / "loop_full.spice"


# ----------------------------------------------------------------------------
# Transistor search
# ----------------------------------------------------------------------------
def port_load():
    return Load(float(os.environ.get("SIGNOFF_GAMMA", "0")), float(os.environ.get("SIGNOFF_PHASE", "0")))


def loop_deck(header, netlist, load):
    """The deck on the bench's header and cells. A parameter that the header sets
    (vdd, or a load from --at) is taken out of the deck, so the header's value holds.
    A capacitive load (past 180 degrees) replaces the deck's inductor and resistor."""
    header_text = Path(header).read_text()
    given = set(re.findall(r"(?im)^\.param\s+(\w+)\s*=", header_text))
    capacitive = load.impedance().imag < -1e-6
    lines = [f"* loop_full at {os.environ.get('SIGNOFF_CORNER', 'unknown')}",
             f'.include "{header}"',
             f'.include "{netlist}"']
    replaced = 0
    for line in DECK.read_text().split("\n")[1:]:
        defined = re.match(r"(?i)^\.param\s+(\w+)\s*=", line)
        if defined and defined[1] in given:
            continue
        if capacitive and re.match(r"(?i)^[lr]port\s", line):
            replaced += 1
            if replaced == 2:
                lines += load.lines()
            continue
        lines.append(line.replace("$ROOT", str(ROOT)))
    if capacitive and replaced != 2:
        raise SimulationError(f"{DECK.name} has no lport and rport lines to replace for {load.name}")
    return "\n".join(lines) + "\n"


def run_loop(folder):
    header, netlist = header_files()
    deck = folder / "loop_full.spice"
    deck.write_text(loop_deck(header, netlist, port_load()))
    return run_deck(deck)


def transistor_figures(folder):
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    columns = read_columns(folder / "loop_full.txt")
    t = column(columns, "time_s")

    done = column(columns, "done") > vdd / 2
    if not done.any():
        raise MeasurementError("DONE never rose, so the search did not finish")
    t_done = t[np.argmax(done)]
    start, stop = (t_done + offset for offset in WINDOW_AFTER_DONE)
    if stop > t[-1]:
        raise MeasurementError(f"the run ends {(stop - t[-1]) * 1e9:.0f} ns before the end of the port window")
    middle = 0.5 * (start + stop)
    vpa = column(columns, "vpa")

    amplitude = fundamental(t, column(columns, "rfout"), CARRIER, start, stop)
    idd_vdd = -cycle_mean(t, column(columns, "idd"), CARRIER, start, stop)
    idd_ldo = -cycle_mean(t, column(columns, "idd_ldo"), CARRIER, start, stop)
    bits = [column(columns, f"code{bit}") for bit in range(5, -1, -1)]
    final_code = code_at(t, bits, vdd / 2, t[-1])
    return {
        "bracket": decision_bracket(folder, vdd, final_code),
        "search_us": (t_done - CAPTURE_EDGE) * 1e6,
        "final_code": final_code,
        "vpa_v": cycle_mean(t, vpa, CARRIER, start, stop),
        "vpa_drift_mv": (cycle_mean(t, vpa, CARRIER, middle, stop) - cycle_mean(t, vpa, CARRIER, start, middle)) * 1e3,
        "port_mv": amplitude * 1e3,
        "cal_error_db": error_db(amplitude, TARGET),
        "idd_vdd": idd_vdd,
        "idd_ldo": idd_ldo}


def decision_bracket(folder, vdd, final_code):
    """Port amplitudes (mV) that the transistors' own decisions put just below and just above the trip."""
    trace = read_columns(folder / "loop_full_trace.txt")
    t = column(trace, "trace_time")
    bits = [column(trace, f"code{bit}") for bit in range(5, -1, -1)]
    trials = [code_at(t, bits, vdd / 2, strobe - 5e-9) for strobe in STROBES]
    decisions = sar_decisions(trials, final_code)
    amplitudes = []
    for k, strobe in enumerate(STROBES):
        # The deck writes each window 5 ns wider on both sides, so compose's last step cannot cut it short
        window = read_columns(folder / f"loop_full_strobe_{k}.txt")
        amplitudes.append(1e3 * fundamental(column(window, "strobe_time"), column(window, "rfout"), CARRIER,
                                            strobe - STROBE_WINDOW, strobe))
    return trip_bracket(amplitudes, [kept for _, kept in decisions])


# ----------------------------------------------------------------------------
# Model at the same corner and load, from this run's block runs
# ----------------------------------------------------------------------------
def run_model(folder):
    load = port_load()
    params = extract(folder / "blocks", [load])
    return search(compile_model(folder), params[load.name])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        loop = pool.submit(run_loop, folder)
        model = pool.submit(run_model, folder)
        loop_cpu, model = loop.result(), model.result()
    loop = transistor_figures(folder)

    print(f"search_us = {loop['search_us']:.4f}")
    print(f"final_code = {loop['final_code']}")
    print(f"vpa_v = {loop['vpa_v']:.4f}")
    print(f"vpa_drift_mv = {loop['vpa_drift_mv']:.3f}")
    print(f"port_mv = {loop['port_mv']:.3f}")
    print(f"cal_error_db = {loop['cal_error_db']:.3f}")
    idd_vdd, idd_ldo = loop["idd_vdd"], loop["idd_ldo"]
    print(f"idd_ma = {(idd_vdd + idd_ldo) * 1e3:.4f}")
    print(f"idd_vdd_ma = {idd_vdd * 1e3:.4f}")
    print(f"idd_ldo_ma = {idd_ldo * 1e3:.4f}")
    # The VDD pin feeds the pre-driver, the DAC string and the detection blocks,
    # which are off after DONE
    print(f"vdd_pin_share_pct = {100 * idd_vdd / (idd_vdd + idd_ldo):.1f}")

    print(f"model_code = {model['final_code']:.0f}")
    print(f"model_port_mv = {model['port_mv']:.3f}")
    print(f"model_trip_mv = {model['trip_mv']:.3f}")
    print(f"model_error_db = {error_db(model['port_mv'], loop['port_mv']):.3f}")
    below, above = loop["bracket"]
    print(f"trip_below_mv = {below:.3f}")
    print(f"trip_above_mv = {above:.3f}")
    print(f"model_trip_outside_db = {outside_db(model['trip_mv'], below, above):.3f}")
    print(f"cpu_loop_s = {loop_cpu:.0f}")
    print(f"cpu_model_s = {sum(CPU_SECONDS.values()):.0f}")
    print(f"cpu_s = {cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, SimulationError) as error:
        print(f"loop_full: {error}", file=sys.stderr)
        sys.exit(1)
