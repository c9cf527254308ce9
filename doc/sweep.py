#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sweep.py  VCC sweep and mismatch pages from rectify runs
# ----------------------------------------------------------------------------
# Writes doc/sweep.md and doc/sweep.png, or doc/mismatch.md, e.g.
#   python3 doc/sweep.py sweep build/sweep/tt build/sweep/ss_cold build/sweep/ff_hot
#   python3 doc/sweep.py sweep --model build/record/model/spec/model/tt build/sweep/tt
#   python3 doc/sweep.py mismatch build/mismatch

import argparse
import dataclasses
import math
import re
import shlex
import statistics
import sys
from pathlib import Path

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                # noqa: E402

from plot_corners import PlotError, read_values, save, signoff_config   # noqa: E402
from plot_record import FIGURE_LINE, read_sweep                         # noqa: E402

DOC          = Path(__file__).resolve().parent
COMMAND_FILE = "command.txt"
CORE         = "lapzrect_core"
MODEL_CORNER = "tt"


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Figure:
    name:     str
    title:    str
    unit:     str
    digits:   int
    minimum:  float = -math.inf
    maximum:  float = math.inf
    from_vcc: float = -math.inf

    def binds(self, vcc):
        return vcc >= self.from_vcc

    def bound(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.minimum == self.maximum:
            text = f"exactly {self.minimum:g}{unit}"
        elif math.isfinite(self.minimum):
            text = f"at least {self.minimum:g}{unit}"
        else:
            text = f"at most {self.maximum:g}{unit}"
        if math.isfinite(self.from_vcc):
            text += f" from VCC {self.from_vcc:.1f} V"
        return text

    def excess(self, value):
        """How far value lies outside the limit, negative inside it."""
        return max(self.minimum - value, value - self.maximum)

    def met(self, value):
        return self.minimum <= value <= self.maximum

    def text(self, value):
        return f"{value:.{self.digits}f}"

    def phrase(self):
        """The title within a sentence, acronyms kept."""
        return self.title if self.title[:2].isupper() else self.title[0].lower() + self.title[1:]


FIGURES = (
    Figure("pce_pct",            "PCE",               "%",  1, minimum=65),
    Figure("reverse_charge_pct", "Reverse charge",    "%",  2, maximum=5),
    Figure("turnoff_delay_ns",   "Turn-off delay",    "ns", 2, maximum=10),
    Figure("gate_pulses_max",    "Gate pulses",       "",   0, minimum=1, maximum=1),
    Figure("vmax_device_v",      "Device voltage",    "V",  3, maximum=1.95),
    Figure("crest_v",            "AC crest over VCC", "V",  3, maximum=0.12, from_vcc=1.6),
    Figure("ctrl_current_ua",    "Control current",   "uA", 2, maximum=15),
)
FIGURE = {figure.name: figure for figure in FIGURES}

MISMATCH_FIGURES = ("reverse_charge_pct", "turnoff_delay_ns")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Point:
    where:   str
    vcc:     float
    sample:  int = 0
    figures: dict = dataclasses.field(default_factory=dict)
    reason:  str = ""

    def lacking(self):
        return [figure for figure in FIGURES if math.isnan(self.figures.get(figure.name, math.nan))]

    def misses(self):
        return [figure for figure in FIGURES
                if figure not in self.lacking() and figure.binds(self.vcc)
                and not figure.met(self.figures[figure.name])]

    def label(self, corner):
        if self.sample:
            return f"sample {self.sample}"
        return f"{corner}, VCC {self.vcc:.1f} V"


@dataclasses.dataclass
class Run:
    folder:  Path
    corner:  str
    command: str = ""
    view:    str = ""
    plain:   tuple = ()
    points:  list = dataclasses.field(default_factory=list)
    error:   str = ""

    def incomplete(self):
        return [point for point in self.points if point.lacking()]


def option_values(words, name):
    found = []
    for index, word in enumerate(words):
        if word == name and index + 1 < len(words):
            found.append(words[index + 1])
        elif word.startswith(name + "="):
            found.append(word[len(name) + 1:])
    return found


def run_points(command, sampled):
    """Corner and points of a signoff sim command line."""
    try:
        words = shlex.split(command)
    except ValueError as error:
        raise PlotError(f"the command line cannot be split ({error})") from None
    if "rectify" not in words:
        raise PlotError("the command line runs no rectify bench")

    corners = option_values(words, "--corner")
    if len(corners) != 1 or "," in corners[0]:
        raise PlotError("the command line names no single --corner")
    corner = corners[0]

    sweeps = option_values(words, "--at")
    if len(sweeps) != 1 or not sweeps[0].startswith("vdd="):
        raise PlotError("the command line sets no --at vdd=... alone")
    try:
        vccs = [float(word) for word in sweeps[0].removeprefix("vdd=").split(",")]
        samples = int((option_values(words, "--samples") or ["0"])[-1])
    except ValueError:
        raise PlotError("the command line's --at or --samples is not a number") from None

    if not sampled:
        if samples != 0:
            raise PlotError("a sweep runs with --samples 0")
        return corner, [Point(f"{corner} vdd={vcc}", vcc) for vcc in vccs]

    # signoff draws samples 1 to N when no --seed is given
    if len(vccs) != 1 or samples < 2 or option_values(words, "--seed"):
        raise PlotError("a mismatch run sets one VCC, --samples 2 or more and no --seed")
    return corner, [Point(f"{corner} vdd={vccs[0]} sample {sample}", vccs[0], sample)
                    for sample in range(1, samples + 1)]


def netlist_view(folder):
    """extracted or schematic for the core, and the cells that stayed schematic."""
    netlists = folder / "netlists"
    plain = tuple(sorted(path.name.removesuffix(".schematic.spice")
                         for path in netlists.glob("*.schematic.spice")))
    if (netlists / f"{CORE}.spice").is_file():
        return "extracted", plain
    if CORE in plain:
        return "schematic", tuple(cell for cell in plain if cell != CORE)
    return "", plain


def log_figures(path):
    """name = number lines of a run's command.log."""
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: cannot read ({error})") from None
    figures = {}
    for line in lines:
        match = FIGURE_LINE.fullmatch(line.strip())
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise PlotError(f"{path}: {match[1]} is {match[2]!r}, not a number") from None
    return figures


def rectify_rows(specs):
    """Figure of every [[spec]] row that the rectify bench feeds."""
    return {name: row["figure"].removeprefix("rectify.") for name, row in specs.items()
            if row.get("figure", "").startswith("rectify.")}


def fill_point(point, entries, rows, path, folder):
    """Figures of one point from its values.csv rows, then from its command.log.

    values.csv holds only the figures that a [[spec]] row carries at this
    point, so the crest and a sample's timing are read from the run's own
    command.log, which signoff keeps beside it.
    """
    found = [entry for entry in entries if entry["where"] == point.where]
    if not found:
        point.reason = f"{path} holds no row at {point.where}"
        return

    for entry in found:
        name = rows.get(entry["row"])
        if name is None:
            continue
        try:
            value = float(entry["value"])
        except (TypeError, ValueError):
            raise PlotError(f"{path}: {entry['row']} at {point.where} is {entry['value']!r}, "
                            f"not a number") from None
        if name in FIGURE and entry["unit"] != FIGURE[name].unit:
            raise PlotError(f"{path}: {entry['row']} is in {entry['unit']!r}, "
                            f"not {FIGURE[name].unit!r}")
        known = point.figures.get(name)
        if known is not None and known != value and not (math.isnan(known) and math.isnan(value)):
            raise PlotError(f"{path}: rows of {name} disagree at {point.where}")
        point.figures[name] = value

    if any(figure.name not in point.figures for figure in FIGURES):
        log = folder / "spec" / "rectify" / re.sub(r"[^\w.+-]", "_", point.where) / "command.log"
        try:
            printed = log_figures(log)
        except PlotError as error:
            point.reason = str(error)
            return
        for figure in FIGURES:
            if figure.name not in point.figures and figure.name in printed:
                point.figures[figure.name] = printed[figure.name]

    if point.lacking():
        point.reason = f"no number for {', '.join(figure.name for figure in point.lacking())}"


def read_run(folder, specs, sampled=False):
    """One signoff sim run: its command line, view and the figures of its points.

    A run that cannot be read keeps its error and leaves its points without
    figures, so that the page still shows the runs that finished.
    """
    folder  = Path(folder)
    run     = Run(folder, folder.name)
    command = folder / COMMAND_FILE
    try:
        run.command = command.read_text().strip()
    except (OSError, UnicodeDecodeError) as error:
        run.error = f"{command}: cannot read ({error})"
        return run
    try:
        run.corner, run.points = run_points(run.command, sampled)
    except PlotError as error:
        run.error = f"{command}: {error}"
        return run

    run.view, run.plain = netlist_view(folder)
    values = folder / "spec" / "values.csv"
    try:
        entries = read_values(values)
        rows = rectify_rows(specs)
        for point in run.points:
            fill_point(point, entries, rows, values, folder)
    except PlotError as error:
        run.error = str(error)
        for point in run.points:
            point.figures, point.reason = {}, str(error)
    return run


def read_model(folder):
    """VCC and PCE of the model's settled sweep, which must be at tt."""
    folder = Path(folder)
    header = folder / "header.spice"
    try:
        first = header.read_text().splitlines()[:1]
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{header}: cannot read, so the model record's corner is not known "
                        f"({error})") from None
    corner = first[0].lstrip("* ").split()[:1] if first else []
    if corner != [MODEL_CORNER]:
        raise PlotError(f"{header}: the model record is not at {MODEL_CORNER}")
    return read_sweep(folder / "sweep_vcc.txt")


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def table(header, rows):
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]

    def line(cells):
        return "| " + " | ".join(cell.ljust(width) for cell, width in zip(cells, widths)) + " |"

    return [line(header), "|" + "|".join("-" * (width + 2) for width in widths) + "|",
            *map(line, rows)]


