#!/usr/bin/env python3
"""Writes doc/electrical.rst, the datasheet's table of every row, from a sign-off run's values.csv."""

import argparse
import csv
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "dapple_trip.toml"
VALUES = ROOT / "build" / "signoff" / "dapple_trip" / "spec" / "values.csv"
TARGET = ROOT / "doc" / "electrical.rst"
CORNERS = ["typ", "slow", "slow_cold", "fast"]


class TableError(RuntimeError):
    pass


def rows(config):
    """Every [[spec]] row of the configuration and the files it includes, in order."""
    data = tomllib.loads(config.read_text())
    found = []
    for include in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        found += tomllib.loads((ROOT / include).read_text()).get("spec", [])
    return found + data.get("spec", [])


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        if row["min"] == -row["max"]:
            return f"within ±{row['max']:g}{unit}"
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return "reported"


def place(where):
    """Corner and crossing of a values.csv 'where' cell, e.g. 'fast temp=125 vdd=1.08 sample 2'."""
    words = where.split()
    if not words or words[0] not in CORNERS:
        raise TableError(f"cannot read the corner of '{where}'")
    crossing = " ".join(word for word in words[1:] if "=" in word)
    return words[0], crossing


def number(text):
    value = float(text)
    return f"{value:.3g}" if abs(value) < 1000 else f"{value:.0f}"


def table(specs, values):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Limit",
        *[f"     - {corner}" for corner in CORNERS],
    ]
    for row in specs:
        found = [entry for entry in values if entry["row"] == row["name"]]
        cells = {corner: [] for corner in CORNERS}
        crossings = set()
        for entry in found:
            corner, crossing = place(entry["where"])
            cells[corner].append(number(entry["value"]))
            if crossing:
                crossings.add(crossing)
        about = row.get("about", row["name"])
        if crossings:
            about += f" (at {', '.join(sorted(crossings))})"
        if row.get("stretch") and "stretch" not in about:
            about += ", stretch"
        lines += [f"   * - {about}", f"     - {limit(row)}"]
        if not found:
            raise TableError(f"the run has no figure for row {row['name']}")
        for corner in CORNERS:
            lines.append(f"     - {', '.join(cells[corner]) if cells[corner] else ''}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="the run that made values.csv, as the datasheet names it")
    parser.add_argument("--values", type=pathlib.Path, default=VALUES)
    arguments = parser.parse_args()
    with open(arguments.values, newline="") as stream:
        values = list(csv.DictReader(stream))
    if not values or not {"row", "where", "value", "netlist"} <= set(values[0]):
        raise TableError(f"{arguments.values} has no rows or lacks a column")
    specs = rows(CONFIG)
    known = {row["name"] for row in specs}
    stray = sorted({entry["row"] for entry in values} - known)
    if stray:
        raise TableError(f"values.csv holds rows that the configuration lacks: {', '.join(stray)}")
    title = "Electrical characteristics"
    text = [
        ".. Written by benches/datasheet_table.py from the values.csv of the run named below; edit that script.",
        "",
        title,
        "~" * len(title),
        "",
        f"Every row of the sign-off configuration, from the {arguments.run}. A cell lists the figure of each",
        "mismatch sample at that corner, and an empty cell is a corner that the row does not run. Each row says",
        "what was simulated: the model, the extracted comparator with the other blocks as schematics",
        "(transistors), or a block's schematic.",
        "",
        *table(specs, values),
        "",
    ]
    TARGET.write_text("\n".join(re.sub(r"\s+$", "", line) for line in text))
    print(f"wrote {TARGET}")


if __name__ == "__main__":
    try:
        main()
    except (TableError, OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        sys.exit(1)
