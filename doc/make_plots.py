#!/usr/bin/env python3
# ============================================================================
# make_plots.py      Datasheet curves from sign-off run folders
# ============================================================================
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.model_params import CARRIER, PA_WINDOW, pa_level_ends
from meas.spectrum import cycle_mean
from meas.waveform import MeasurementError, column, read_columns

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
PORT_OHMS = 50.0
TARGET_MV = 100.0


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------
def read_params(path):
    tables, values = {}, {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) == 3:
            tables.setdefault(fields[0], {})[int(fields[1])] = float(fields[2])
        elif len(fields) == 2:
            values[fields[0]] = float(fields[1])
        else:
            raise MeasurementError(f"{path}: unreadable line '{line}'")
    return {name: np.array([table[k] for k in sorted(table)]) for name, table in tables.items()}, values


def read_printed(path):
    figures = {}
    for line in Path(path).read_text().splitlines():
        found = re.match(r"^(\w+) = (\S+)$", line.strip())
        if found:
            figures.setdefault(found[1], []).append(float(found[2]))
    return figures


def model_folder(run, corner):
    folder = Path(run) / "spec" / "model_loads" / corner
    if not folder.is_dir():
        raise MeasurementError(f"no model_loads run folder {folder}")
    return folder


# ----------------------------------------------------------------------------
# Output power and drain efficiency against code, matched load
# ----------------------------------------------------------------------------
def pa_levels(path):
    columns = read_columns(path)
    t = column(columns, "time")
    levels = []
    for end in pa_level_ends():
        start = end - PA_WINDOW
        levels.append((cycle_mean(t, column(columns, "v(VPA)"), CARRIER, start, end),
                       -cycle_mean(t, column(columns, "i(vpasrc)"), CARRIER, start, end)))
    return np.array(levels)


def power_plot(run, png):
    figure, (power_axis, efficiency_axis) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    codes = np.arange(64)
    for corner in CORNERS:
        blocks = model_folder(run, corner) / "blocks"
        tables, _ = read_params(blocks / "params_matched.txt")
        vpa = tables["vpa_final"]
        port_v = 1e-3 * np.interp(vpa, tables["port_vpa"], tables["port_mv"])
        levels = pa_levels(blocks / "pa_matched.txt")
        current = np.interp(vpa, levels[:, 0], levels[:, 1])
        power_w = port_v ** 2 / (2 * PORT_OHMS)
        # The port table holds its end value below its lowest VPA, so those codes are left out
        inside = vpa >= tables["port_vpa"][0]
        power_axis.plot(codes[inside], 10 * np.log10(power_w[inside] / 1e-3), color=COLOURS[corner], label=corner)
        # Below -10 dBm the gate drive's feedthrough to SW is a large share of
        # the port power, so VPA's power alone gives no drain efficiency there
        shown = inside & (power_w >= 1e-4)
        efficiency_axis.plot(codes[shown], 100 * power_w[shown] / (vpa[shown] * current[shown]),
                             color=COLOURS[corner], label=corner)
    power_axis.axhline(0, color="grey", linewidth=0.8, linestyle="--")
    power_axis.axhline(-16, color="grey", linewidth=0.8, linestyle="--")
    power_axis.set_ylabel("Output power (dBm)")
    power_axis.legend()
    efficiency_axis.axhline(25, color="grey", linewidth=0.8, linestyle="--")
    efficiency_axis.set_ylabel("Drain efficiency (%)")
    efficiency_axis.set_ylim(0, 100)
    efficiency_axis.set_xlabel("Code")
    figure.suptitle("Matched load, model_loads block runs (extracted core)", fontsize=10)
    figure.tight_layout()
    figure.savefig(png, dpi=100)


# ----------------------------------------------------------------------------
# Calibrated port amplitude against load phase
# ----------------------------------------------------------------------------
def phase_plot(run, png, loads):
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for corner in CORNERS:
        figures = read_printed(model_folder(run, corner) / "command.log")
        for gamma, style in ((60, "-"), (30, "--")):
            points = sorted((int(found[1]), values[0]) for name, values in figures.items()
                            if (found := re.match(rf"^gamma{gamma}_phase(\d+)_port_mv$", name)))
            if not points:
                raise MeasurementError(f"model_loads at {corner} printed no port for reflection 0.{gamma // 10}")
            phase, port = np.array(points).T
            axis.plot(phase, port, style, marker=".", color=COLOURS[corner],
                      label=f"{corner}, reflection 0.{gamma // 10}")
    if loads:
        transistor = []
        for folder in sorted(Path(loads).glob("*/spec/loop_full/*")):
            found = re.match(r"^(tt|ss_cold|ff_hot)_gamma_0\.6_phase_(\d+)", folder.name)
            if not found:
                continue
            printed = {}
            for log in ("command.log", "post.log"):
                if (folder / log).exists():
                    printed.update(read_printed(folder / log))
            if "port_mv" not in printed:
                raise MeasurementError(f"{folder} holds no port_mv")
            transistor.append((found[1], float(found[2]), printed["port_mv"][0]))
        for corner, phase, port in transistor:
            axis.plot(phase, port, "k^", markersize=6, markerfacecolor=COLOURS[corner])
        if transistor:
            axis.plot([], [], "k^", label="whole transistor search, 0.6")
    axis.axhspan(TARGET_MV * 10 ** (-2 / 20), TARGET_MV * 10 ** (2 / 20), color="grey", alpha=0.12)
    axis.set_xlabel("Load phase (deg)")
    axis.set_ylabel("Calibrated port amplitude (mV)")
    axis.set_xticks(range(0, 361, 45))
    axis.legend(fontsize=7, ncol=2)
    axis.set_title("Model from block runs; shaded: 100 mV +-2 dB", fontsize=10)
    figure.tight_layout()
    figure.savefig(png, dpi=100)


# ----------------------------------------------------------------------------
# One whole transistor search
# ----------------------------------------------------------------------------
def search_plot(run, png):
    trace = Path(run) / "spec" / "loop_full" / "tt" / "loop_full_trace.txt"
    columns = read_columns(trace)
    t = 1e6 * column(columns, "trace_time")
    vdd = 1.8
    code = sum((column(columns, f"code{bit}") > vdd / 2).astype(int) << bit for bit in range(6))
    figure, (code_axis, vpa_axis, detector_axis) = plt.subplots(3, 1, figsize=(6.4, 6.0), sharex=True)
    code_axis.step(t, code, where="post", color="black")
    code_axis.set_ylabel("Code")
    vpa_axis.plot(t, column(columns, "vpa"), color="tab:blue")
    vpa_axis.set_ylabel("VPA (V)")
    detector_axis.plot(t, column(columns, "vdet"), color="tab:red", label="VDET")
    detector_axis.plot(t, column(columns, "vrep"), color="tab:green", label="VREP")
    detector_axis.set_ylabel("Hold nodes (V)")
    detector_axis.set_xlabel("Time (us)")
    detector_axis.legend()
    figure.suptitle("Whole search at tt into the matched port, loop_full (extracted core)", fontsize=10)
    figure.tight_layout()
    figure.savefig(png, dpi=100)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="sign-off folder, for example build/signoff/igulo")
    parser.add_argument("out", help="folder for the pictures")
    parser.add_argument("--loads", help="folder of make loads, for the transistor points")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    power_plot(arguments.run, out / "power_code.png")
    phase_plot(arguments.run, out / "load_phase.png", arguments.loads)
    search_plot(arguments.run, out / "search.png")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"make_plots: {error}", file=sys.stderr)
        sys.exit(1)
