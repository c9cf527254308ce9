# ----------------------------------------------------------------------------
# comparator.py  Synthetic cmp bench records with known figures
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np

from cases.waveforms import FREQUENCY, PERIOD, pulse_train, time_base, triangle, write_wrdata

CMP_COLUMNS = ("time", "sense", "vcc", "vddc", "out", "gate", "isense", "ivcc", "ivddc", "ien")

CMP_EDGE   = 0.3e-9     # full swing time of the gate and output edges
KICK_HALF  = 0.2e-9     # half width of the kicks on S at the gate edges
PEAK       = 0.3        # S above VCC where the rise stops
RAMP_AFTER = 60e-9      # S keeps falling at its slope this long after VCC
FAST       = 100e6      # V/s of S between the slow parts


@dataclass
class ComparatorCase:
    """One comparator, its driver and switch, with every edge placed by hand.

    turnon_ns and turnoff_ns hold a default under "last" and may hold an
    earlier period's own value under its index.
    """

    periods:    int   = 2
    vcc:        float = 1.2
    vddc:       float = 1.2
    rise_slope: float = 25e6       # V/s of S through VCC at turn-on
    fall_slope: float = 1e6        # V/s of S through VCC at turn-off
    rise_at:    float = 60e-9      # S rises through VCC, from the period start
    high_for:   float = 45e-9      # then falls through VCC this much later
    driver_ns:  float = 0.8        # comparator output to gate
    kick:       float = 0.025      # S lifted at the gate's turn-off edge
    dip:        float = 0.0        # S lowered at the gate's turn-on edge
    pulses:     int   = 1
    inverted:   bool  = False      # comparator output low while the switch is on
    turnon_ns:  dict  = field(default_factory=lambda: {"last": 6.0})
    turnoff_ns: dict  = field(default_factory=lambda: {"last": 4.0})
    pins:       dict  = field(default_factory=lambda: {"isense": 0.3e-6, "ivcc": 0.8e-6,
                                                       "ivddc": 1.5e-6, "ien": 0.05e-6})

    @property
    def stop(self):
        return self.periods * PERIOD

    def delay(self, table, period):
        return 1e-9 * table.get(period, table["last"])

    def crossings(self, period):
        base = period * PERIOD
        return base + self.rise_at, base + self.rise_at + self.high_for

    def gate_pulses(self):
        pulses = []
        for period in range(self.periods):
            rise, fall = self.crossings(period)
            on  = rise + self.delay(self.turnon_ns, period)
            off = fall + self.delay(self.turnoff_ns, period)
            if self.pulses == 1:
                pulses.append((on, off))
            else:
                middle = (on + off) / 2
                pulses += [(on, middle - 2e-9), (middle + 2e-9, off)]
        return pulses

    def sense_corners(self, period):
        """(time, volts) corners of S over one period."""
        rise, fall = self.crossings(period)
        lead  = self.high_for - (PEAK / self.rise_slope) - 5e-9
        top   = rise + PEAK / self.rise_slope
        after = fall + RAMP_AFTER
        low   = self.vcc - self.fall_slope * RAMP_AFTER
        base  = period * PERIOD
        return [(base, 0.0),
                (rise - self.vcc / self.rise_slope, 0.0),
                (top, self.vcc + PEAK),
                (fall - lead, self.vcc + self.fall_slope * lead),
                (after, low),
                (after + low / FAST, 0.0)]

    def columns(self):
        pulses = self.gate_pulses()

        # time base
        corners = [self.stop]
        for on, off in pulses:
            for moment in (on, off, on - self.driver_ns * 1e-9, off - self.driver_ns * 1e-9):
                corners += [moment - CMP_EDGE / 2, moment + CMP_EDGE / 2]
        points = [corner for period in range(self.periods)
                  for corner in self.sense_corners(period)]
        corners += [moment for moment, _ in points]
        events = [moment for period in range(self.periods) for moment in self.crossings(period)]
        time = time_base(self.stop, corners, events, step=(0.05e-9, 0.2e-9))

        # S with the kicks of the gate edges
        sense = np.interp(time, *zip(*points))
        for on, off in pulses:
            sense += self.kick * triangle(time, off, KICK_HALF)
            sense -= self.dip * triangle(time, on, KICK_HALF)

        # comparator output and gate
        shift  = self.driver_ns * 1e-9
        closed = pulse_train(time, [(on - shift, off - shift) for on, off in pulses], CMP_EDGE)
        out    = self.vddc * ((1.0 - closed) if self.inverted else closed)
        gate   = self.vddc * (1.0 - pulse_train(time, pulses, CMP_EDGE))

        columns = {"time": time, "sense": sense, "vcc": np.full_like(time, self.vcc),
                   "vddc": np.full_like(time, self.vddc), "out": out, "gate": gate}

        # pin currents, each with a ripple that averages out over a period
        phase = 2 * np.pi * FREQUENCY * time
        for index, (pin, current) in enumerate(self.pins.items()):
            columns[pin] = current + 2e-6 * np.sin(2 * phase + index)

        extra = tuple(pin for pin in self.pins if pin not in CMP_COLUMNS)
        return {name: columns[name] for name in CMP_COLUMNS + extra}

    def write(self, path):
        return write_wrdata(path, self.columns())
