#!/usr/bin/env python3
# ============================================================================
# make_tables.py     Datasheet results table from sign-off values
# ============================================================================
import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")

# Netlist and testbench behind each row's figure
SOURCES = {
    "tuning":         ("extracted core", "``tuning``"),
    "efficiency":     ("extracted core", "``efficiency``"),
    "loop_full":      ("extracted core", "``loop_full``"),
    "loop_lsb":       ("extracted core", "``loop_lsb``"),
    "dac_ldo":        ("extracted LDO", "``dac_ldo``"),
    "ldo_loop":       ("extracted LDO", "``ldo_loop``"),
    "ldo_start":      ("extracted core", "``ldo_start``"),
    "drv_current":    ("extracted driver", "``drv_current``"),
    "drv_overlap":    ("extracted driver and switches", "``drv_overlap``"),
    "ldo_low":        ("extracted LDO", "``ldo_low``"),
    "model_loads":    ("model, extracted-core block runs", "``model_loads``"),
    "model_mismatch": ("model, block runs with mismatch", "``model_mismatch``"),
    "logic_bench":    ("RTL and model", "``logic_bench`` (Icarus)"),
    "logic_reset":    ("RTL", "``logic_reset`` (Icarus)"),
    "logic_flow":     ("routed sky130_fd_sc_hd netlist", "``logic_flow`` (OpenROAD)"),
    "logic_packet":   ("RTL", "``logic_packet`` (Icarus)"),
}


# Rows whose figure sets two sources against each other
ROW_SOURCES = {
    "model_agreement": ("model against extracted core", "``loop_full``"),
    "model_trip_agreement": ("model against extracted core", "``loop_full``"),
}


class TableError(Exception):
    pass


def rows(config):
    with open(config, "rb") as handle:
        own = tomllib.load(handle)
    found = []
    for path in [own.get("include")] if own.get("include") else []:
        with open(ROOT / path, "rb") as handle:
            found += tomllib.load(handle).get("spec", [])
    return found + own.get("spec", [])


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, ValueError):
                raise TableError(f"{path}: unreadable value in {record}") from None
            values.setdefault(record["row"], []).append((record["where"], value))
    return values


def corner_of(where):
    name = where.split()[0]
    if name not in CORNERS:
        raise TableError(f"unknown corner in '{where}'")
    return name


def worst(row, values):
    """Worst value against the row's limits (the mean where the row asks for it)."""
    if row.get("statistic") == "mean":
        return sum(values) / len(values)
    low, high = row.get("min"), row.get("max")

    def slack(value):
        return min(value - low if low is not None else math.inf,
                   high - value if high is not None else math.inf)
    return min(values, key=slack)


def margin(row, value):
    low, high = row.get("min"), row.get("max")
    return min(value - low if low is not None else math.inf,
               high - value if high is not None else math.inf)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    return f"at most {high:g}{unit}"


def number(value):
    return f"{value:.4g}"


def table(config, values_csv):
    values = read_values(values_csv)
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 22 12 10 10 10 10 14 12", "",
             "   * - Row", "     - Limit", "     - tt", "     - ss_cold", "     - ff_hot",
             "     - Margin", "     - Source", "     - Testbench"]
    for row in rows(config):
        bench = row["figure"].split(".")[0]
        if bench not in SOURCES:
            raise TableError(f"no source named for bench {bench} of row {row['name']}")
        source, run = ROW_SOURCES.get(row["name"], SOURCES[bench])
        found = values.get(row["name"], [])
        by_corner = {}
        for where, value in found:
            by_corner.setdefault(corner_of(where), []).append(value)
        cells = [number(worst(row, by_corner[c])) if c in by_corner else "" for c in CORNERS]
        if by_corner:
            least = min((worst(row, v) for v in by_corner.values()), key=lambda v: margin(row, v))
            spare = number(margin(row, least))
        else:
            spare = "not measured"
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        lines += [f"   * - {name}", f"     - {limit_text(row)}"] + [f"     - {c}" for c in cells]
        lines += [f"     - {spare}", f"     - {source}", f"     - {run}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("config", help="sign-off configuration, for example signoff/igulo.toml")
    parser.add_argument("values", help="values.csv of that configuration's sign-off")
    parser.add_argument("out", help="reStructuredText file to write")
    arguments = parser.parse_args()
    text = (".. Generated by doc/make_tables.py from the values.csv of a sign-off run;\n"
            ".. edit the generator, not this file.\n\n" + table(arguments.config, arguments.values))
    Path(arguments.out).write_text(text)


if __name__ == "__main__":
    try:
        main()
    except TableError as error:
        print(f"make_tables: {error}", file=sys.stderr)
        sys.exit(1)
