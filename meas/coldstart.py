# ----------------------------------------------------------------------------
# coldstart.py  Figures of the cold-start bench from its waveforms
# ----------------------------------------------------------------------------

import argparse
import math
import sys

import numpy as np

from meas.waveform import WaveformError, crossings, read_waveform

COLUMNS = ("time", "vcc", "vddc", "gp", "gn")
GATES   = ("gp", "gn")
FIGURES = ("t_1v0_us", "takeover_vcc_v")

START_VCC_V       = 1.0
DRIVER_SUPPLY_MIN = 0.3


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def first_gate_pulse(waveform):
    """Time of the first high-side turn-on with the drivers supplied, or nan."""
    time   = waveform.time
    supply = waveform["vddc"]

    # A gate resting at zero while VDDC rises from zero is below VDDC/2 without
    # having been above it; crossings() gives that no falling edge.
    candidates = []
    for gate in GATES:
        falls = crossings(time, waveform[gate] - supply / 2, -1)
        falls = falls[np.interp(falls, time, supply) >= DRIVER_SUPPLY_MIN]
        candidates.extend(falls[:1])
    return min(candidates, default=math.nan)


def measure(waveform):
    """Start-up time to 1.0 V and VCC at the first high-side gate pulse."""
    waveform.require(COLUMNS)
    time = waveform.time
    vcc  = waveform["vcc"]

    rises    = crossings(time, vcc - START_VCC_V, +1)
    takeover = first_gate_pulse(waveform)

    return {
        "t_1v0_us":       1e6 * float(rises[0]) if len(rises) else math.nan,
        "takeover_vcc_v": float(np.interp(takeover, time, vcc)) if math.isfinite(takeover)
                          else math.nan,
    }


def measure_file(path):
    return measure(read_waveform(path, COLUMNS))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m meas.coldstart",
        description="Print the cold-start figures of a wrdata waveform record.")
    parser.add_argument("file", help="wrdata record of the cold-start bench")
    args = parser.parse_args(argv)

    try:
        figures = measure_file(args.file)
    except WaveformError as error:
        print(f"meas.coldstart: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{name} = {figures[name]:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
