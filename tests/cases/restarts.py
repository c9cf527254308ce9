# ----------------------------------------------------------------------------
# restarts.py  Synthetic restart-case records with known figures
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from cases.crossings import ac_nodes, gate_pulses
from cases.waveforms import PERIOD, pulse_train, time_base, triangle, write_wrdata

RECOVERED_SHARE = 0.99
SPIKE_HALF      = 20e-9

# the columns that bench/crossing writes for a restart case, in its order
COLUMNS = ("time", "acp", "acn", "vcc", "vddc", "gp", "gn")


@dataclass
class StartCase:
    """VCC on straight lines between (period, volts) corners, held after the last.

    event and start are the periods of the event (EN falling, the silence)
    and of the restart; a start from rest has both at 0. The AC nodes swing
    crest over VCC, VDDC sits headroom over it, and the gates pulse once in
    every half cycle but those in dead (counted from the start of the
    record). spikes hold (node, time, volts) on acp or acn, a negative volts
    pulling the node below ground.
    """

    periods:  int   = 200
    event:    int   = 0
    start:    int   = 0
    settled:  float = 1.0
    corners:  tuple = ((0, 1.0), (8, 0.9), (48, 1.0))
    ripple:   float = 0.0
    crest:    float = 0.1
    headroom: float = 0.02
    spikes:   tuple = ()
    dead:     tuple = ()

    @property
    def event_time(self):
        return self.event * PERIOD

    @property
    def start_time(self):
        return self.start * PERIOD

    def vcc(self, time):
        moments = [period * PERIOD for period, _ in self.corners]
        volts   = [value for _, value in self.corners]
        return np.interp(time, moments, volts) + self.ripple * np.cos(4 * np.pi * time / PERIOD)

    def period_mean(self, period):
        """Mean VCC of one whole period, its midpoint while the corners sit on whole periods."""
        return float(np.interp((period + 0.5) * PERIOD, [p * PERIOD for p, _ in self.corners],
                               [value for _, value in self.corners]))

    def columns(self):
        stop    = self.periods * PERIOD
        corners = [period * PERIOD for period, _ in self.corners]
        corners += [moment + shift for _, moment, _ in self.spikes
                    for shift in (-SPIKE_HALF, 0.0, SPIKE_HALF)]
        time = time_base(stop, corners, np.arange(2 * self.periods + 1) * PERIOD / 2,
                         step=(2e-9, 5e-9))

        vcc  = self.vcc(time)
        vddc = vcc + self.headroom
        acp, acn = ac_nodes(time, vcc + self.crest)
        nodes = {"acp": acp, "acn": acn}
        for node, moment, volts in self.spikes:
            shape  = triangle(time, moment, SPIKE_HALF)
            pulled = np.maximum if volts > 0 else np.minimum
            nodes[node] = np.where(shape > 0, pulled(nodes[node], volts * shape), nodes[node])
        acp, acn = nodes["acp"], nodes["acn"]

        pulses = gate_pulses(self.periods, missing=self.dead)
        return {"time": time, "acp": acp, "acn": acn, "vcc": vcc, "vddc": vddc,
                "gp": vddc * (1 - pulse_train(time, pulses["p"])),
                "gn": vddc * (1 - pulse_train(time, pulses["n"]))}

    def write(self, path):
        columns = self.columns()
        return write_wrdata(path, {name: columns[name] for name in COLUMNS})
