#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_record.py  Model PCE sweeps and cold start for the datasheet
# ----------------------------------------------------------------------------
# Writes model_pce_vcc.png, model_pce_drive.png and model_coldstart.png, e.g.
#   python3 doc/plot_record.py build/record/model/spec/model/tt build/record/rectify/spec/rectify doc

import math
import re
import sys
from pathlib import Path

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                # noqa: E402

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))
from meas.model import (SWEEP_COLUMNS, ModelError, read_columns, read_record,   # noqa: E402
                        time_to)
from plot_corners import CONFIG, PlotError, save, signoff_config                 # noqa: E402

TRANSISTOR_VCCS  = ("1.0", "1.2", "1.8")
COLD_START_LEVEL = 1.0
FIGURE_LINE      = re.compile(r"(\w+) = (\S+)")


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def spec_limit(name, bound):
    """min or max of a [[spec]] row in the sign-off configuration or its include."""
    row = signoff_config()[0].get(name, {})
    if bound not in row:
        raise PlotError(f"{CONFIG}: no {bound} for the {name} row")
    return float(row[bound])


def read_sweep(path):
    """Settled points of a model sweep, columns by name."""
    try:
        return read_columns(path, SWEEP_COLUMNS)
    except ModelError as error:
        raise PlotError(str(error)) from None


def transistor_point(folder):
    """Settled VCC and PCE of one rectify run, from its command.log."""
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such folder, so rectify has not been run at this VCC "
                        f"(--at vdd={','.join(TRANSISTOR_VCCS)})")
    log = folder / "command.log"
    try:
        lines = log.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{log}: cannot read ({error})") from None

    figures = {}
    for line in lines:
        match = FIGURE_LINE.fullmatch(line.strip())
        if match and match[1] in ("pce_pct", "vcc_v"):
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise PlotError(f"{log}: {match[1]} is not a number") from None

    missing = [name for name in ("vcc_v", "pce_pct") if not math.isfinite(figures.get(name, math.nan))]
    if missing:
        raise PlotError(f"{log}: no finite {' or '.join(missing)}, so the run has not finished")
    return figures["vcc_v"], figures["pce_pct"]


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def plot_pce_vcc(sweep, points, output):
    pce_limit     = spec_limit("pce", "min")
    stretch_limit = spec_limit("model_sweep_pce", "min")

    order = np.argsort(sweep["vcc_v"])

    figure, axis = plt.subplots(figsize=(7, 4), dpi=100)
    axis.plot(sweep["vcc_v"][order], sweep["pce_pct"][order], "C0o-", markersize=4, linewidth=1,
              label="model, settled")
    axis.plot(*zip(*points), "C3s", markersize=6, label="transistors, extracted core")
    axis.axhline(pce_limit, color="k", linestyle="--", linewidth=1,
                 label=f"PCE limit {pce_limit:g} %")
    axis.axhline(stretch_limit, color="0.5", linestyle="--", linewidth=1,
                 label=f"model sweep stretch limit {stretch_limit:g} %")
    axis.set_xlabel("VCC (V)")
    axis.set_ylabel("PCE (%)")
    axis.legend(fontsize=8, loc="center left")
    axis.set_title("lapzrect PCE against settled VCC at tt", fontsize=10)
    save(figure, output)


def plot_pce_drive(sweep, output):
    order = np.argsort(sweep["drive_v"])
    drive = sweep["drive_v"][order]

    figure, (pce, vcc) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), dpi=100)
    pce.plot(drive, sweep["pce_pct"][order], "C0o-", markersize=4, linewidth=1)
    pce.set_ylabel("PCE (%)")
    vcc.plot(drive, sweep["vcc_v"][order], "C1o-", markersize=4, linewidth=1)
    vcc.set_ylabel("VCC (V)")
    vcc.set_xlabel("drive amplitude (V)")
    figure.suptitle("lapzrect model at tt, settled against drive amplitude", fontsize=10)
    save(figure, output)


def plot_coldstart(record, output):
    time = 1e6 * record["t"]
    reached = time_to(record, COLD_START_LEVEL)

    figure, axis = plt.subplots(figsize=(7, 4), dpi=100)
    axis.plot(time, record["vcc_end"], "C0", linewidth=1, label="VCC")
    axis.axhline(COLD_START_LEVEL, color="k", linestyle="--", linewidth=1,
                 label=f"{COLD_START_LEVEL:.1f} V")
    if math.isfinite(reached):
        axis.axvline(1e6 * reached, color="0.5", linestyle=":", linewidth=1,
                     label=f"{COLD_START_LEVEL:.1f} V reached at {1e6 * reached:.2f} us")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VCC (V)")
    axis.legend(fontsize=8, loc="lower right")
    axis.set_title("lapzrect model cold start at tt", fontsize=10)
    save(figure, output)


def main(model_folder, rectify_folder, output):
    model_folder, rectify_folder, output = Path(model_folder), Path(rectify_folder), Path(output)
    sweep_vcc   = read_sweep(model_folder / "sweep_vcc.txt")
    sweep_drive = read_sweep(model_folder / "sweep_drive.txt")
    coldstart   = read_record(model_folder / "coldstart.rec")
    points      = [transistor_point(rectify_folder / f"tt_vdd_{vcc}") for vcc in TRANSISTOR_VCCS]

    if not output.is_dir():
        raise PlotError(f"{output}: no such folder")
    plot_pce_vcc(sweep_vcc, points, output / "model_pce_vcc.png")
    plot_pce_drive(sweep_drive, output / "model_pce_drive.png")
    plot_coldstart(coldstart, output / "model_coldstart.png")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_record.py MODEL_FOLDER RECTIFY_FOLDER OUTPUT_FOLDER")
    try:
        main(*sys.argv[1:])
    except (PlotError, ModelError) as error:
        sys.exit(f"plot_record.py: {error}")
