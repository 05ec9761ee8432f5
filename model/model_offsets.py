#!/usr/bin/env python3
# ============================================================================
# model_offsets.py   Detector pair and comparator offsets of one sample
# ============================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from meas.offsets import port_offset, staircase_decisions, trip_level
from meas.waveform import MeasurementError, column, read_columns

ROOT = Path(__file__).resolve().parent.parent

# Comparator staircases of INP - INN, coarse over the whole span and then
# fine around the coarse trip
PERIOD = 40e-9
SETTLE_PERIODS = 2
SPAN = 8e-3
COARSE_STEP = 1e-3
FINE_STEP = 0.125e-3
FINE_SPAN = 0.625e-3
LEVEL_DELAY = 2e-9
READ_BEFORE_STROBE = 0.5e-9
MAX_STEP = 100e-12

SWITCH = re.compile(r"(?im)^\.param\s+mc_mm_switch\s*=\s*1\s*$")

DECK = """\
* model_offsets  Detector pair and comparator offsets, one sample
.include "{header}"
.include "{netlist}"
.include "{root}/benches/detect/detector_levels.spice"

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdet_supply  vdd_det 0 {{vdd}}
Vcmp_supply  vdd_cmp 0 {{vdd}}

* ----------------------------------------------------------------------------
* Comparator first
* ----------------------------------------------------------------------------
* Mismatch is drawn in the order of the instances, so the comparator and the
* followers come first and in det_offset's order, and a seed gives both
* benches the same draw.
Xcmp        inp inn clk cmp_en out vdd_cmp 0 comparator

* ----------------------------------------------------------------------------
* Followers, both gates at the target level from one 10 kohm source each
* ----------------------------------------------------------------------------
* The follower sources sit at the same level at the trip, so the pair is
* compared with both gates at VTARGET rather than the detector's at VCM.
Rantenna    port 0 50
Vgate       gate_src 0 {{vtarget_v}}
Rvcm        gate_src vcm 10k
Rtarget     gate_src vtarget 10k
Ven         en_src 0 {{vdd}}
Ren         en_src en 100
Rdet_en     en_src det_en 100
Xdet        port vcm en det_en vdet vdd_det 0 envdet
Xrep        vtarget en det_en vrep vdd_det 0 replica

* ----------------------------------------------------------------------------
* Comparator inputs, each through a hold stage like VDET's
* ----------------------------------------------------------------------------
Vcommon     cm_src 0 {{vtarget_v - 0.45}}
Vplus       inp_src cm_src PWL({plus})
Vminus      inn_src cm_src PWL({minus})
Xr_inp      inp_src inp 0 sky130_fd_pr__res_high_po W=0.35 L=2 mult=1 m=1
Xr_inn      inn_src inn 0 sky130_fd_pr__res_high_po W=0.35 L=2 mult=1 m=1
Xc_inp      inp 0 sky130_fd_pr__cap_mim_m3_1 W=35 L=35 MF=1 m=1
Xc_inn      inn 0 sky130_fd_pr__cap_mim_m3_1 W=35 L=35 MF=1 m=1

* ----------------------------------------------------------------------------
* Strobe clock and enable, 100 ohm logic drive
* ----------------------------------------------------------------------------
Vclk        clk_src 0 PULSE(0 {{vdd}} 0 500p 500p {high} {period})
Rclk        clk_src clk 100
Rcmp_en     en_src cmp_en 100

* Logic input as the load
Xload_n     out_b out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xload_p     out_b out vdd_cmp vdd_cmp sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.save v(vdet) v(vrep) v(out) v(inp) v(inn) v(clk)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata {name}_op.txt v(vdet) v(vrep)
{transient}
quit
.endc
.end
"""


TRANSIENT = """\
let common = (v(vdet) + v(vrep)) / 2
alter vcommon dc = $&common
tran 10p {stop} 0 {max_step}
wrdata {name}_tran.txt v(out) v(inp) v(inn) v(clk)"""


# ----------------------------------------------------------------------------
# Staircase
# ----------------------------------------------------------------------------
def staircase(high, low, step):
    """Levels from high down to low, led by settling periods, and the time each is strobed."""
    count = int(round((high - low) / step)) + 1
    levels = high - step * np.arange(count)
    levels = np.concatenate([np.full(SETTLE_PERIODS, high), levels])
    strobes = (np.arange(levels.size) + 0.5) * PERIOD
    return levels, strobes


