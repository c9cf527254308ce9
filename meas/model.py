# ----------------------------------------------------------------------------
# model.py  Block records in, model records out
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np

from meas import cmp
from meas.waveform import integral, read_waveform

CONTROL_COLUMNS = cmp.COLUMNS + ("isn",)
CONTROL_PINS    = ("isense", "isn", "ivcc", "ivddc", "ien")

RECORD_COLUMNS = ("period", "t", "amplitude", "vcc_end", "vcc_mean", "pin", "pout", "pload",
                  "pstore", "ictrl", "qfwd", "qrev", "pulses_p", "pulses_n")

# two grids agree where they differ by less than this share of a step
GRID_SLACK = 1e-3


class ModelError(Exception):
    """A block or model record that cannot give its figures."""


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def read_columns(path, names, scale=False):
    """Named columns of a whitespace table, its header first.

    With scale, the first column is a sweep scale whose name and values are
    not kept.
    """
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: cannot read ({error})") from None
    skip = 1 if scale else 0
    if not lines or tuple(lines[0][skip:]) != tuple(names):
        raise ModelError(f"{path}: columns are not {' '.join(names)}")
    if len(lines) < 2:
        raise ModelError(f"{path}: no data rows")
    try:
        data = np.array([[float(field) for field in fields[skip:]] for fields in lines[1:]])
    except ValueError:
        raise ModelError(f"{path}: a field is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: rows of the wrong length or values that are not finite")
    return {name: data[:, column] for column, name in enumerate(names)}


def read_table(path, names):
    """Columns of a wrdata table whose first column is its sweep scale."""
    return read_columns(path, names, scale=True)


def switch_table(path, delta):
    """HS and LS on-resistance against VCC from currents at delta across each."""
    table = read_table(path, ("vcc", "ihs", "ils"))
    for name in ("ihs", "ils"):
        if np.any(table[name] <= 0):
            raise ModelError(f"{path}: {name} is not positive everywhere, so a switch is off "
                             f"or its current is taken the wrong way")
    return {"vcc": table["vcc"], "r_hs": delta / table["ihs"], "r_ls": delta / table["ils"]}


def on_grid(table, path, vcc_grid, vd_grid):
    """The table's points as (VCC, terminal - VCC) arrays, checked against the grids."""
    shape = (len(vcc_grid), len(vd_grid))
    if table["vcc"].size != shape[0] * shape[1]:
        raise ModelError(f"{path}: {table['vcc'].size} points, not {shape[0]} x {shape[1]}")
    vcc = table["vcc"].reshape(shape)
    vd  = table["vdrop"].reshape(shape)
    vcc_step = abs(vcc_grid[1] - vcc_grid[0]) if len(vcc_grid) > 1 else 1.0
    vd_step  = abs(vd_grid[1] - vd_grid[0]) if len(vd_grid) > 1 else 1.0
    if (np.max(np.abs(vcc - np.asarray(vcc_grid)[:, None])) > GRID_SLACK * vcc_step
            or np.max(np.abs(vd - np.asarray(vd_grid)[None, :])) > GRID_SLACK * vd_step):
        raise ModelError(f"{path}: the sweep does not lie on the expected grid")
    return shape


def passive_table(path, closed_path, vcc_grid, vd_grid):
    """Passive and closed-switch currents on the (VCC, terminal - VCC) grid.

    The passive path carries iin from the terminal and iout into VCC with
    the switches open. A closed switch adds iclosed to both.
    """
    passive = read_table(path, ("vdrop", "vcc", "iin", "iout"))
    closed  = read_table(closed_path, ("vdrop", "vcc", "iclosed"))
    shape   = on_grid(passive, path, vcc_grid, vd_grid)
    on_grid(closed, closed_path, vcc_grid, vd_grid)
    return {"vcc": np.asarray(vcc_grid, float), "vd": np.asarray(vd_grid, float),
            "iin": passive["iin"].reshape(shape), "iout": passive["iout"].reshape(shape),
            "iclosed": closed["iclosed"].reshape(shape)}


# ----------------------------------------------------------------------------
# Control
# ----------------------------------------------------------------------------