def heading(figure):
    return f"{figure.title}, {figure.bound()}"


def cell(point, figure):
    value = point.figures.get(figure.name, math.nan)
    if math.isnan(value):
        return "**none**"
    if not figure.binds(point.vcc):
        return figure.text(value)
    if figure.met(value):
        return f"{figure.text(value)} met"
    return f"**{figure.text(value)} missed**"


def point_table(points, first):
    header = [first, *(heading(figure) for figure in FIGURES)]
    rows = []
    for point in points:
        name = str(point.sample) if point.sample else f"{point.vcc:.1f}"
        rows.append([name, *(cell(point, figure) for figure in FIGURES)])
    return table(header, rows)


def value_text(figure, value):
    unit = f" {figure.unit}" if figure.unit else ""
    return f"{figure.phrase()} {figure.text(value)}{unit}"


def missed_lines(run):
    """A bullet for every point that misses a limit or has no figures."""
    if run.error and not run.points:
        return [f"- {run.corner}: no figures ({run.error})"]
    lines = []
    for point in run.points:
        lacking = point.lacking()
        if len(lacking) == len(FIGURES):
            lines.append(f"- {point.label(run.corner)}: no figures ({point.reason})")
            continue
        words = [f"{value_text(figure, point.figures[figure.name])} ({figure.bound()})"
                 for figure in point.misses()]
        if lacking:
            words.append(f"no {', '.join(figure.phrase() for figure in lacking)} ({point.reason})")
        if words:
            lines.append(f"- {point.label(run.corner)}: {', '.join(words)}")
    return lines


