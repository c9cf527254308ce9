# ----------------------------------------------------------------------------
# idle.py  Figures of the idle bench from its waveforms
# ----------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from meas.rectify import format_value
from meas.waveform import WaveformError, integral, read_waveform

COPIES  = ("burst", "acp_high", "acn_high")
FIGURES = ("idle_na", "burst_na", "acp_high_na", "acn_high_na", "idle_drift_mv")

SETTLED_S      = 15.0
DRIFT_LIMIT_MV = 1.0
RING_LIMIT_MV  = 1.0


class SettleError(Exception):
    """A copy whose AC nodes still move at the end of its record."""


def columns(copies=COPIES):
    """Record columns: each copy's AC nodes and the current it draws from VCC."""
    names = ["time"]
    for copy in copies:
        names += [f"{copy}_acp", f"{copy}_acn", f"{copy}_supply"]
    return tuple(names)


# ----------------------------------------------------------------------------
# Silence
# ----------------------------------------------------------------------------

def measure(waveform, settled_s=SETTLED_S, copies=COPIES):
    """Mean supply current of each copy and the largest AC node swing, over the last settled_s."""
    if not settled_s > 0:
        raise ValueError(f"the settled window must be a positive time, not {settled_s}")
    waveform.require(columns(copies))
    stop   = waveform.time[-1]
    window = waveform.window(stop - settled_s, stop)
    time   = window.time

    figures, swings = {}, []
    for copy in copies:
        figures[f"{copy}_na"] = 1e9 * integral(time, window[f"{copy}_supply"]) / settled_s
        swings += [np.ptp(window[f"{copy}_{node}"]) for node in ("acp", "acn")]

    figures["idle_na"]       = max(figures[f"{copy}_na"] for copy in copies)
    figures["idle_drift_mv"] = 1e3 * float(max(swings))
    return figures


def measure_file(path, settled_s=SETTLED_S):
    return measure(read_waveform(path, columns()), settled_s)


def check_settled(figures, limit_mv=DRIFT_LIMIT_MV):
    if not figures["idle_drift_mv"] <= limit_mv:
        raise SettleError(f"an AC node moved by {figures['idle_drift_mv']:.4g} mV over the "
                          f"settled window, more than {limit_mv:g} mV")


# ----------------------------------------------------------------------------
# Ring-down
# ----------------------------------------------------------------------------

def ring_mv(waveform, copy, tail_s):
    """Peak-to-peak swing of a copy's terminal voltage over the last tail_s."""
    acp, acn = f"{copy}_acp", f"{copy}_acn"
    waveform.require(("time", acp, acn))
    stop   = waveform.time[-1]
    window = waveform.window(stop - tail_s, stop)
    return 1e3 * float(np.ptp(window[acp] - window[acn]))


def check_rung_down(swing_mv, limit_mv=RING_LIMIT_MV):
    if not swing_mv <= limit_mv:
        raise SettleError(f"the plate still swings {swing_mv:.4g} mV at the end of the "
                          f"ring-down, more than {limit_mv:g} mV")


def copy_state(waveform, copy, instance, plate, supply):
    """Every node voltage of one copy at the end of a record, by ngspice name.

    The record holds all node voltages of a deck with that copy alone. The
    plate's inner nodes and the held supply are left out, and any other node
    outside the copy is a net that every copy would share.
    """
    names = [name for name in waveform.names if name != "time" and "#" not in name]
    own   = {f"{copy}_acp", f"{copy}_acn"}
    state, shared = {}, []
    for name in names:
        if name in own or name.startswith(f"{instance}."):
            state[name] = float(waveform[name][-1])
        elif name != supply and not name.startswith(f"{plate}."):
            shared.append(name)

    if shared:
        raise WaveformError(f"{waveform.path}: node(s) {' '.join(shared)} lie outside {instance}, "
                            f"so the copies would share them")
    if not own <= set(state):
        raise WaveformError(f"{waveform.path}: no column for {' or '.join(sorted(own - set(state)))}")
    return state


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m meas.idle",
        description="Print the idle figures of a wrdata record of the silence.")
    parser.add_argument("file", help="wrdata record of the idle bench's silence")
    parser.add_argument("--settled", type=float, default=SETTLED_S,
                        help=f"length of the settled window at the end, in s (default {SETTLED_S:g})")
    args = parser.parse_args(argv)

    try:
        figures = measure_file(args.file, args.settled)
    except (WaveformError, ValueError) as error:
        print(f"meas.idle: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{name} = {format_value(figures[name])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
