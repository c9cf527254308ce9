# ----------------------------------------------------------------------------
# waveforms.py  Synthetic rectify and cold-start records with known figures
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import numpy as np

FREQUENCY = 4e6
PERIOD    = 1 / FREQUENCY
OMEGA     = 2 * math.pi * FREQUENCY

RECTIFY_COLUMNS = ("time", "acp", "acn", "sp", "sn", "vcc", "vddc", "gp", "gn", "vb",
                   "ipzt", "iload", "istore", "ihsp", "ihsn",
                   "ivddc", "ivcc", "isp", "isn", "ien")
COLDSTART_COLUMNS = ("time", "vcc", "vddc", "acp", "acn", "ihsp", "ihsn")

GATE_EDGE      = 1.0e-9      # full swing time of a gate edge
PULSE_GAP      = 4.0e-9      # off time between split gate pulses
LOBE_WIDTH     = PERIOD / 4  # forward conduction of one switch
REVERSE_WIDTH  = 10e-9       # reverse conduction after it
SPIKE_HALF     = 1.0e-9
CONTROL_RIPPLE = 1.0e-6

# Refinement around events, deliberately off the event itself so that the
# measured crossings still come from interpolation.
REFINE = np.array([-1.3, -0.41, -0.12, 0.09, 0.37, 1.1]) * 1e-9


# ----------------------------------------------------------------------------
# Time base and file writer
# ----------------------------------------------------------------------------

def time_base(stop, corners=(), events=(), step=(1.0e-9, 3.0e-9), refine=REFINE, seed=11):
    """Random transient-like steps plus exact corners and dense points near events."""
    rng    = np.random.default_rng(seed)
    steps  = rng.uniform(*step, size=int(stop / step[0]) + 2)
    coarse = np.concatenate([[0.0], np.cumsum(steps)])

    around = (np.asarray(events, dtype=float)[:, None] + refine[None, :]).ravel()
    points = np.concatenate([coarse[coarse < stop], [stop],
                             np.asarray(corners, dtype=float), around])
    points = np.unique(points[(points >= 0) & (points <= stop)])

    distinct = np.concatenate([[True], np.diff(points) > 1e-6 * step[0]])
    return points[distinct]


