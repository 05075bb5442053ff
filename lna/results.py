# ----------------------------------------------------------------------------
# results.py  worst figure of each row over corners
# ----------------------------------------------------------------------------
"""Reads the values.csv that `signoff sim` or `signoff run` leaves beside its
table and prints, for each row of the limits, its worst value and where it
stood, for the README and the datasheet."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

from lna.data import MeasurementError


def load_limits(path):
    rows = {}
    for spec in tomllib.loads(Path(path).read_text()).get("spec", []):
        if "min" not in spec and "max" not in spec:
            raise MeasurementError(f"{path}: row {spec.get('name')} has no bound")
        rows[spec["name"]] = spec
    if not rows:
        raise MeasurementError(f"{path}: no rows")
    return rows


def worst(values, spec):
    """(where, value) of the worst entry: the lowest for a min row, the highest for a max row."""
    if not values:
        raise MeasurementError(f"row {spec['name']}: no values")
    if "min" in spec and "max" in spec:
        raise MeasurementError(f"row {spec['name']}: a row with two bounds has no single worst")
    pick = min if "min" in spec else max
    return pick(values, key=lambda item: item[1])


def meets(value, spec):
    return ("min" not in spec or value >= spec["min"]) and ("max" not in spec or value <= spec["max"])


def read_values(path):
    values = {}
    text = Path(path).read_text()
    if not text.endswith("\n"):
        raise MeasurementError(f"{path}: the last row is cut short (no newline at the end)")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        needed = {"row", "where", "value", "netlist"}
        if reader.fieldnames is None or not needed <= set(reader.fieldnames):
            raise MeasurementError(f"{path}: columns {reader.fieldnames}, expected {sorted(needed)}")
        for number, record in enumerate(reader, 2):
            if None in record or None in record.values():
                raise MeasurementError(f"{path}:{number}: {len(reader.fieldnames)} columns expected")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise MeasurementError(f"{path}:{number}: value {record['value']!r} is not a number") from None
            values.setdefault(record["row"], []).append((record["where"], value, record["netlist"]))
    if not values:
        raise MeasurementError(f"{path}: no values")
    return values


def table(values, limits):
    lines = ["| Row | Limit | Worst | Where | Netlist | Status |", "|---|---|---|---|---|---|"]
    for name, spec in limits.items():
        bound = f"at least {spec['min']:g}" if "min" in spec else f"at most {spec['max']:g}"
        unit = spec.get("unit", "")
        if name not in values:
            lines.append(f"| {name} | {bound} {unit} | not run | | | open |")
            continue
        where, value = worst([(w, v) for w, v, _ in values[name]], spec)
        netlist = next(n for w, v, n in values[name] if w == where and v == value)
        status = "met" if meets(value, spec) else "not met"
        if spec.get("stretch"):
            status += " (stretch)"
        lines.append(f"| {name} | {bound} {unit} | {value:.3g} {unit} | {where} | {netlist} | {status} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="values.csv from signoff")
    parser.add_argument("--limits", default="signoff/lna.limits.toml")
    args = parser.parse_args(argv)
    try:
        print(table(read_values(args.values), load_limits(args.limits)))
    except (MeasurementError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
