#!/usr/bin/env python3
# ============================================================================
# merge_parallel.py  Parallel fingers of an extracted netlist as one device
# ============================================================================
# Magic extracts every finger of a drawn device as its own instance. The long
# testbenches simulate the same circuit faster when fingers that share all
# their nets and their size are one instance with mult and m set, which also
# keeps the mismatch of the whole device. Every wiring capacitor is kept.
import sys
from collections import OrderedDict


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_device(line):
    words = line.split()
    nets = [word for word in words[1:] if "=" not in word]
    params = OrderedDict(word.split("=", 1) for word in words[1:] if "=" in word)
    return words[0], nets[:-1], nets[-1], params


def merge(text):
    out = []
    groups = OrderedDict()
    for line in logical_lines(text):
        if not line.startswith(("X", "x")):
            out.append(line)
            continue
        name, nets, model, params = split_device(line)
        if "fet" in model:
            drain, gate, source, bulk = nets
            if drain == source == gate:
                continue
            key = (model, gate, bulk, frozenset((drain, source)), params["w"], params["l"])
        elif "res" in model:
            if nets[0] == nets[1]:
                continue
            out.append(line)
            continue
        else:
            key = (model, tuple(nets), params.get("w"), params.get("l"))
        group = groups.setdefault(key, {"name": name, "nets": nets, "model": model,
                                        "params": params, "count": 0, "sides": [0.0] * 4})
        group["count"] += 1
        if "fet" in model:
            # Sum each junction on the side of the first finger's drain, so a
            # finger drawn the other way round, or with drain and source on one
            # net, adds its areas once to the right side.
            sides = ("ad", "pd", "as", "ps")
            if nets[0] != group["nets"][0]:
                sides = ("as", "ps", "ad", "pd")
            for index, side in enumerate(sides):
                group["sides"][index] += float(params.get(side, 0))

    devices = []
    for group in groups.values():
        count = group["count"]
        params = OrderedDict(group["params"])
        if "fet" in group["model"]:
            for side, total in zip(("ad", "pd", "as", "ps"), group["sides"]):
                params[side] = f"{total / count:.6g}"
        if count > 1:
            params["mult"] = str(count)
            params["m"] = str(count)
        words = [group["name"], *group["nets"], group["model"]]
        words += [f"{key}={value}" for key, value in params.items()]
        devices.append(" ".join(words))

    ends = max(index for index, line in enumerate(out) if line.lower().startswith(".ends"))
    return "\n".join(out[:ends] + devices + out[ends:]) + "\n"


if __name__ == "__main__":
    with open(sys.argv[1]) as source:
        sys.stdout.write(merge(source.read()))