def write_wrdata(path, columns):
    """Write columns as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names = list(columns)
    data  = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, fmt="% .15e", delimiter=" ", header=" ".join(names), comments="")
    return path


# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------

def pulse_train(time, pulses, edge=GATE_EDGE):
    """1 inside each (on, off) pulse, 0 outside, with linear edges centred on the times."""
    level = np.zeros_like(time)
    for on, off in pulses:
        rise = np.clip(np.minimum((time - on) / edge, (off - time) / edge) + 0.5, 0.0, 1.0)
        level = np.maximum(level, rise)
    return level


def pulse_corners(pulses, edge=GATE_EDGE):
    return [t + shift for on, off in pulses for t in (on, off) for shift in (-edge / 2, edge / 2)]


def triangle(time, centre, half_width):
    return np.clip(1.0 - np.abs(time - centre) / half_width, 0.0, None)


def split_pulse(on, off, count):
    """count pulses starting at on and ending at off, PULSE_GAP apart."""
    length = (off - on + PULSE_GAP) / count
    return [(on + index * length, on + index * length + length - PULSE_GAP)
            for index in range(count)]


def lookup(table, switch, period):
    return table.get((switch, period), table[switch])


# ----------------------------------------------------------------------------
# Rectify record
# ----------------------------------------------------------------------------

@dataclass
class RectifyCase:
    """A full-bridge record whose figures follow from its parameters.

    Per-switch tables hold a default under "p" or "n" and per-period
    overrides under ("p", period) or ("n", period), periods counted from
    the start of the record.
    """

    periods:      int   = 24
    amplitude:    float = 1.6       # peak of acp - acn
    offset:       float = 0.0       # DC added to acp
    common:       float = 0.0       # DC added to acp and acn
    pzt_current:  float = 150e-6    # peak of ipzt
    pzt_dc:       float = 0.0
    pzt_phase:    float = 0.4       # lead of ipzt over acp - acn, rad
    vcc:          float = 1.2
    ripple:       float = 0.0       # peak AC on vcc
    ripple_phase: float = 0.0
    load:         float = 20e3
    store_dc:     float = 0.0
    store_ac:     float = 0.0       # peak of istore, in phase with the ripple
    hs_share:     float = 0.95      # forward HS charge over output charge
    gating:       bool  = True
    reverse_pct:  dict  = field(default_factory=lambda: {"p": 1.0, "n": 1.0})
    turnon_ns:    dict  = field(default_factory=lambda: {"p": 2.0, "n": 2.0})
    turnoff_ns:   dict  = field(default_factory=lambda: {"p": 1.0, "n": 1.0})
    pulses:       dict  = field(default_factory=lambda: {"p": 1, "n": 1})
    control:      dict  = field(default_factory=lambda: {"ivddc": 6.0e-6, "ivcc": 0.8e-6,
                                                         "isp": 0.3e-6, "isn": 0.2e-6,
                                                         "ien": 0.05e-6})
    control_ripple:  float = CONTROL_RIPPLE  # peak of each port's second harmonic, A
    tap_conductance: float = 0.0             # SP and SN draw this times their own voltage
    headroom:     float = 0.0       # VDDC above VCC
    spikes:       list  = field(default_factory=list)   # (node, time, peak volts)
    dips:         list  = field(default_factory=list)   # (node, time, depth volts)
    ringing:      float = 0.0       # step-to-step alternation after each lobe, A

    @property
    def stop(self):
        return self.periods * PERIOD

    def sense_times(self, switch, period):
        """Rise and fall of the sensed tap through the DC part of vcc."""
        angle = math.asin(self.vcc / self.amplitude)
        base  = period * PERIOD + (PERIOD / 2 if switch == "n" else 0.0)
        return base + angle / OMEGA, base + (math.pi - angle) / OMEGA

    def gate_schedule(self, switch):
        pulses = []
        for period in range(self.periods):
            rise, fall = self.sense_times(switch, period)
            on  = rise + 1e-9 * lookup(self.turnon_ns, switch, period)
            off = fall + 1e-9 * lookup(self.turnoff_ns, switch, period)
            pulses.extend(split_pulse(on, off, lookup(self.pulses, switch, period)))
        return pulses if self.gating else []

    def lobes(self, switch):
        """(start, end, reverse peak) of the HS current lobes of one switch."""
        output  = self.vcc / self.load + self.store_dc
        forward = self.hs_share * output * PERIOD / 2
        peak    = forward * math.pi / (2 * LOBE_WIDTH)
        result  = []
        for period in range(self.periods):
            start   = period * PERIOD + PERIOD / 8 + (PERIOD / 2 if switch == "n" else 0.0)
            reverse = lookup(self.reverse_pct, switch, period) / 100 * forward
            result.append((start, start + LOBE_WIDTH, 2 * reverse / REVERSE_WIDTH))
        return peak, result

    def columns(self):
        schedules = {switch: self.gate_schedule(switch) for switch in ("p", "n")}
        lobes     = {switch: self.lobes(switch) for switch in ("p", "n")}

        # time base
        corners = [self.stop]
        events  = []
        for switch in ("p", "n"):
            corners += pulse_corners(schedules[switch])
            for start, end, _ in lobes[switch][1]:
                corners += [start, end, end + REVERSE_WIDTH / 2, end + REVERSE_WIDTH]
            for period in range(self.periods):
                events += self.sense_times(switch, period)
        for _, centre, _ in self.spikes + self.dips:
            corners += [centre - SPIKE_HALF, centre, centre + SPIKE_HALF]
        events += list(np.arange(2 * self.periods + 1) * PERIOD / 2)
        time = time_base(self.stop, corners, events)

        # AC side
        phase = OMEGA * time
        vac   = self.amplitude * np.sin(phase)
        acp   = np.maximum(vac, 0.0) + self.offset + self.common
        acn   = np.maximum(-vac, 0.0) + self.common
        ipzt  = self.pzt_dc + self.pzt_current * np.sin(phase + self.pzt_phase)

        # output side
        vcc    = self.vcc + self.ripple * np.sin(phase + self.ripple_phase)
        iload  = vcc / self.load
        istore = self.store_dc + self.store_ac * np.sin(phase + self.ripple_phase)

        # switches
        gates, currents = {}, {}
        for switch in ("p", "n"):
            gates[switch] = vcc * (1.0 - pulse_train(time, schedules[switch]))
            peak, switch_lobes = lobes[switch]
            current = np.zeros_like(time)
            for start, end, reverse_peak in switch_lobes:
                inside = (time >= start) & (time <= end)
                current[inside] += peak * np.sin(math.pi * (time[inside] - start) / LOBE_WIDTH)
                current -= reverse_peak * triangle(time, end + REVERSE_WIDTH / 2,
                                                   REVERSE_WIDTH / 2)
                after    = (time > end + REVERSE_WIDTH) & (time < end + 3 * REVERSE_WIDTH)
                envelope = triangle(time[after], end + 2 * REVERSE_WIDTH, REVERSE_WIDTH)
                current[after] += (self.ringing * envelope
                                   * (-1.0) ** np.arange(np.count_nonzero(after)))
            currents[switch] = current

        columns = {
            "time": time, "acp": acp, "acn": acn, "sp": acp.copy(), "sn": acn.copy(),
            "vcc": vcc, "vddc": vcc + self.headroom, "gp": gates["p"], "gn": gates["n"],
            "vb": np.maximum(vcc, np.maximum(acp, acn)),
            "ipzt": ipzt, "iload": iload, "istore": istore,
            "ihsp": currents["p"], "ihsn": currents["n"],
        }

        # control ports
        for index, port in enumerate(("ivddc", "ivcc", "isp", "isn", "ien")):
            columns[port] = (self.control.get(port, 0.0)
                             + self.control_ripple * np.sin(2 * phase + index))
        columns["isp"] = columns["isp"] + self.tap_conductance * acp
        columns["isn"] = columns["isn"] + self.tap_conductance * acn

        # spikes
        for node, centre, peak in self.spikes:
            shape = peak * triangle(time, centre, SPIKE_HALF)
            merge = np.maximum if peak > 0 else np.minimum
            columns[node] = merge(columns[node], shape)

        # dips below the node's own level
        for node, centre, depth in self.dips:
            columns[node] = columns[node] - depth * triangle(time, centre, SPIKE_HALF)

        return {name: columns[name] for name in RECTIFY_COLUMNS}

    def write(self, path, without=()):
        """Write the record, leaving out the columns named in without."""
        columns = self.columns()
        return write_wrdata(path, {name: columns[name] for name in columns if name not in without})


# ----------------------------------------------------------------------------
# Cold-start record
# ----------------------------------------------------------------------------

@dataclass
class ColdstartCase:
    """VCC charging exponentially while the high-side switches take over.

    From forward_from[switch] on, each period carries one forward lobe of
    lobe_charge on that switch. extra holds (switch, period, charge) lobes
    added on top, negative for reverse charge.
    """

    periods:      int   = 160
    final:        float = 1.5       # VCC the charge tends to
    tau:          float = 15e-6
    headroom:     float = 0.3       # VDDC above VCC
    crest:        float = 0.2       # AC crest above VCC
    forward_from: dict  = field(default_factory=lambda: {"p": 40, "n": 41})
    lobe_charge:  float = 5e-12
    extra:        list  = field(default_factory=list)
    spikes:       list  = field(default_factory=list)   # (node, time, volts above VDDC)

    @property
    def stop(self):
        return self.periods * PERIOD

    def vcc_at(self, time):
        return self.final * (1.0 - np.exp(-np.asarray(time) / self.tau))

    def vcc_crossing(self, level):
        return -self.tau * math.log(1.0 - level / self.final)

    def vcc_mean(self, period):
        first, last = period * PERIOD, (period + 1) * PERIOD
        decay = self.tau * (math.exp(-first / self.tau) - math.exp(-last / self.tau))
        return self.final * (1.0 - decay / PERIOD)

    def lobe(self, time, switch, period, charge):
        # half sine over the middle of the switch's half period
        start = period * PERIOD + PERIOD / 8 + (PERIOD / 2 if switch == "n" else 0.0)
        inside = (time >= start) & (time <= start + LOBE_WIDTH)
        shape  = np.zeros_like(time)
        shape[inside] = np.sin(math.pi * (time[inside] - start) / LOBE_WIDTH)
        return charge * math.pi / (2 * LOBE_WIDTH) * shape

    def columns(self):
        corners = [self.stop] + [centre + shift for _, centre, _ in self.spikes
                                 for shift in (-SPIKE_HALF, 0.0, SPIKE_HALF)]
        time    = time_base(self.stop, corners, step=(0.5e-9, 2.0e-9))

        vcc   = self.vcc_at(time)
        vddc  = vcc + self.headroom
        vac   = (vcc + self.crest) * np.sin(OMEGA * time)
        nodes = {"acp": np.maximum(vac, 0.0), "acn": np.maximum(-vac, 0.0)}
        for node, centre, volts in self.spikes:
            level = np.interp(centre, time, vddc) + volts
            nodes[node] = np.maximum(nodes[node], level * triangle(time, centre, SPIKE_HALF))

        currents = {"p": np.zeros_like(time), "n": np.zeros_like(time)}
        for switch, first in self.forward_from.items():
            for period in range(first, self.periods):
                currents[switch] += self.lobe(time, switch, period, self.lobe_charge)
        for switch, period, charge in self.extra:
            currents[switch] += self.lobe(time, switch, period, charge)

        columns = {"time": time, "vcc": vcc, "vddc": vddc, **nodes,
                   "ihsp": currents["p"], "ihsn": currents["n"]}
        return {name: columns[name] for name in COLDSTART_COLUMNS}

    def write(self, path):
        return write_wrdata(path, self.columns())


# ----------------------------------------------------------------------------
# Broken records
# ----------------------------------------------------------------------------

def _drop_last_column(lines):
    return [" ".join(line.split()[:-1]) for line in lines]


def _replace_field(lines, row, column, text):
    fields = lines[row].split()
    fields[column] = text
    return lines[:row] + [" ".join(fields)] + lines[row + 1:]


def _swap_times(lines, row):
    first, second = lines[row].split(), lines[row + 1].split()
    first[0], second[0] = second[0], first[0]
    return lines[:row] + [" ".join(first), " ".join(second)] + lines[row + 2:]


GARBLES = {
    "missing_column":  _drop_last_column,
    "non_numeric":     lambda lines: _replace_field(lines, 40, 3, "1.2.3e-0x"),
    "nan_value":       lambda lines: _replace_field(lines, 40, 2, "nan"),
    "truncated_row":   lambda lines: lines[:-1] + [" ".join(lines[-1].split()[:-1])],
    "decreasing_time": lambda lines: _swap_times(lines, 50),
    "repeated_time":   lambda lines: _replace_field(lines, 51, 0, lines[50].split()[0]),
    "header_only":     lambda lines: lines[:1],
    "no_time_column":  lambda lines: [lines[0].replace("time", "t", 1)] + lines[1:],
    "empty":           lambda lines: [],
}


def garble(path, kind):
    """Rewrite a good record at path with one defect."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    with open(path, "w") as handle:
        handle.write("".join(line + "\n" for line in GARBLES[kind](lines)))
    return path
