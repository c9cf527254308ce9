#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_corners.py  Turn-off delay and reverse charge per corner
# ----------------------------------------------------------------------------
# Writes doc/corners.png from the values of a full signoff run, e.g.
#   python3 doc/plot_corners.py build/signoff/lapzrect/spec/values.csv doc/corners.png

import csv
import math
import sys
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                # noqa: E402

REPO    = Path(__file__).resolve().parent.parent
CONFIG  = REPO / "signoff" / "lapzrect.toml"
COLUMNS = ("row", "where", "value", "unit", "netlist")
ROWS    = (("turnoff_delay_own_vcc", "Turn-off delay"),
           ("reverse_charge_own_vcc", "Reverse charge"))


class PlotError(Exception):
    """An input that cannot be plotted."""


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def save(figure, output):
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def signoff_config():
    """[[spec]] rows by name and [[corner]] entries of the configuration and its include."""
    config = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads((REPO / config["include"]).read_text())
    specs  = {row["name"]: row for row in config.get("spec", []) + limits.get("spec", [])}
    return specs, limits["corner"]


def signoff_entries():
    """The plotted rows, each with its max, and the corners."""
    specs, corners = signoff_config()
    for name, _ in ROWS:
        if "max" not in specs.get(name, {}):
            raise PlotError(f"{CONFIG}: no max for the {name} row")
    return specs, corners


def read_values(path):
    path = Path(path)
    try:
        with path.open(newline="") as table:
            reader = csv.DictReader(table)
            if tuple(reader.fieldnames or ()) != COLUMNS:
                raise PlotError(f"{path}: columns are not {','.join(COLUMNS)}")
            return list(reader)
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise PlotError(f"{path}: cannot read ({error})") from None


def corner_value(path, values, name, corner, unit):
    """The value of one row at a corner's own VCC."""
    found = []
    for entry in values:
        where = entry["where"] or ""
        if entry["row"] == name and where.split()[:1] == [corner] \
                and "vdd=" not in where and "sample" not in where:
            found.append(entry)
    if len(found) != 1:
        count = "no" if not found else f"{len(found)}"
        raise PlotError(f"{path}: {count} {name} rows for {corner}, one expected")
    entry = found[0]
    if entry["unit"] != unit:
        raise PlotError(f"{path}: {name} at {corner} is in {entry['unit']!r}, not {unit!r}")
    try:
        value = float(entry["value"])
    except (TypeError, ValueError):
        value = math.nan
    if not math.isfinite(value):
        raise PlotError(f"{path}: {name} at {corner} is {entry['value']!r}, not a number")
    return value, entry["netlist"]


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def main(path, output):
    specs, corners = signoff_entries()
    values = read_values(path)
    labels = [f"{corner['name']}\n{corner['vdd']:.1f} V" for corner in corners]
    places = range(len(corners))

    figure, axes = plt.subplots(1, len(ROWS), figsize=(7, 3.5), dpi=100)
    for axis, (name, title) in zip(axes, ROWS):
        spec, found = specs[name], []
        for corner in corners:
            value, _ = corner_value(path, values, name, corner["name"], spec["unit"])
            found.append(value)

        axis.bar(places, found, width=0.5, color="C0")
        axis.axhline(0, color="k", linewidth=0.5)
        axis.axhline(spec["max"], color="C3", linestyle="--", linewidth=1,
                     label=f"limit {spec['max']:g} {spec['unit']}")
        axis.set_xticks(places, labels)
        axis.set_ylabel(f"{title} ({spec['unit']})")
        axis.legend(fontsize=8, loc="upper right")

    # signoff names the run schematic while the cold path and store have no
    # layout, though the core is extracted, so the title names no view
    figure.suptitle("lapzrect at each corner's own VCC", fontsize=10)
    save(figure, output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_corners.py VALUES_CSV OUTPUT_PNG")
    try:
        main(Path(sys.argv[1]), Path(sys.argv[2]))
    except PlotError as error:
        sys.exit(f"plot_corners.py: {error}")
