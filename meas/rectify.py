# ----------------------------------------------------------------------------
# rectify.py  Figures of the rectify bench from its waveforms
# ----------------------------------------------------------------------------

import argparse
import math
import sys

import numpy as np

from meas.waveform import (WaveformError, crossings, integral, read_waveform, segment,
                           split_integral)

COLUMNS = ("time", "acp", "acn", "sp", "sn", "vcc", "vddc", "gp", "gn", "vb",
           "ipzt", "iload", "istore", "ihsp", "ihsn",
           "ivddc", "ivcc", "isp", "isn", "ien")

CORE_NODES    = ("acp", "acn", "sp", "sn", "vcc", "vddc", "gp", "gn", "vb")
CONTROL_PORTS = ("ivddc", "ivcc", "isp", "isn", "ien")

# voltage and current into the core of each control port; EN is tied to VCC
# in the rectify bench's placement, so its voltage is vcc
CONTROL_POWER = (("vddc", "ivddc"), ("vcc", "ivcc"), ("sp", "isp"), ("sn", "isn"),
                 ("vcc", "ien"))

# AC node and current of each high-side switch, whose VH side is tied to VCC
HIGH_SIDES = (("acp", "ihsp"),
              ("acn", "ihsn"))

# gate, sensed tap and switch current of each high-side switch
SWITCHES = (("gp", "sp", "ihsp"),
            ("gn", "sn", "ihsn"))

FIGURES = ("pce_pct", "pin_uw", "pout_uw", "pload_uw", "pstore_uw", "vcc_v",
           "reverse_charge_pct", "hs_share_pct", "turnoff_delay_ns", "turnon_delay_ns",
           "gate_pulses_max", "ctrl_current_ua", "vmax_device_v", "well_forward_v",
           "loss_ctrl_uw", "loss_hs_uw", "loss_rest_uw", "crest_v")

# p+ nodes that sit in the switches' and cold path's well
WELL_NODES = ("acp", "acn", "vcc")

DEFAULT_PERIODS   = 20
MIN_HS_SHARE_PCT  = 50.0
SETTLED_VCC_TOL   = 0.005
SETTLED_STORE_TOL = 0.01

# Slack on the record length, as a share of the window, so that a bench that
# stops right at the window length is not refused over rounding of t_end.
WINDOW_SLACK = 1e-9


# ----------------------------------------------------------------------------
# Window
# ----------------------------------------------------------------------------

def period_edges(waveform, frequency, periods):
    """Edges of the last whole carrier periods of the record."""
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"frequency must be a positive number of Hz, not {frequency}")
    if int(periods) != periods or periods < 1:
        raise ValueError(f"periods must be a positive whole number, not {periods}")

    time  = waveform.time
    span  = periods / frequency
    start = time[-1] - span
    if start < time[0] - WINDOW_SLACK * span:
        raise WaveformError(
            f"{waveform.path}: record spans {time[-1] - time[0]:.6g} s, shorter than "
            f"the {periods}-period window of {span:.6g} s")

    edges = time[-1] - span + np.arange(int(periods) + 1) / frequency
    edges[0]  = max(edges[0], time[0])
    edges[-1] = time[-1]
    return edges


# ----------------------------------------------------------------------------
# Gate pulses
# ----------------------------------------------------------------------------

def gate_pulses(waveform, gate):
    """Turn-on and turn-off times of the complete pulses of a gate."""
    time  = waveform.time
    level = waveform[gate] - waveform["vddc"] / 2
    on    = crossings(time, level, -1)
    off   = crossings(time, level, +1)

    following = np.searchsorted(off, on, side="right")
    complete  = following < len(off)
    return on[complete], off[following[complete]]


def switch_delays(waveform, start, stop, gate, sense):
    """Turn-off and turn-on delays of the pulses of one switch inside the window."""
    time = waveform.time
    on, off = gate_pulses(waveform, gate)

    # A pulse's conduction ends at the last fall of the tap through VCC
    # before the gate's next turn-on. The first fall after turn-on can be the
    # gate edge's own kick on the tap.
    following = np.append(on[1:], time[-1])
    inside    = (on >= start) & (off <= stop)
    on, off, following = on[inside], off[inside], following[inside]

    margin = waveform[sense] - waveform["vcc"]
    falls  = crossings(time, margin, -1)
    rises  = crossings(time, margin, +1)

    last  = np.searchsorted(falls, following, side="left") - 1
    found = last >= 0
    found[found] = falls[last[found]] >= on[found]
    turnoff = off[found] - falls[last[found]]

    # last rise at or before each turn-on
    last  = np.searchsorted(rises, on, side="right") - 1
    found = last >= 0
    turnon = on[found] - rises[last[found]]

    return turnoff, turnon


