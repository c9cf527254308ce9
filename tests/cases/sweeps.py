# ----------------------------------------------------------------------------
# sweeps.py  Small rectify runs with known figures for the sweep pages
# ----------------------------------------------------------------------------

import re
from pathlib import Path

from cases.plots import sweep_rows, write_sweep

# rows of signoff/lapzrect.toml by figure (no row carries the crest)
ROWS = {"pce_pct":            (("pce", "%"), ("pce_own_vcc", "%")),
        "reverse_charge_pct": (("reverse_charge_own_vcc", "%"),),
        "turnoff_delay_ns":   (("turnoff_delay_own_vcc", "ns"),),
        "gate_pulses_max":    (("gate_pulses", ""),),
        "vmax_device_v":      (("vmax_device", "V"),),
        "ctrl_current_ua":    (("active_current", "uA"),)}

GOOD = {"pce_pct":            78.0,
        "reverse_charge_pct": 1.5,
        "turnoff_delay_ns":   4.0,
        "turnon_delay_ns":    12.0,
        "gate_pulses_max":    1,
        "vmax_device_v":      1.5,
        "crest_v":            0.05,
        "ctrl_current_ua":    9.0}

COMMAND = "signoff sim signoff/lapzrect.toml rectify --corner {corner} {options} -j 2 --out {folder}"


def figures(**changes):
    return GOOD | changes


def write_log(folder, where, values):
    run = folder / "spec" / "rectify" / re.sub(r"[^\w.+-]", "_", where)
    run.mkdir(parents=True, exist_ok=True)
    lines = ["transient 0: drive 1.4 V, vcc 1.2 V, 1.2 V at the end, gate pulses 1"]
    lines += [f"{name} = {value}" for name, value in values.items()]
    (run / "command.log").write_text("\n".join(lines) + "\n")


def write_netlists(folder, view):
    netlists = folder / "netlists"
    netlists.mkdir(parents=True, exist_ok=True)
    core = "lapzrect_core.spice" if view == "extracted" else "lapzrect_core.schematic.spice"
    (netlists / core).write_text("* lapzrect_core\n")
    for cell in ("lapzrect_cold", "lapzrect_store"):
        (netlists / f"{cell}.schematic.spice").write_text(f"* {cell}\n")


def sweep_run(folder, corner, points, skip=(), view="extracted"):
    """A sweep run of one corner; points maps VCC to figures, skip holds VCCs without rows."""
    folder = Path(folder)
    vccs   = ",".join(str(vcc) for vcc in points)
    command = COMMAND.format(corner=corner, options=f"--samples 0 --at vdd={vccs}", folder=folder)
    lines = ["row,where,value,unit,netlist"]
    for vcc, values in points.items():
        where = f"{corner} vdd={float(vcc)}"
        write_log(folder, where, values)
        if vcc in skip:
            continue
        for name, rows in ROWS.items():
            lines += [f"{row},{where},{values[name]},{unit},schematic" for row, unit in rows]
    write_netlists(folder, view)
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    (folder / "command.txt").write_text(command + "\n")
    return folder


def mismatch_run(folder, corner, vcc, samples):
    """A mismatch run; samples lists the figures of samples 1 to N in order."""
    folder = Path(folder)
    command = COMMAND.format(corner=corner, options=f"--samples {len(samples)} --at vdd={vcc}",
                             folder=folder)
    nominal = f"{corner} vdd={float(vcc)}"
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},{nominal},{GOOD[name]},{unit},schematic"
              for name, rows in ROWS.items() for row, unit in rows]
    write_log(folder, nominal, GOOD)
    for sample, values in enumerate(samples, start=1):
        where = f"{nominal} sample {sample}"
        write_log(folder, where, values)
        lines.append(f"pce_mismatch,{where},{values['pce_pct']},%,schematic")
    write_netlists(folder, "extracted")
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    (folder / "command.txt").write_text(command + "\n")
    return folder


def model_folder(folder, corner="tt"):
    """The model bench's folder with its header and settled VCC sweep."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(f"* {corner}\n.lib models tt\n")
    write_sweep(folder / "sweep_vcc.txt", sweep_rows([1.0, 1.2, 1.4, 1.6, 1.8]))
    return folder
