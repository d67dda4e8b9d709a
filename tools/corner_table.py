#!/usr/bin/env python3
"""Table of every row's figure at each corner, from a signoff run's values.csv."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def direction(limit):
    if limit.startswith("at most"):
        return max
    if limit.startswith("at least"):
        return min
    return None


def configs(path):
    """A configuration and every file that it includes."""
    config = tomllib.loads(path.read_text())
    found = [config]
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        found += configs(Path(name))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="the spec folder of a signoff run")
    parser.add_argument("--config", type=Path, default=Path("signoff/cloak.toml"))
    parser.add_argument("--run", required=True, help="the command that made the run")
    args = parser.parse_args()

    values = args.spec / "values.csv"
    if not values.is_file():
        sys.exit(f"no values.csv in {args.spec}")

    # FIGURES BY ROW AND PLACE
    rows = {}
    with values.open() as handle:
        for record in csv.DictReader(handle):
            where = record["where"]
            corner = where.split()[0].rstrip(",")
            column = "mismatch" if "sample" in where or "sigma" in where else corner
            try:
                value = float(record["value"])
            except ValueError:
                sys.exit(f"unparsed value in {values}: {record}")
            entry = rows.setdefault(record["row"], {"unit": record["unit"], "netlist": set(), "cells": {}})
            entry["netlist"].add(record["netlist"])
            entry["cells"].setdefault(column, []).append((value, where))

    # LIMITS
    limits = {}
    for config in configs(args.config):
        for row in config.get("spec", []):
            if "max" in row:
                limits[row["name"]] = f"at most {row['max']:g}"
            elif "min" in row:
                limits[row["name"]] = f"at least {row['min']:g}"

    # TABLE
    print(f"Made by `{args.run}`, read by tools/corner_table.py.")
    print()
    print("| Row | Limit | " + " | ".join(CORNERS) + " | Mismatch | Netlist |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|---|")
    for name in sorted(rows):
        entry = rows[name]
        limit = limits.get(name, "")
        pick = direction(limit) or max
        cells = []
        for column in CORNERS + ["mismatch"]:
            found = entry["cells"].get(column)
            if not found:
                cells.append("")
                continue
            if column == "mismatch" and any("sigma" in where for _, where in found):
                cells.append(", ".join(f"{value:.3g}" for value, _ in found) + " (3 sigma)")
                continue
            value = pick(found)[0]
            count = f" ({len(found)})" if column == "mismatch" else ""
            cells.append(f"{value:.3g}{count}")
        unit = entry["unit"]
        limit_text = f"{limit} {unit}".strip() if limit else "no limit"
        print(f"| {name} | {limit_text} | " + " | ".join(cells) + f" | {', '.join(sorted(entry['netlist']))} |")


if __name__ == "__main__":
    main()