def conditions(corner):
    params  = corner.get("params", {})
    load    = f"{params['rload'] / 1e3:g}" if "rload" in params else ""
    drive   = f"{params['fdrive'] / 1e6:g}" if "fdrive" in params else ""
    passive = corner.get("res", "typical") if corner else ""
    return [corner.get("process", ""), f"{corner.get('temp', '')}", passive, load, drive]


def view_sentence(run):
    if not run.view:
        return "The run left no netlist of the core, so its view is not known."
    text = f"The figures come from the {run.view} core ({CORE})"
    if run.plain:
        text += f", with {' and '.join(run.plain)} as schematics"
    return text + "."


def run_sentences(run, lead):
    if not run.command:
        return [f"No figures were read for {run.corner} ({run.error})."]
    text = f"{lead}, from the run `{run.command}`. {view_sentence(run)}"
    if run.error:
        text += f" No figures were read ({run.error})."
    return [text]


# ----------------------------------------------------------------------------
# Sweep page
# ----------------------------------------------------------------------------

def plot_sweep(runs, model, output):
    figure, (pce, reverse) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), dpi=100)
    for index, run in enumerate(runs):
        vcc = [point.vcc for point in run.points]
        for axis, name in ((pce, "pce_pct"), (reverse, "reverse_charge_pct")):
            values = [point.figures.get(name, math.nan) for point in run.points]
            values = [value if math.isfinite(value) else math.nan for value in values]
            axis.plot(vcc, values, f"C{index}o-", markersize=4, linewidth=1, label=run.corner)
    if model is not None:
        order = np.argsort(model["vcc_v"])
        pce.plot(model["vcc_v"][order], model["pce_pct"][order], color="0.4", linestyle="--",
                 linewidth=1, label=f"model, {MODEL_CORNER}")

    for axis, name, title in ((pce, "pce_pct", "PCE (%)"),
                              (reverse, "reverse_charge_pct", "Reverse charge (%)")):
        limit = FIGURE[name]
        level = limit.minimum if math.isfinite(limit.minimum) else limit.maximum
        axis.axhline(level, color="k", linestyle=":", linewidth=1,
                     label=f"limit {level:g} {limit.unit}")
        axis.set_ylabel(title)
        axis.legend(fontsize=7, ncol=2, loc="best")
    reverse.set_ylim(bottom=0)
    reverse.set_xlabel("VCC settled (V)")

    views = {run.view for run in runs}
    view  = f", {views.pop()} core" if len(views) == 1 and "" not in views else ""
    figure.suptitle(f"lapzrect rectify against settled VCC{view}", fontsize=10)
    save(figure, output)


