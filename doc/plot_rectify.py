#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_rectify.py  Plot of two carrier periods from a rectify record
# ----------------------------------------------------------------------------
# Writes doc/rectify_tt.png from a wave file that bench/rectify left, e.g.
#   python3 doc/plot_rectify.py build/signoff/lapzrect/spec/rectify/tt_vdd_1.2/wave2.txt

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas.waveform import read_waveform       # noqa: E402

PERIODS   = 2
FREQUENCY = 4e6


def main(path, output):
    wave  = read_waveform(path, ("time", "acp", "acn", "vcc", "gp", "gn", "ihsp", "ihsn"))
    start = wave.time[-1] - PERIODS / FREQUENCY
    keep  = wave.time >= start
    time  = 1e9 * (wave.time[keep] - start)

    figure, (voltages, currents) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), dpi=100)
    for name, style in (("acp", "C0"), ("acn", "C1"), ("vcc", "k"), ("gp", "C0--"), ("gn", "C1--")):
        voltages.plot(time, wave[name][keep], style, linewidth=1, label=name.upper())
    voltages.set_ylabel("V")
    voltages.legend(ncol=5, fontsize=8, loc="upper right")

    for name, style in (("ihsp", "C0"), ("ihsn", "C1")):
        currents.plot(time, 1e3 * wave[name][keep], style, linewidth=1, label=name.upper())
    currents.set_ylabel("mA")
    currents.set_xlabel("ns")
    currents.legend(ncol=2, fontsize=8, loc="upper right")

    figure.suptitle("lapzrect rectify at tt, VCC settled at 1.2 V (extracted core)", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(Path(sys.argv[1]), Path(sys.argv[2]) if len(sys.argv) > 2 else Path(__file__).parent / "rectify_tt.png")
