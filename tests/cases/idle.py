# ----------------------------------------------------------------------------
# idle.py  Synthetic silence and ring-down records with known figures
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np

from cases.waveforms import write_wrdata
from meas.idle import COPIES, SETTLED_S

SILENCE_S = 4 * SETTLED_S
QUIET_S   = 2 * SETTLED_S   # every signal is linear from here on


# ----------------------------------------------------------------------------
# Silence
# ----------------------------------------------------------------------------

@dataclass
class SilenceCase:
    """Three copies that settle by QUIET_S, then draw a known mean current.

    Each supply current is a straight line through its mean at the middle of
    the settled window, and each AC node a straight line that moves by its
    drift over that window, so the trapezoid figures are exact.
    """

    currents: dict = field(default_factory=lambda: {"burst": 20e-9, "acp_high": 35e-9,
                                                     "acn_high": 12e-9})
    drifts:   dict = field(default_factory=dict)     # (copy, "acp" or "acn") -> volts
    levels:   dict = field(default_factory=lambda: {"acp": 0.002, "acn": 0.44})
    slope:    float = 0.3e-9                         # current ramp, A/s
    early:    float = 15e-6                          # current before the nodes settle
    stop:     float = SILENCE_S

    def time(self):
        start = np.concatenate([[0.0], np.geomspace(1e-9, QUIET_S * 0.9, 70)])
        late  = np.linspace(QUIET_S, self.stop, 51)
        return np.unique(np.concatenate([start, late]))

    def columns(self):
        time   = self.time()
        middle = self.stop - SETTLED_S / 2
        begin  = self.stop - SETTLED_S
        quiet  = time >= QUIET_S
        columns = {"time": time}
        for copy in COPIES:
            for node in ("acp", "acn"):
                drift = self.drifts.get((copy, node), 0.0)
                level = self.levels[node] + drift * np.clip(time - begin, 0, None) / SETTLED_S
                columns[f"{copy}_{node}"] = np.where(quiet, level, 1.2)
            current = self.currents[copy] + self.slope * (time - middle)
            columns[f"{copy}_supply"] = np.where(quiet, current, self.early)
        return columns

    def write(self, path):
        return write_wrdata(path, self.columns())

    def worst_na(self):
        return 1e9 * max(self.currents.values())

    def drift_mv(self):
        return 1e3 * max([abs(value) for value in self.drifts.values()], default=0.0)


# ----------------------------------------------------------------------------
# Ring-down
# ----------------------------------------------------------------------------

@dataclass
class RingCase:
    """The end of a ring-down: a 4 MHz swing that falls to a known amplitude.

    The record holds every node voltage of the burst copy, as ngspice writes
    them with allv, plus its plate's inner nodes and its supply.
    """

    early_amplitude: float = 5e-3
    late_amplitude:  float = 0.2e-3
    frequency:       float = 4e6
    start:           float = 18e-6
    stop:            float = 20e-6
    step:            float = 1e-9
    extra:           dict  = field(default_factory=dict)
    dropped:         tuple = ()

    def columns(self):
        time      = np.arange(self.start, self.stop + self.step / 2, self.step)
        amplitude = np.where(time < self.stop - 1e-6, self.early_amplitude, self.late_amplitude)
        swing     = amplitude * np.sin(2 * np.pi * self.frequency * time)
        columns = {
            "time":                   time,
            "burst_acn":              0.18 - swing / 2,
            "burst_acp":              0.17 + swing / 2,
            "burst_vcc":              np.full_like(time, 1.8),
            "xburst.vddc":            np.full_like(time, 1.79),
            "xburst.xcore.xcmpp.h":   0.33 - 2.9e3 * (time - self.start),
            "xpzt_burst.m1":          0.18 - swing / 3,
        }
        columns |= {name: np.full_like(time, value) for name, value in self.extra.items()}
        return {name: values for name, values in columns.items() if name not in self.dropped}

    def write(self, path):
        return write_wrdata(path, self.columns())

    def last(self, name):
        return float(self.columns()[name][-1])