def sweep_page(runs, corners, model_folder, image, sources):
    lines = [f"<!-- Generated by doc/sweep.py sweep from {sources}. Rerun it rather than "
             f"editing this page. -->", "",
             "# lapzrect VCC sweep", "",
             "lapzrect is a full-bridge active rectifier in SKY130 that is fed by a PZT plate. "
             "At every point below, the rectify testbench searches the drive amplitude until "
             "VCC settles at the stated value under the corner's load, and every figure is "
             "taken from the settled record. A point misses when a figure falls outside its "
             "limit or was not measured.", "",
             "## 1. Conditions", "",
             "Table 1 gives the conditions of each corner.", ""]
    rows = [[run.corner, *conditions(corners.get(run.corner, {}))] for run in runs]
    lines += table(["Corner", "Process", "Temperature (C)", "Resistors and capacitors",
                    "Load (kOhm)", "Drive (MHz)"], rows)

    for index, run in enumerate(runs):
        lines += ["", f"## {index + 2}. {run.corner}", ""]
        lines += run_sentences(run, f"Table {index + 2} gives the {run.corner} figures at each "
                                    f"settled VCC")
        if run.points:
            lines += [""] + point_table(run.points, "VCC (V)")

    section = len(runs) + 2
    missed  = [line for run in runs for line in missed_lines(run)]
    lines += ["", f"## {section}. Missed points", ""]
    if missed:
        lines += ["The points below miss a limit or have no figures.", ""] + missed
    else:
        lines.append("Every point meets every limit.")

    lines += ["", f"## {section + 1}. PCE and reverse charge", ""]
    text = "Figure 1 shows PCE and reverse charge against settled VCC at each corner"
    if model_folder is not None:
        text += (f", with the behavioural model's PCE at {MODEL_CORNER} from "
                 f"`{Path(model_folder) / 'sweep_vcc.txt'}`")
    lines += [text + ".", "", f"![PCE and reverse charge against VCC]({image})"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Mismatch page
# ----------------------------------------------------------------------------

def worst(points, name):
    """The point farthest outside the limit of one figure, and its value."""
    figure = FIGURE[name]
    found  = [point for point in points if not math.isnan(point.figures.get(name, math.nan))]
    if not found:
        raise PlotError(f"no sample has a {name}")
    chosen = max(found, key=lambda point: figure.excess(point.figures[name]))
    return chosen, chosen.figures[name]


def spread_rows(points):
    rows = []
    for name in MISMATCH_FIGURES:
        figure = FIGURE[name]
        point, value = worst(points, name)
        values = [point.figures[name] for point in points]
        finite = all(math.isfinite(value) for value in values) and len(values) > 1
        sigma  = statistics.stdev(values) if finite else math.nan
        rows.append([f"{figure.title} ({figure.unit})", figure.bound(), figure.text(value),
                     str(point.sample), figure.text(min(values)), figure.text(max(values)),
                     figure.text(statistics.fmean(values)), figure.text(sigma),
                     "met" if figure.met(value) else "**missed**"])
    return rows


def mismatch_page(run, corners, source):
    corner = corners.get(run.corner, {})
    count  = len(run.points)
    vcc    = f"{run.points[0].vcc:.1f} V" if run.points else "its own VCC"
    lines  = [f"<!-- Generated by doc/sweep.py mismatch from {source}. Rerun it rather than "
              f"editing this page. -->", "",
              f"# lapzrect mismatch at {run.corner}", "",
              f"lapzrect is a full-bridge active rectifier in SKY130 that is fed by a PZT plate. "
              f"Its reverse charge and turn-off delay are judged here in {count} mismatch "
              f"samples at {run.corner} ({', '.join(conditions(corner)[:2])} C) with VCC "
              f"settled at {vcc}. Each sample has the seed that signoff fixes for it and its "
              f"own drive search.", ""]

    with_figures = [point for point in run.points if not point.lacking()]
    lines += ["## 1. Worst samples", ""]
    share = f"{len(with_figures)} of {count}" if len(with_figures) < count else f"{count}"
    lines += run_sentences(run, f"Table 1 gives the worst sample of each figure and the spread "
                                f"over the {share} samples that have figures")
    if with_figures:
        lines += [""] + table(["Figure", "Limit", "Worst", "Sample", "Least", "Greatest", "Mean",
                               "Standard deviation", "Status"], spread_rows(with_figures))

    lines += ["", "## 2. Samples", ""]
    if run.points:
        lines += ["Table 2 lists the figures of every sample of the same run.", ""]
        lines += point_table(run.points, "Sample")
    else:
        lines.append("No sample was read.")

    missed = missed_lines(run)
    lines += ["", "## 3. Missed samples", ""]
    if missed:
        lines += ["The samples below miss a limit or have no figures.", ""] + missed
    else:
        lines.append("Every sample meets every limit.")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def report(runs):
    """Print every point without figures; True when there is none."""
    complete = True
    for run in runs:
        if run.error and not run.points:
            print(f"sweep.py: {run.corner} has no figures ({run.error})", file=sys.stderr)
            complete = False
        for point in run.incomplete():
            print(f"sweep.py: {point.where} has no figures ({point.reason})", file=sys.stderr)
            complete = False
    return complete


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sweep.py",
                                     description="Write the VCC sweep or mismatch page.")
    pages = parser.add_subparsers(dest="page", required=True)
    sweep = pages.add_parser("sweep", help="doc/sweep.md and doc/sweep.png from corner runs")
    sweep.add_argument("runs", nargs="+", type=Path, help="a signoff sim --out folder per corner")
    sweep.add_argument("--model", type=Path, help=f"the model bench's folder at {MODEL_CORNER}")
    sweep.add_argument("--output", type=Path, default=DOC, help="folder of the page")
    mismatch = pages.add_parser("mismatch", help="doc/mismatch.md from a mismatch run")
    mismatch.add_argument("run", type=Path, help="the signoff sim --out folder")
    mismatch.add_argument("--output", type=Path, default=DOC, help="folder of the page")
    args = parser.parse_args(argv)

    try:
        if not args.output.is_dir():
            raise PlotError(f"{args.output}: no such folder")
        specs, corners = signoff_config()
        corners = {corner["name"]: corner for corner in corners}

        if args.page == "sweep":
            model = read_model(args.model) if args.model is not None else None
            runs  = [read_run(folder, specs) for folder in args.runs]
            sources = ", ".join(str(folder) for folder in args.runs)
            plot_sweep(runs, model, args.output / "sweep.png")
            (args.output / "sweep.md").write_text(
                sweep_page(runs, corners, args.model, "sweep.png", sources))
        else:
            runs = [read_run(args.run, specs, sampled=True)]
            (args.output / "mismatch.md").write_text(mismatch_page(runs[0], corners, args.run))
    except PlotError as error:
        print(f"sweep.py: {error}", file=sys.stderr)
        return 1
    return 0 if report(runs) else 1


if __name__ == "__main__":
    sys.exit(main())