def merged_timing(waveform, start, stop):
    """Timing of several closes in a period, taken as one from the first close to the last open."""
    closes, opens = cmp.edges(waveform, "gate", waveform["vddc"] / 2, start, stop)
    on  = float(closes[0])
    off = opens[opens > on]
    if off.size == 0:
        raise ValueError("the gate does not open after its first close")
    return cmp.pulse_timing(waveform, start, stop, on, float(off[-1]))


def control_point(path, vcc, frequency):
    """Gate pulses, timing of the P side and the control charge per side and period.

    A point where the gate never closes is one where the control does not
    switch, which is a result. Several closes in a period are timed as one
    pulse from the first close to the last open, and counted.
    """
    waveform = read_waveform(path, CONTROL_COLUMNS)
    period   = 1 / frequency

    # one period from the lowest S before the last period, with the P switch open
    time  = waveform.time
    first = time <= time[-1] - period
    if time[-1] - time[0] < 1.5 * period:
        raise ModelError(f"{path}: the record holds less than one and a half periods")
    start  = float(time[first][np.argmin(waveform["sense"][first])])
    stop   = start + period
    window = waveform.window(start, stop)
    charge = integral(window.time, sum(window[pin] for pin in CONTROL_PINS)) / 2
    bias   = integral(window.time, window["isense"] + window["isn"]) / 2 / period
    closes = cmp.edges(waveform, "gate", waveform["vddc"] / 2, start, stop)[0]

    point = {"vcc": vcc, "qctrl": charge, "bias": bias, "pulses": int(closes.size),
             "timed": False, "reason": ""}
    if closes.size == 0:
        return point | {"reason": "the gate never closes"}
    try:
        if closes.size == 1:
            point |= cmp.timing(waveform, start, stop)
        else:
            point |= merged_timing(waveform, start, stop)
        point["timed"] = True
    except ValueError as error:
        point["reason"] = str(error)
    return point


def control_table(points):
    """Rows of the timed points from the lowest VCC at which the control switches, with that VCC.

    vmin is the lowest point from which the gate closes at every point up,
    the highest included. A point without timing has no row, so the model
    interpolates over it.
    """
    points = sorted(points, key=lambda point: point["vcc"])
    if points[-1]["pulses"] == 0:
        raise ModelError(f"the control does not switch at {points[-1]['vcc']:g} V: "
                         f"{points[-1]['reason']}")
    first = len(points) - 1
    while first > 0 and points[first - 1]["pulses"] > 0:
        first -= 1
    working = points[first:]
    timed   = [point for point in working if point["timed"]]
    if not timed:
        raise ModelError("no point from the lowest working VCC up has a single gate pulse")

    # An early opening is taken as the S level at which the gate opens, with
    # no delay, and a late one as a delay after S falls through VCC.
    rows = []
    for point in timed:
        early = point["turnoff_delay_ns"] < 0
        rows.append({"vcc": point["vcc"],
                     "t_on": max(0.0, point["turnon_delay_ns"]) * 1e-9,
                     "t_off": 0.0 if early else point["turnoff_delay_ns"] * 1e-9,
                     "opening": max(0.0, point["trip_offset_mv"]) * 1e-3 if early else 0.0,
                     "qctrl": float(point["qctrl"])})
    return {"rows": rows, "vmin": working[0]["vcc"],
            "double_pulses": sum(point["pulses"] > 1 for point in working)}


