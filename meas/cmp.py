# ----------------------------------------------------------------------------
# cmp.py  Comparator timing and bias from the cmp bench
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from meas.rectify import format_value, period_edges
from meas.waveform import WaveformError, crossings, integral, read_waveform

COLUMNS = ("time", "sense", "vcc", "vddc", "out", "gate", "isense", "ivcc", "ivddc", "ien")
PINS    = ("isense", "ivcc", "ivddc", "ien")
FIGURES = ("trip_offset_mv", "turnoff_delay_ns", "turnon_delay_ns", "bias_ua")

# record of each operating point and the suffix of its figures
POINTS = (("cmp_vdd.txt", ""),
          ("cmp_plateau.txt", "_plateau"))

# The gate edges kick S by tens of mV through the switch's gate-drain
# charge, by an amount that depends on the time step, and can carry S
# across VCC. S is therefore judged where the comparator output switches,
# before the driver moves the gate, and the trip is S on its line through
# the TREND_SPAN before that instant, taken at the gate's crossing.
TREND_SPAN = 2e-9

# The bench stops on a whole period, so a record that does not was cut short.
WHOLE_PERIOD = 1e-6


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def edges(waveform, name, reference, start, stop):
    """Falling and rising crossings of name through reference inside the window."""
    time  = waveform.time
    level = waveform[name] - reference
    falls = crossings(time, level, -1)
    rises = crossings(time, level, +1)
    return (falls[(falls >= start) & (falls <= stop)],
            rises[(rises >= start) & (rises <= stop)])


def gate_pulse(waveform, start, stop):
    """Turn-on and turn-off of the one gate pulse in the window."""
    level = waveform["gate"] - waveform["vddc"] / 2
    if np.interp(start, waveform.time, level) <= 0:
        raise ValueError("the gate is below VDDC/2 at the start of the last period")

    on, off = edges(waveform, "gate", waveform["vddc"] / 2, start, stop)
    if len(on) == 0:
        raise ValueError("the gate does not turn on in the last period")
    if len(on) > 1:
        raise ValueError(f"{len(on)} gate pulses in the last period, where one is expected")
    if len(off) == 0:
        raise ValueError("the gate does not turn off in the last period")
    return float(on[0]), float(off[0])


def decisions(waveform, start, on, off):
    """Comparator output edges, either way, that lead the gate's turn-on and turn-off."""
    passes = np.sort(np.concatenate(edges(waveform, "out", waveform["vddc"] / 2, start, off)))
    closing = passes[passes <= on]
    if closing.size == 0:
        raise ValueError("the comparator output does not switch before the turn-on")
    opening = passes[(passes > closing[-1]) & (passes <= off)]
    if opening.size == 0:
        raise ValueError("the comparator output does not switch back before the turn-off")
    return float(closing[-1]), float(opening[-1])


def sense_crossing(waveform, start, stop, instant, direction):
    """S through VCC in the given direction, nearest to the comparator's decision.

    If S is already past VCC at the decision, the crossing is the last one
    before it; otherwise it is the first one after it.
    """
    margin = waveform["sense"] - waveform["vcc"]
    falls, rises = edges(waveform, "sense", waveform["vcc"], start, stop)
    passes = rises if direction > 0 else falls
    past   = direction * np.interp(instant, waveform.time, margin) > 0

    chosen = passes[passes <= instant] if past else passes[passes > instant]
    if chosen.size == 0:
        way = "rise" if direction > 0 else "fall"
        raise ValueError(f"S does not {way} through VCC near the comparator's decision")
    return float(chosen[-1] if past else chosen[0])


def trend_at(waveform, since, until, instant):
    """S - VCC at instant on the line fitted to S over TREND_SPAN before until."""
    time   = waveform.time
    inside = (time >= max(since, until - TREND_SPAN)) & (time <= until)
    if np.count_nonzero(inside) < 2:
        raise ValueError("too few samples of S before the comparator turns off")
    margin = waveform["sense"] - waveform["vcc"]
    line   = np.polyfit(time[inside] - until, margin[inside], 1)
    return float(np.polyval(line, instant - until))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def timing(waveform, start, stop):
    """Trip offset and delays of the gate pulse in the window."""
    return pulse_timing(waveform, start, stop, *gate_pulse(waveform, start, stop))


def pulse_timing(waveform, start, stop, on, off):
    """Trip offset and delays of a gate that closes at on and opens at off."""
    closing, opening = decisions(waveform, start, on, off)
    rise = sense_crossing(waveform, start, stop, closing, +1)
    fall = sense_crossing(waveform, closing, stop, opening, -1)
    return {
        "trip_offset_mv":   1e3 * trend_at(waveform, on, opening, off),
        "turnoff_delay_ns": 1e9 * (off - fall),
        "turnon_delay_ns":  1e9 * (on - rise),
    }


def measure(waveform, frequency):
    """The cmp figures over the last whole period, and why timing is nan if it is."""
    waveform.require(COLUMNS)
    cycles = waveform.time[-1] * frequency
    if abs(cycles - round(cycles)) > WHOLE_PERIOD:
        raise WaveformError(f"{waveform.path}: record ends {cycles:.6g} periods in, "
                            f"not on a whole period")
    start, stop = period_edges(waveform, frequency, 1)
    window = waveform.window(start, stop)
    bias   = integral(window.time, sum(window[pin] for pin in PINS)) / (stop - start)

    figures = {"bias_ua": 1e6 * bias}
    reason  = None
    try:
        figures |= timing(waveform, start, stop)
    except ValueError as error:
        figures |= {name: math.nan for name in FIGURES if name != "bias_ua"}
        reason   = str(error)
    return {name: figures[name] for name in FIGURES}, reason


def measure_folder(folder, frequency):
    """Figures of both operating points, named with their suffix, and any reasons."""
    figures, reasons = {}, []
    for record, suffix in POINTS:
        values, reason = measure(read_waveform(Path(folder) / record, COLUMNS), frequency)
        figures |= {name + suffix: value for name, value in values.items()}
        if reason:
            reasons.append(f"{record}: {reason}")
    return figures, reasons


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m meas.cmp",
        description="Print the cmp figures of the records in a run folder.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--frequency", type=float, default=os.environ.get("SIGNOFF_FDRIVE"),
                        help="carrier frequency in Hz (default $SIGNOFF_FDRIVE)")
    args = parser.parse_args(argv)
    if args.folder is None or args.frequency is None:
        parser.error("a run folder and a frequency are needed")

    try:
        figures, reasons = measure_folder(args.folder, args.frequency)
    except (WaveformError, ValueError) as error:
        print(f"meas.cmp: {error}", file=sys.stderr)
        return 1

    for reason in reasons:
        print(f"meas.cmp: timing is nan, {reason}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {format_value(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
