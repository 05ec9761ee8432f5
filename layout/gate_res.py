#!/usr/bin/env python3
# ============================================================================
# gate_res.py        Drawn gate resistance into extracted netlist copies
# ============================================================================
# Magic extracts capacitance only and the kit's models hold no gate
# resistance. Each drawing script lists its devices' gate geometry in
# build/mag/CELL.gates; this adds one resistor a merged device between the
# gate net and the device's gate.
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from layout.merge_parallel import logical_lines  # noqa: E402

POLY_SHEET = 48.2      # ohm/sq, poly
POLY_CONTACT = 152.0   # ohm a licon on poly


class GateError(Exception):
    pass


def finger_ohms(width, length, ends, contacts):
    squares = width / length
    along = POLY_SHEET * squares / (3.0 if ends == 1 else 12.0)
    return along + POLY_CONTACT / (ends * contacts)


def read_gates(path):
    records = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if len(words) != 7:
                raise GateError(f"{path}:{number}: expected 7 fields, got {len(words)}")
            model, gate = words[0], words[1]
            width, length = float(words[2]), float(words[3])
            fingers, ends, contacts = int(words[4]), int(words[5]), int(words[6])
            if ends not in (1, 2) or fingers < 1 or contacts < 1 or width <= 0 or length <= 0:
                raise GateError(f"{path}:{number}: impossible gate record")
            records.append({"model": model, "gate": gate, "w": width, "l": length,
                            "fingers": fingers, "ends": ends, "contacts": contacts,
                            "finger_ohms": finger_ohms(width, length, ends, contacts)})
    if not records:
        raise GateError(f"{path}: no gate records")
    return records


def find_record(records, model, gate, width, length):
    for record in records:
        if (record["model"] == model and record["gate"].lower() == gate.lower()
                and abs(record["w"] - width) < 1e-3 and abs(record["l"] - length) < 1e-3):
            return record
    return None


def add_resistors(netlist, records, scale=1.0):
    """Return the netlist with gate resistors and the list of added resistors."""
    out = []
    added = []
    count = {id(record): 0 for record in records}
    for line in logical_lines(netlist):
        if not line.startswith(("X", "x")) or "fet" not in line:
            out.append(line)
            continue
        words = line.split()
        nets = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        model = nets[-1]
        gate = nets[1]
        record = find_record(records, model, gate, float(params["w"]), float(params["l"]))
        if record is None:
            raise GateError(f"no gate record for {words[0]} ({model}, {gate}, w={params['w']})")
        copies = int(float(params.get("m", "1")))
        count[id(record)] += copies
        inner = f"{gate}_rg_{words[0]}"
        # a zero scale keeps the node names with a 1 mohm link, for the reference run
        ohms = max(record["finger_ohms"] / copies * scale, 1e-3)
        words[2] = inner
        out.append(" ".join(words))
        out.append(f"Rg_{words[0]} {gate} {inner} {ohms:.4g}")
        added.append((words[0], model, gate, copies, ohms))
    for record in records:
        if count[id(record)] != record["fingers"]:
            raise GateError(f"{record['model']} on {record['gate']}: {record['fingers']} fingers drawn, "
                            f"{count[id(record)]} extracted")
    if not added:
        raise GateError("no transistor in the netlist")
    return "\n".join(out) + "\n", added


def main():
    parser = argparse.ArgumentParser(description="Add drawn gate resistance to extracted netlists")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--mag", default="build/mag")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--out", required=True)
    parser.add_argument("--scale", type=float, default=1.0)
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    print(f"{'cell':10} {'model':28} {'gate':6} {'w':>5} {'fingers':>7} {'ends':>4} {'ohm':>8}")
    for cell in args.cells:
        records = read_gates(os.path.join(args.mag, f"{cell}.gates"))
        with open(os.path.join(args.extracted, f"{cell}.merged.spice")) as handle:
            text, added = add_resistors(handle.read(), records, args.scale)
        with open(os.path.join(args.out, f"{cell}.merged.spice"), "w") as handle:
            handle.write(text)
        for record in records:
            ohms = record["finger_ohms"] / record["fingers"]
            print(f"{cell:10} {record['model']:28} {record['gate']:6} {record['w']:5.2f} "
                  f"{record['fingers']:7d} {record['ends']:4d} {ohms:8.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (GateError, OSError, KeyError, ValueError) as error:
        print(f"gate_res: {error}", file=sys.stderr)
        sys.exit(1)