def pwl(levels, sign):
    points = [f"0 {sign * levels[0] / 2:.6g}"]
    for k in range(1, levels.size):
        start = k * PERIOD + LEVEL_DELAY
        points.append(f"{start:.6g} {sign * levels[k - 1] / 2:.6g}")
        points.append(f"{start + 100e-12:.6g} {sign * levels[k] / 2:.6g}")
    return " ".join(points)


def nominal_header(header, path, sample):
    """Copy of a run's header with mismatch switched off, and whether it had any."""
    text = Path(header).read_text()
    text, count = SWITCH.subn(".param MC_MM_SWITCH=0", text)
    if sample and count != 1:
        raise MeasurementError(f"{header} holds {count} mismatch switches where a sample has one")
    Path(path).write_text(text)
    return Path(path), count > 0


def simulate(folder, name, header, netlist, levels=None):
    """Operating point of the followers and, given levels, the comparator staircase."""
    folder = Path(folder)
    deck = folder / f"{name}.spice"
    transient = ""
    if levels is not None:
        transient = TRANSIENT.format(name=name, stop=f"{(levels.size + 1) * PERIOD:.6g}",
                                     max_step=f"{MAX_STEP:.6g}")
        plus, minus = pwl(levels, +1), pwl(levels, -1)
    else:
        plus = minus = "0 0"
    deck.write_text(DECK.format(header=header, netlist=netlist, root=ROOT, name=name,
                                plus=plus, minus=minus, high=f"{PERIOD / 2 - 500e-12:.6g}",
                                period=f"{PERIOD:.6g}", transient=transient))
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?i)\berror\b|aborted|too small", text):
        raise MeasurementError(f"ngspice failed on {deck}, see {folder / (name + '.log')}")
    op = read_columns(folder / f"{name}_op.txt")
    pair = float(column(op, "v(vdet)")[0] - column(op, "v(vrep)")[0])
    if levels is None:
        return pair, None
    return pair, read_columns(folder / f"{name}_tran.txt")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def comparator_trip(tran, levels, strobes, vdd):
    t = column(tran, "time")
    decisions = staircase_decisions(t, column(tran, "v(out)"), vdd / 2,
                                    strobes + PERIOD - READ_BEFORE_STROBE)
    return trip_level(levels[SETTLE_PERIODS:], decisions[SETTLE_PERIODS:])


def measure(folder, header, netlist, vdd, detector=None, sample=False):
    """Offsets of one sample at the comparator input (V), positive where VDET reads high.

    The pair's difference without mismatch is already in the model's detector
    and replica tables, so offset_v holds only the sample's change of it.
    detector = (port_v, vdet_v, vrep_v) adds port_v, the same offset at the port.
    """
    folder = Path(folder)
    nominal, mismatched = nominal_header(header, folder / "nominal_header.spice", sample)

    # Both staircases hold the same circuit, so the sample draws the same mismatch
    levels, strobes = staircase(SPAN, -SPAN, COARSE_STEP)
    pair, tran = simulate(folder, "model_offsets_coarse", header, netlist, levels)
    coarse = comparator_trip(tran, levels, strobes, vdd)

    levels, strobes = staircase(coarse + FINE_SPAN, coarse - FINE_SPAN, FINE_STEP)
    _, tran = simulate(folder, "model_offsets_fine", header, netlist, levels)
    trip = comparator_trip(tran, levels, strobes, vdd)

    pair_nominal = pair
    if mismatched:
        pair_nominal, _ = simulate(folder, "model_offsets_nominal", nominal, netlist)

    # The comparator reads high where INP - INN exceeds its trip
    offsets = {"pair_v": pair - pair_nominal, "pair_nominal_v": pair_nominal,
               "comparator_v": -trip}
    offsets["offset_v"] = offsets["pair_v"] + offsets["comparator_v"]
    if detector is not None:
        port, vdet, vrep = detector
        offsets["port_v"] = port_offset(port, vdet, vrep, offsets["offset_v"])
    return offsets


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    offsets = measure(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                      float(os.environ["SIGNOFF_VDD"]), sample=bool(os.environ.get("SIGNOFF_SEED")))
    print(f"pair_offset_mv = {offsets['pair_v'] * 1e3:.4f}")
    print(f"pair_nominal_mv = {offsets['pair_nominal_v'] * 1e3:.4f}")
    print(f"comparator_offset_mv = {offsets['comparator_v'] * 1e3:.4f}")
    print(f"offset_mv = {offsets['offset_v'] * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"model_offsets: {error}", file=sys.stderr)
        sys.exit(1)
