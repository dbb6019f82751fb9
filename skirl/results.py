"""Results table for the README, from the values that a whole signoff run leaves."""

import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ("typ", "slow_hot", "slow_cold", "fast_cold")


def rows(config):
    text = tomllib.loads(Path(config).read_text())
    found = list(text.get("spec", []))
    if "include" in text:
        found = rows(text["include"]) + found
    return found


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']}")
    if "max" in row:
        parts.append(f"≤ {row['max']}")
    text = " and ".join(parts) or "none"
    return text + (" (stretch)" if row.get("stretch") else "")


def drawn_cells(config):
    text = tomllib.loads(Path(config).read_text())
    return [cell["name"] for cell in text.get("cell", []) if cell.get("layout")]


def netlist_words(config="signoff/skirl.toml"):
    """How a record's netlist is described, from the cells that the configuration draws."""
    drawn = drawn_cells(config)
    if not drawn:
        return "Schematic"
    return f"{' and '.join(drawn)} extracted from its layout, the other blocks schematic"


def holds_macro(config, bench_name):
    """True where the bench simulates the whole macro, and so the drawn core."""
    for bench in tomllib.loads(Path(config).read_text()).get("bench", []):
        if bench["name"] == bench_name:
            if "deck" in bench:
                return "cells/skirl.spice" in Path(bench["deck"]).read_text()
            return bool(bench.get("cell"))
    return False


def table(values_path, config="signoff/skirl.toml"):
    # signoff labels a run "schematic" while any of its cells is one, so the drawn cells are named here
    drawn = drawn_cells(config)
    values = defaultdict(lambda: defaultdict(list))
    with open(values_path) as source:
        for record in csv.DictReader(source):
            corner = record["where"].split(" sample")[0]
            values[record["row"]][corner].append((float(record["value"]), record["netlist"]))
    lines = ["| row | limit | unit | " + " | ".join(CORNERS) + " | netlist |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for row in rows(config):
        found = values.get(row["name"], {})
        extracted = drawn if holds_macro(config, row["figure"].split(".")[0]) else []
        cells, netlists = [], set()
        for corner in CORNERS:
            measured = found.get(corner, [])
            netlists.update(f"{netlist}, {' and '.join(extracted)} extracted" if extracted and netlist == "schematic"
                            else netlist for _, netlist in measured)
            figures = [value for value, _ in measured]
            if not figures:
                cells.append("")
            elif len(figures) == 1:
                cells.append(f"{figures[0]:.4g}")
            else:
                cells.append(f"{min(figures):.4g} to {max(figures):.4g}")
        lines.append(f"| {row['name']} | {limit(row)} | {row.get('unit', '')} | " + " | ".join(cells)
                     + f" | {', '.join(sorted(netlists)) or 'not measured'} |")
    return "\n".join(lines)


if __name__ == "__main__":
    print(table(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/skirl/spec/values.csv"))