def printed(text, name):
    """A value that ngspice printed as 'name = value'."""
    match = re.search(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
    if not match:
        raise ModelError(f"the log prints no {name}")
    try:
        value = float(match[1])
    except ValueError:
        raise ModelError(f"{name} = {match[1]} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{name} is {value}")
    return value


# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------

def write_scalars(path, scalars):
    Path(path).write_text("".join(f"{name} {value:.9g}\n" for name, value in scalars.items()))


def write_control(path, rows):
    lines = [f"{len(rows)}"]
    lines += [f"{row['vcc']:.9g} {row['t_on']:.9g} {row['t_off']:.9g} {row['opening']:.9g} "
              f"{row['qctrl']:.9g}" for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def write_passive(path, passive):
    lines = [f"{passive['vcc'].size} {passive['vd'].size}"]
    for row, vcc in enumerate(passive["vcc"]):
        for column, vd in enumerate(passive["vd"]):
            lines.append(f"{vcc:.9g} {vd:.9g} {passive['iin'][row, column]:.9g} "
                         f"{passive['iout'][row, column]:.9g} "
                         f"{passive['iclosed'][row, column]:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Model records
# ----------------------------------------------------------------------------

def read_record(path):
    """Per-period record of one model run, columns by name."""
    return read_columns(path, RECORD_COLUMNS)


def window_figures(record, periods):
    """Means over the last whole periods of a record, in the rectify bench's units."""
    count = record["t"].size
    if periods < 1 or count < periods:
        raise ModelError(f"the record holds {count} period(s), {periods} needed")
    last = slice(count - periods, count)

    def mean(name):
        return float(np.mean(record[name][last]))

    pin, pout = mean("pin"), mean("pout")
    if pin <= 0:
        raise ModelError(f"the terminal delivers {pin:.3g} W, so there is no PCE")
    forward = float(np.sum(record["qfwd"][last]))
    return {
        "vcc_v":              mean("vcc_mean"),
        "pin_uw":             1e6 * pin,
        "pout_uw":            1e6 * pout,
        "pload_uw":           1e6 * mean("pload"),
        "pstore_uw":          1e6 * mean("pstore"),
        "pce_pct":            100 * pout / pin,
        "ctrl_current_ua":    1e6 * mean("ictrl"),
        "reverse_charge_pct": 100 * float(np.sum(record["qrev"][last])) / forward
                              if forward > 0 else math.nan,
        "gate_pulses":        float(np.max(np.maximum(record["pulses_p"][last],
                                                      record["pulses_n"][last]))),
    }


def time_to(record, level):
    """First time VCC reaches level, between period ends, or nan."""
    time, vcc = record["t"], record["vcc_end"]
    above = np.nonzero(vcc >= level)[0]
    if above.size == 0:
        return math.nan
    index = int(above[0])
    if index == 0:
        return float(time[0])
    share = (level - vcc[index - 1]) / (vcc[index] - vcc[index - 1])
    return float(time[index - 1] + share * (time[index] - time[index - 1]))


def lowest(points, name):
    """The point with the lowest value of name, and that value."""
    if not points:
        raise ModelError("no points to compare")
    values = [point[name] for point in points]
    if not all(math.isfinite(value) for value in values):
        raise ModelError(f"a point has no {name}")
    worst = min(range(len(points)), key=lambda index: values[index])
    return points[worst], values[worst]


def write_record(path, record):
    """A record in the model's own form, as the plot script reads it."""
    rows = np.column_stack([record[name] for name in RECORD_COLUMNS])
    lines = [" ".join(RECORD_COLUMNS)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


SWEEP_COLUMNS = ("drive_v", "vcc_v", "pce_pct", "pin_uw", "pout_uw", "ctrl_current_ua",
                 "reverse_charge_pct", "gate_pulses")


def write_sweep(path, points):
    lines = [" ".join(SWEEP_COLUMNS)]
    lines += [" ".join(f"{point[name]:.6g}" for name in SWEEP_COLUMNS) for point in points]
    Path(path).write_text("\n".join(lines) + "\n")


BLOCK_COLUMNS = ("vcc_v", "pulses", "turnon_delay_ns", "turnoff_delay_ns", "trip_offset_mv",
                 "bias_ua", "qctrl_pc", "r_hs_ohm", "r_ls_ohm")


def write_blocks(path, points, switches):
    """The block benches' figures against VCC, nan where a point has no timing."""
    lines = [" ".join(BLOCK_COLUMNS)]
    for point in sorted(points, key=lambda point: point["vcc"]):
        values = [point["vcc"], point["pulses"],
                  point.get("turnon_delay_ns", math.nan), point.get("turnoff_delay_ns", math.nan),
                  point.get("trip_offset_mv", math.nan), 1e6 * point["bias"],
                  1e12 * point["qctrl"],
                  float(np.interp(point["vcc"], switches["vcc"], switches["r_hs"])),
                  float(np.interp(point["vcc"], switches["vcc"], switches["r_ls"]))]
        lines.append(" ".join(f"{value:.6g}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")
