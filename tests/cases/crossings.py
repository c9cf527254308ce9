# ----------------------------------------------------------------------------
# crossings.py  Synthetic EN and silence records with known figures
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import numpy as np

from cases.waveforms import (OMEGA, PERIOD, RECTIFY_COLUMNS, pulse_train, time_base, triangle,
                             write_wrdata)

RECOVERED_SHARE = 0.99
SPIKE_HALF      = 20e-9


# ----------------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------------

def gate_pulses(periods, missing=(), doubled=()):
    """One pulse in the middle of each half cycle of its own switch.

    Half cycles are counted from the start of the record, even for the P
    switch (ACP high) and odd for the N switch. missing holds half cycles
    without a pulse and doubled those with two.
    """
    pulses = {"p": [], "n": []}
    for half in range(2 * periods):
        if half in missing:
            continue
        start = half * PERIOD / 2
        if half in doubled:
            spans = [(start + PERIOD / 8, start + PERIOD / 5),
                     (start + PERIOD / 4, start + 3 * PERIOD / 8)]
        else:
            spans = [(start + PERIOD / 8, start + 3 * PERIOD / 8)]
        pulses["p" if half % 2 == 0 else "n"].extend(spans)
    return pulses


def ac_nodes(time, amplitude):
    vac = amplitude * np.sin(OMEGA * time)
    return np.maximum(vac, 0.0), np.maximum(-vac, 0.0)


# ----------------------------------------------------------------------------
# Restart record
# ----------------------------------------------------------------------------

@dataclass
class RestartCase:
    """VCC settled, then falling while stopped, then rising in a straight line.

    VCC sits at settled until stop, decays toward floor with tau until
    start, and rises from there at slope until it is back at settled. The
    ripple at the carrier stops while the rectifier is stopped.
    """

    periods:  int   = 200
    stop:     int   = 24       # period of the stop
    start:    int   = 64       # period of the restart
    settled:  float = 1.2
    ripple:   float = 0.012    # peak, before the stop and after the recovery
    floor:    float = 0.66
    tau:      float = 20e-6
    slope:    float = 0.02e6   # V/s
    missing:  tuple = ()
    doubled:  tuple = ()

    @property
    def stop_time(self):
        return self.stop * PERIOD

    @property
    def start_time(self):
        return self.start * PERIOD

    @property
    def lowest(self):
        fall = (self.start - self.stop) * PERIOD
        return self.floor + (self.settled - self.floor) * math.exp(-fall / self.tau)

    def recovery(self):
        """Whole periods from the restart until one's mean (its midpoint on the line) is back."""
        rise = (RECOVERED_SHARE * self.settled - self.lowest) / self.slope
        return math.ceil((rise + PERIOD / 2) / PERIOD) * PERIOD

    def vcc(self, time):
        since = time - self.stop_time
        decay = self.floor + (self.settled - self.floor) * np.exp(-np.maximum(since, 0) / self.tau)
        rise  = self.lowest + self.slope * (time - self.start_time)
        vcc   = np.where(time < self.start_time, decay, np.minimum(rise, self.settled))
        vcc   = np.where(time < self.stop_time, self.settled, vcc)
        running = (time < self.stop_time) | (time >= self.start_time)
        return vcc + running * self.ripple * np.cos(OMEGA * (time - self.stop_time))

    def columns(self):
        stop  = self.periods * PERIOD
        time  = time_base(stop, [self.stop_time, self.start_time],
                          np.arange(2 * self.periods + 1) * PERIOD / 2, step=(2e-9, 5e-9))
        vcc   = self.vcc(time)
        vddc  = vcc + 0.02
        acp, acn = ac_nodes(time, vcc + 0.1)
        pulses = gate_pulses(self.periods, self.missing, self.doubled)
        return {"time": time, "vcc": vcc, "vddc": vddc, "acp": acp, "acn": acn,
                "gp": vddc * (1 - pulse_train(time, pulses["p"])),
                "gn": vddc * (1 - pulse_train(time, pulses["n"]))}

    def write(self, path):
        return write_wrdata(path, self.columns())


# ----------------------------------------------------------------------------
# EN falling record
# ----------------------------------------------------------------------------

@dataclass
class EnableFallCase:
    """Active and settled until EN falls, then passive with a plateau.

    spikes hold (node, time after the fall, peak volts) on the AC nodes.
    The store current is C dV/dt of VCC, which settles toward the plateau
    with tau.
    """

    periods:  int   = 120
    fall:     int   = 30
    settled:  float = 1.8
    plateau:  float = 1.55
    tau:      float = 2e-6
    crest:    float = 0.25      # AC crest over VCC
    headroom: float = 0.05      # VDDC over VCC while active
    well:     float = 0.3       # AC crest over VDDC while passive
    store:    float = 1e-9
    load:     float = 20e3
    spikes:   list  = field(default_factory=list)

    @property
    def fall_time(self):
        return self.fall * PERIOD

    def vcc(self, time):
        since = np.maximum(time - self.fall_time, 0.0)
        return self.plateau + (self.settled - self.plateau) * np.exp(-since / self.tau)

    def columns(self):
        stop    = self.periods * PERIOD
        corners = [self.fall_time] + [self.fall_time + after + shift for _, after, _ in self.spikes
                                      for shift in (-SPIKE_HALF, 0.0, SPIKE_HALF)]
        time    = time_base(stop, corners, np.arange(2 * self.periods + 1) * PERIOD / 2,
                            step=(2e-9, 5e-9))
        active  = time < self.fall_time

        vcc    = self.vcc(time)
        vddc   = np.where(active, vcc + self.headroom, vcc + self.crest - self.well)
        acp, acn = ac_nodes(time, vcc + self.crest)
        for node, after, peak in self.spikes:
            shape = peak * triangle(time, self.fall_time + after, SPIKE_HALF)
            if node == "acp":
                acp = np.maximum(acp, shape)
            else:
                acn = np.maximum(acn, shape)

        pulses = gate_pulses(self.fall)
        istore = -self.store * (self.settled - self.plateau) / self.tau * np.exp(
            -np.maximum(time - self.fall_time, 0.0) / self.tau) * ~active
        zero   = np.zeros_like(time)
        columns = {
            "time": time, "acp": acp, "acn": acn, "sp": acp, "sn": acn, "vcc": vcc,
            "vddc": vddc, "vb": vddc,
            "gp": vddc * (1 - pulse_train(time, pulses["p"])),
            "gn": vddc * (1 - pulse_train(time, pulses["n"])),
            "ipzt": 1e-4 * np.sin(OMEGA * time), "iload": vcc / self.load, "istore": istore,
        }
        for name in ("ihsp", "ihsn", "ivddc", "ivcc", "isp", "isn", "ien"):
            columns[name] = zero
        return {name: columns[name] for name in RECTIFY_COLUMNS}

    def write(self, path):
        return write_wrdata(path, self.columns())