def most_pulses(waveform, start, stop):
    """Most turn-ons of one gate within one complete half cycle."""
    time   = waveform.time
    bounds = crossings(time, waveform["acp"] - waveform["acn"])
    bounds = bounds[(bounds >= start) & (bounds <= stop)]

    counts = []
    for gate, _, _ in SWITCHES:
        turnons = crossings(time, waveform[gate] - waveform["vddc"] / 2, -1)
        turnons = turnons[(turnons >= start) & (turnons <= stop)]
        if len(turnons) and len(bounds) < 2:
            return math.nan
        index = np.searchsorted(turnons, bounds, side="left")
        counts.extend(np.diff(index).tolist())
    return max(counts, default=0)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def _worst(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or np.all(np.isnan(values)):
        return math.nan
    return float(np.nanmax(values))


def _reverse_share(forward, backward):
    # A period with reverse charge and no forward charge reads inf so that it
    # fails any limit; an idle period has no value.
    if forward > 0:
        return 100 * backward / forward
    return math.inf if backward > 0 else math.nan


def _midpoints(time, values):
    """Samples at the midpoints of each step, averaged from both ends.

    The damped trapezoidal rule lets a large switch's current change sign at
    every step for tens of ns after it opens. Averaging adjacent samples
    cancels that alternation and leaves any slower current as it was.
    """
    return (time[1:] + time[:-1]) / 2, (values[1:] + values[:-1]) / 2


def _ratio(numerator, denominator):
    return numerator / denominator if denominator != 0 else math.nan


def device_stress(waveform, nodes=CORE_NODES, well="vb"):
    """Highest voltage across a core device, and largest forward bias of a p+ node over the well.

    The first is the span of the core's nodes and ground at each sample, at
    its largest over the record. A record that keeps one column for nodes
    that the circuit ties together names the distinct nodes and the well's.
    """
    bias   = max(float(np.max(waveform[node] - waveform[well])) for node in WELL_NODES)
    stack  = np.vstack([waveform[node] for node in nodes])
    spread = np.maximum(stack.max(axis=0), 0.0) - np.minimum(stack.min(axis=0), 0.0)
    return float(spread.max()), bias


def measure(waveform, frequency, periods=DEFAULT_PERIODS):
    """The rectify figures over the last whole periods of the record."""
    waveform.require(COLUMNS)
    edges       = period_edges(waveform, frequency, periods)
    start, stop = edges[0], edges[-1]
    window      = waveform.window(start, stop)
    time        = window.time
    duration    = float(stop - start)

    def mean(values):
        return integral(time, values) / duration

    # power
    vcc    = window["vcc"]
    pin    = mean((window["acp"] - window["acn"]) * window["ipzt"])
    pload  = mean(vcc * window["iload"])
    pstore = mean(vcc * window["istore"])
    pout   = pload + pstore

    # high-side charge
    output_charge  = integral(time, window["iload"] + window["istore"])
    forward_charge = sum(split_integral(time, window[current])[0] for _, _, current in SWITCHES)
    hs_share       = 100 * forward_charge / output_charge if output_charge > 0 else math.nan

    reverse = []
    if hs_share >= MIN_HS_SHARE_PCT:
        for _, _, current in SWITCHES:
            for first, last in zip(edges[:-1], edges[1:]):
                span = segment(waveform.time, waveform[current], first, last)
                reverse.append(_reverse_share(*split_integral(*_midpoints(*span))))

    # comparator timing
    turnoff, turnon = [], []
    for gate, sense, _ in SWITCHES:
        switch_off, switch_on = switch_delays(waveform, start, stop, gate, sense)
        turnoff.extend(switch_off)
        turnon.extend(switch_on)

    # device stress and well bias
    vmax, well = device_stress(window)
    crest = max(float(np.max(window[node] - vcc)) for node, _ in HIGH_SIDES)

    # loss split: the control ports' power, the high-side switches'
    # conduction and the rest of pin - pout
    loss_ctrl = sum(mean(window[node] * window[current]) for node, current in CONTROL_POWER)
    loss_hs   = sum(mean((window[node] - vcc) * window[current]) for node, current in HIGH_SIDES)

    return {
        "pce_pct":            100 * _ratio(pout, pin),
        "pin_uw":             1e6 * pin,
        "pout_uw":            1e6 * pout,
        "pload_uw":           1e6 * pload,
        "pstore_uw":          1e6 * pstore,
        "vcc_v":              mean(vcc),
        "reverse_charge_pct": _worst(reverse),
        "hs_share_pct":       hs_share,
        "turnoff_delay_ns":   1e9 * _worst(turnoff),
        "turnon_delay_ns":    1e9 * _worst(turnon),
        "gate_pulses_max":    most_pulses(waveform, start, stop),
        "ctrl_current_ua":    1e6 * mean(sum(window[port] for port in CONTROL_PORTS)),
        "vmax_device_v":      vmax,
        "well_forward_v":     well,
        "loss_ctrl_uw":       1e6 * loss_ctrl,
        "loss_hs_uw":         1e6 * loss_hs,
        "loss_rest_uw":       1e6 * (pin - pout - loss_ctrl - loss_hs),
        "crest_v":            crest,
    }


def measure_file(path, frequency, periods=DEFAULT_PERIODS):
    return measure(read_waveform(path, COLUMNS), frequency, periods)


def settled(figures, target_vcc):
    """True when VCC sits at its target and the store no longer charges."""
    vcc_near   = abs(figures["vcc_v"] - target_vcc) <= SETTLED_VCC_TOL * abs(target_vcc)
    store_idle = abs(figures["pstore_uw"]) <= SETTLED_STORE_TOL * figures["pload_uw"]
    return bool(vcc_near and store_idle)


def format_value(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{value:.10g}"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m meas.rectify",
        description="Print the rectify figures of a wrdata waveform record.")
    parser.add_argument("file", help="wrdata record of the rectify bench")
    parser.add_argument("--frequency", type=float, required=True, help="carrier frequency in Hz")
    parser.add_argument("--periods", type=int, default=DEFAULT_PERIODS,
                        help=f"whole carrier periods at the end of the record (default {DEFAULT_PERIODS})")
    args = parser.parse_args(argv)

    try:
        figures = measure_file(args.file, args.frequency, args.periods)
    except (WaveformError, ValueError) as error:
        print(f"meas.rectify: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{name} = {format_value(figures[name])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
