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
                                        "params": params, "count": 0, "area": {}, "perim": {}})
        group["count"] += 1
        if "fet" in model:
            for net, area, perim in ((nets[0], "ad", "pd"), (nets[2], "as", "ps")):
                group["area"][net] = group["area"].get(net, 0.0) + float(params.get(area, 0))
                group["perim"][net] = group["perim"].get(net, 0.0) + float(params.get(perim, 0))

    devices = []
    for group in groups.values():
        count = group["count"]
        params = OrderedDict(group["params"])
        if "fet" in group["model"]:
            drain, source = group["nets"][0], group["nets"][2]
            params["ad"] = f"{group['area'][drain] / count:.6g}"
            params["pd"] = f"{group['perim'][drain] / count:.6g}"
            params["as"] = f"{group['area'][source] / count:.6g}"
            params["ps"] = f"{group['perim'][source] / count:.6g}"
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
