#!/usr/bin/env python3
# ============================================================================
# model_mismatch.py  Untrimmed calibration of one mismatch sample (model)
# ============================================================================
import fcntl
import hashlib
import math
import os
import re
import shutil
import sys
from pathlib import Path

from model.model_offsets import measure, nominal_header
from model.model_params import TRIP_GUESS_MV, Load, extract
from model.model_search import compile_model, search
from meas.offsets import port_offset
from meas.waveform import MeasurementError

TARGET_MV = 100.0
WINDOW_DB = 1.5


# ----------------------------------------------------------------------------
# Header and parameter files
# ----------------------------------------------------------------------------
def detector_table(path):
    """Detector law (port V, VDET V) and VREP of a model parameter file."""
    port, vdet, vrep = {}, {}, None
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split("#")[0].split()
        if not words or words[0] not in ("det_port_mv", "det_v", "vrep_v"):
            continue
        try:
            if words[0] == "vrep_v" and len(words) == 2:
                vrep = float(words[1])
            elif words[0] != "vrep_v" and len(words) == 3:
                table = port if words[0] == "det_port_mv" else vdet
                table[int(words[1])] = float(words[2]) * (1e-3 if table is port else 1.0)
            else:
                raise ValueError
        except ValueError:
            raise MeasurementError(f"{path} line {number} is unreadable: {line!r}") from None
    if vrep is None:
        raise MeasurementError(f"{path} gives no vrep_v")
    if len(port) < 2 or sorted(port) != list(range(len(port))) or sorted(vdet) != sorted(port):
        raise MeasurementError(f"{path} gives no complete detector table")
    return [port[k] for k in sorted(port)], [vdet[k] for k in sorted(port)], vrep


def with_offset(params, path, offset):
    """Copy of a parameter file with offset_v set to the sample's offset (V)."""
    text = Path(params).read_text()
    line = f"offset_v       {offset:.7f}"
    text, count = re.subn(r"(?m)^offset_v\s+\S+[ \t]*$", line, text)
    if count > 1:
        raise MeasurementError(f"{params} sets offset_v {count} times")
    if count == 0:
        text = text.rstrip("\n") + "\n" + line + "\n"
    Path(path).write_text(text)
    return Path(path)


# ----------------------------------------------------------------------------
# Systematic tables, made once for every sample of a corner
# ----------------------------------------------------------------------------
# With mismatch switched off every sample's parameter runs are the same, so the
# first sample makes them in the bench's common folder and the others wait for
# it under a lock. The folder is named by the header (seed and comment lines
# left out) and the netlist, so a different corner or netlist never shares it.
def shared_tables(folder, header, netlist, make):
    text = "".join(line for line in Path(header).read_text().splitlines(keepends=True)
                   if "seed" not in line.lower() and not line.startswith("*"))
    key = hashlib.sha256((text + Path(netlist).read_text()).encode()).hexdigest()[:16]
    common = Path(folder).resolve().parent / f"nominal_{key}"
    common.mkdir(exist_ok=True)
    with open(common / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        made = common / "params_matched.txt"
        if not made.exists():
            params = Path(make(common / "blocks"))
            shutil.copyfile(params, common / "params_partial.txt")
            os.replace(common / "params_partial.txt", made)
    local = Path(folder) / "params_matched.txt"
    shutil.copyfile(made, local)
    print(f"note: systematic tables from {common.name}", file=sys.stderr)
    return local


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def calibration(port_mv):
    if not port_mv > 0:
        raise MeasurementError(f"the model's port amplitude {port_mv} mV is not positive")
    error = 20 * math.log10(port_mv / TARGET_MV)
    return error, int(abs(error) <= WINDOW_DB)


def main():
    # The model holds VDET flat outside its detector law, so the law is taken
    # over -4.4 to +2.9 dB of the trip, past every trip that a sample can move
    # and still calibrate within 1.5 dB
    span = (0.6 * TRIP_GUESS_MV, 1.4 * TRIP_GUESS_MV)

    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    sample = bool(os.environ.get("SIGNOFF_SEED"))

    # Systematic tables of the matched load at this corner. Tables taken from
    # mismatched blocks would count the pair's offset twice, so the model's
    # parameter runs get the header with mismatch switched off.
    nominal, _ = nominal_header(header, folder / "nominal_header.spice", sample)
    os.environ["SIGNOFF_HEADER"] = str(nominal)
    params = shared_tables(folder, nominal, netlist, lambda blocks: extract(blocks, [Load(0.0, 0.0)], law_span=span)["matched"])

    # Offsets of this sample from its own block runs
    offsets = measure(folder, header, netlist, vdd, sample=sample)
    sample_params = with_offset(params, folder / "params_sample.txt", offsets["offset_v"])

    figures = search(compile_model(folder), sample_params)
    error, ok = calibration(figures["port_mv"])

    # A trip outside the detector table still gives a search, but no port figure
    try:
        port = port_offset(*detector_table(params), offsets["offset_v"])
    except MeasurementError as problem:
        port = None
        print(f"note: {problem}, so the offset is not referred to the port", file=sys.stderr)

    print(f"pair_offset_mv = {offsets['pair_v'] * 1e3:.4f}")
    print(f"pair_nominal_mv = {offsets['pair_nominal_v'] * 1e3:.4f}")
    print(f"comparator_offset_mv = {offsets['comparator_v'] * 1e3:.4f}")
    print(f"offset_mv = {offsets['offset_v'] * 1e3:.4f}")
    if port is not None:
        print(f"port_offset_mv = {port * 1e3:.4f}")
    print(f"final_code = {figures['final_code']:.0f}")
    print(f"port_mv = {figures['port_mv']:.3f}")
    print(f"error_db = {error:.4f}")
    print(f"cal_ok = {ok}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, RuntimeError) as error:
        print(f"model_mismatch: {error}", file=sys.stderr)
        sys.exit(1)
