# ----------------------------------------------------------------------------
# coldstart.py  Figures of the cold-start bench from its waveforms
# ----------------------------------------------------------------------------

import argparse
import math
import sys

import numpy as np

from meas.waveform import WaveformError, crossings, read_waveform

COLUMNS = ("time", "vcc", "vddc", "acp", "acn", "ihsp", "ihsn")
FIGURES = ("t_1v0_us", "takeover_vcc_v", "well_forward_v")

START_VCC_V = 1.0

# Net high-side charge in one period that counts as takeover. Leakage moves
# femtocoulombs; the load takes about 15 pC a period at 1.2 V.
TAKEOVER_CHARGE = 0.1e-12

# p+ nodes that sit in the well on VDDC
WELL_NODES = ("acp", "acn", "vcc")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def running_integral(time, values):
    """Trapezoid integral from the start of the record to each sample."""
    steps = np.diff(time) * (values[1:] + values[:-1]) / 2
    return np.concatenate([[0.0], np.cumsum(steps)])


def takeover(waveform, frequency):
    """Mean VCC over the first carrier period whose high-side net charge is forward, or nan."""
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"frequency must be a positive number of Hz, not {frequency}")

    time   = waveform.time
    edges  = np.arange(time[0], time[-1], 1 / frequency)
    charge = np.diff(np.interp(edges, time,
                               running_integral(time, waveform["ihsp"] + waveform["ihsn"])))
    forward = np.nonzero(charge > TAKEOVER_CHARGE)[0]
    if not len(forward):
        return math.nan

    first  = forward[0]
    volts  = np.interp(edges[first:first + 2], time, running_integral(time, waveform["vcc"]))
    return float(np.diff(volts)[0] * frequency)


def measure(waveform, frequency):
    """Start-up time to 1.0 V, VCC at takeover and the largest forward bias into the well."""
    waveform.require(COLUMNS)
    time  = waveform.time
    rises = crossings(time, waveform["vcc"] - START_VCC_V, +1)
    well  = max(float(np.max(waveform[node] - waveform["vddc"])) for node in WELL_NODES)

    return {
        "t_1v0_us":       1e6 * float(rises[0]) if len(rises) else math.nan,
        "takeover_vcc_v": takeover(waveform, frequency),
        "well_forward_v": well,
    }


def measure_file(path, frequency):
    return measure(read_waveform(path, COLUMNS), frequency)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m meas.coldstart",
        description="Print the cold-start figures of a wrdata waveform record.")
    parser.add_argument("file", help="wrdata record of the cold-start bench")
    parser.add_argument("--frequency", type=float, required=True, help="carrier frequency in Hz")
    args = parser.parse_args(argv)

    try:
        figures = measure_file(args.file, args.frequency)
    except (WaveformError, ValueError) as error:
        print(f"meas.coldstart: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{name} = {figures[name]:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
