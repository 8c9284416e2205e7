#!/usr/bin/env python3
# ============================================================================
# datasheet_table.py   generates the datasheet's specification table
# ============================================================================
"""Usage: python3 tools/datasheet_table.py [BUILD] > build/spec_table.rst

Prints the specification table of doc/datasheet.rst section 4 as an RST
list-table, from the values.csv that each sign-off run leaves under
BUILD/signoff/NAME/spec (default BUILD = build) and the rows of the
configurations in signoff/. Seeded rows give the worst seed at each corner.
"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
CONFIGS = ("yamrefpipe", "mdac1")


def rows_of(config):
    """Every [[spec]] of a configuration and the files it includes."""
    data = tomllib.loads(Path(config).read_text())
    rows = []
    include = data.get("include")
    if include:
        rows += rows_of(include)
    return rows + data.get("spec", [])


def values_of(path):
    """row name -> corner -> list of (value, netlist)."""
    table = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            value = float(record["value"])
            table.setdefault(record["row"], {}).setdefault(corner, []).append((value, record["netlist"]))
    return table


def worst(row, values):
    if "max" in row:
        return max(values)
    return min(values)


def margin(row, value):
    if "max" in row and "min" in row:
        return min(row["max"] - value, value - row["min"])
    return row["max"] - value if "max" in row else value - row["min"]


def limit_text(row):
    unit = row.get("unit", "")
    if "max" in row and "min" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}"
    return f"at most {row['max']:g} {unit}" if "max" in row else f"at least {row['min']:g} {unit}"


def source(row, netlists, config):
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return "model"
    if bench == "ctrl":
        return "RTL (Icarus)"
    if bench == "flow":
        return "routed controller"
    if config == "mdac1":
        return "mdac1 extracted"
    return "transistors, mdac1 extracted"


def number(value):
    return f"{value:.0f}" if abs(value) >= 1000 else f"{value:.4g}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("build", nargs="?", type=Path, default=Path("build"))
    args = parser.parse_args(argv)
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 18 16 11 11 11 10 18", "",
             "   * - Row", "     - Limit", "     - tt", "     - ss_cold", "     - ff_hot", "     - Margin",
             "     - Source"]
    for config in CONFIGS:
        csv_path = args.build / "signoff" / config / "spec" / "values.csv"
        if not csv_path.exists():
            print(f"datasheet_table: no {csv_path}", file=sys.stderr)
            return 1
        values = values_of(csv_path)
        for row in rows_of(Path("signoff") / f"{config}.toml"):
            if row.get("stretch") or row["name"] not in values:
                continue
            cells, worst_all, netlists = [], [], set()
            for corner in CORNERS:
                found = values[row["name"]].get(corner)
                if not found:
                    cells.append("")
                    continue
                value = worst(row, [v for v, _ in found])
                netlists |= {n for _, n in found}
                worst_all.append(value)
                cells.append(number(value))
            name = row["name"] + (" (8 seeds)" if row.get("samples") else "")
            lines += [f"   * - ``{name}``", f"     - {limit_text(row)}"]
            lines += [f"     - {cell}" for cell in cells]
            lines += [f"     - {number(margin(row, worst(row, worst_all)))}",
                      f"     - {source(row, netlists, config)}"]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
