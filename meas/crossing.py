# ----------------------------------------------------------------------------
# crossing.py  Figures of the EN and silence mode changes
# ----------------------------------------------------------------------------

import math

import numpy as np

from meas import rectify
from meas.coldstart import running_integral
from meas.waveform import WaveformError, crossings, integral

SETTLED_PERIODS = 20

# A restart counts as recovered once one carrier period's mean VCC is back
# within 1% of the settled mean before the stop.
RECOVERED_SHARE = 0.99

RESTART_COLUMNS = ("time", "vcc", "vddc", "acp", "acn", "gp", "gn")

ENABLE_FALL_FIGURES = ("settled_vcc_v", "settled_gate_pulses", "vmax_device_v", "well_forward_v")
ENABLE_LOW_FIGURES  = ("low_vcc_v", "low_vmax_device_v", "low_well_forward_v",
                       "low_gate_pulses", "low_store_share_pct")
RESTART_FIGURES     = ("settled_vcc_v", "lowest_vcc_v", "recovery_us", "end_vcc_v",
                       "pulses_fewest", "pulses_most")

# The restart cases (cold start, charged start, EN cycle, silences) end on
# the passive branch when the mean VCC of their last periods is below this
# share of the settled value.
PASSIVE_SHARE = 0.8

# lapzrect ties SP, SN and the wells VB to ACP, ACN and VDDC, so the restart
# cases record one column for each and measure device stress on these.
RESTART_NODES = ("acp", "acn", "vcc", "vddc", "gp", "gn")
CASE_FIGURES  = ("settled_vcc_v", "lowest_vcc_v", "recovery_us", "end_vcc_v", "end_share_pct",
                 "passive_end", "vmax_device_v", "well_forward_v", "pulses_fewest", "pulses_most",
                 "record_us")


class SettleError(Exception):
    """A state that a figure needs settled has not settled."""


# ----------------------------------------------------------------------------
# Spans
# ----------------------------------------------------------------------------

def check_frequency(frequency):
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"frequency must be a positive number of Hz, not {frequency}")


def check_inside(waveform, *moments):
    time = waveform.time
    for moment in moments:
        if not time[0] <= moment <= time[-1]:
            raise WaveformError(f"{waveform.path}: {moment:.6g} s lies outside the record "
                                f"({time[0]:.6g} s to {time[-1]:.6g} s)")


def whole_periods(start, stop, frequency):
    """Whole carrier periods from start to stop, which must be a whole number apart."""
    count = (stop - start) * frequency
    if round(count) < 1 or abs(count - round(count)) > 1e-6:
        raise ValueError(f"{start:.6g} s to {stop:.6g} s is not a whole number of periods")
    return int(round(count))


def span_figures(waveform, frequency, start, stop):
    """The rectify figures of the whole periods from start to stop."""
    return rectify.measure(waveform.window(start, stop), frequency,
                           whole_periods(start, stop, frequency))


def mean_vcc(waveform, start, stop):
    span = waveform.window(start, stop)
    return integral(span.time, span["vcc"]) / (stop - start)


# ----------------------------------------------------------------------------
# Restart
# ----------------------------------------------------------------------------

def period_means(waveform, frequency, start):
    """Ends of the whole periods from start to the end of the record, and the mean VCC of each."""
    time  = waveform.time
    count = int((time[-1] - start) * frequency * (1 + 1e-9))
    edges = start + np.arange(count + 1) / frequency
    total = np.interp(edges, time, running_integral(time, waveform["vcc"]))
    return edges[1:], np.diff(total) * frequency


def recovery(waveform, frequency, start, level):
    """Time from start to the end of the first whole period whose mean VCC reaches level."""
    ends, means = period_means(waveform, frequency, start)
    reached = np.nonzero(means >= level)[0]
    return float(ends[reached[0]] - start) if len(reached) else math.nan


def half_cycle_pulses(waveform, start, stop):
    """Fewest and most turn-ons of both gates together in the whole half cycles inside the span."""
    time   = waveform.time
    bounds = crossings(time, waveform["acp"] - waveform["acn"])
    bounds = bounds[(bounds >= start) & (bounds <= stop)]
    if len(bounds) < 2:
        raise WaveformError(f"{waveform.path}: no whole half cycle between "
                            f"{start:.6g} s and {stop:.6g} s")

    turnons = np.sort(np.concatenate([
        crossings(time, waveform[gate] - waveform["vddc"] / 2, -1) for gate in ("gp", "gn")]))
    counts = np.diff(np.searchsorted(turnons, bounds))
    return int(counts.min()), int(counts.max())


def restart(waveform, frequency, stop, start):
    """A stop of the rectifier at stop (EN low or silence) and its restart at start."""
    check_frequency(frequency)
    waveform.require(RESTART_COLUMNS)
    check_inside(waveform, stop - SETTLED_PERIODS / frequency, stop, start)
    if start <= stop:
        raise ValueError(f"the restart at {start:.6g} s does not follow the stop at {stop:.6g} s")

    settled = mean_vcc(waveform, stop - SETTLED_PERIODS / frequency, stop)
    end     = waveform.time[-1]
    tail    = end - SETTLED_PERIODS / frequency
    check_inside(waveform, tail)
    after   = waveform.time >= stop
    fewest, most = half_cycle_pulses(waveform, tail, end)

    return {
        "settled_vcc_v": settled,
        "lowest_vcc_v":  float(waveform["vcc"][after].min()),
        "recovery_us":   1e6 * recovery(waveform, frequency, start, RECOVERED_SHARE * settled),
        "end_vcc_v":     mean_vcc(waveform, tail, end),
        "pulses_fewest": fewest,
        "pulses_most":   most,
    }


# ----------------------------------------------------------------------------
# Restart cases
# ----------------------------------------------------------------------------

def recovery_after_leaving(waveform, frequency, start, level):
    """Time from start to the end of the first whole period whose mean VCC is back at level.

    Periods count from start. Only a period after the first one whose mean
    is below level counts, so that a start with VCC already at level
    recovers from its dip and not in its first period; with no period below
    level the time is 0, and with no period back at level it is nan.
    """
    ends, means = period_means(waveform, frequency, start)
    below = np.nonzero(means < level)[0]
    if not len(below):
        return 0.0
    back = np.nonzero(means[below[0]:] >= level)[0]
    return float(ends[below[0] + back[0]] - start) if len(back) else math.nan


def restart_case(waveform, frequency, event, start, settled):
    """A restart case: the event at event, the restart at start (or both at 0), and the settled VCC.

    The lowest VCC is taken from the event on, the device stress over the
    whole record, and the end figures over its last SETTLED_PERIODS.
    """
    check_frequency(frequency)
    if not (math.isfinite(settled) and settled > 0):
        raise ValueError(f"the settled VCC must be a positive number of volts, not {settled}")
    waveform.require(("time", *RESTART_NODES))
    check_inside(waveform, event, start)
    if start < event:
        raise ValueError(f"the restart at {start:.6g} s comes before the event at {event:.6g} s")

    end  = waveform.time[-1]
    tail = end - SETTLED_PERIODS / frequency
    if tail < start:
        raise WaveformError(f"{waveform.path}: the record ends {end - start:.6g} s after the "
                            f"restart, short of {SETTLED_PERIODS} periods")

    after        = waveform.time >= event
    end_vcc      = mean_vcc(waveform, tail, end)
    fewest, most = half_cycle_pulses(waveform, tail, end)
    vmax, well   = rectify.device_stress(waveform, RESTART_NODES, "vddc")
    recovered    = recovery_after_leaving(waveform, frequency, start, RECOVERED_SHARE * settled)

    return {
        "settled_vcc_v":  settled,
        "lowest_vcc_v":   float(waveform["vcc"][after].min()),
        "recovery_us":    1e6 * recovered,
        "end_vcc_v":      end_vcc,
        "end_share_pct":  100 * end_vcc / settled,
        "passive_end":    int(end_vcc < PASSIVE_SHARE * settled),
        "vmax_device_v":  vmax,
        "well_forward_v": well,
        "pulses_fewest":  fewest,
        "pulses_most":    most,
        "record_us":      float(1e6 * (end - start)),
    }


# ----------------------------------------------------------------------------
# EN falling under drive
# ----------------------------------------------------------------------------

def enable_fall(waveform, frequency, fall):
    """The settled state before fall, the transient after it and the EN-low state at the end."""
    check_frequency(frequency)
    waveform.require(rectify.COLUMNS)
    lead = fall - SETTLED_PERIODS / frequency
    end  = waveform.time[-1]
    check_inside(waveform, lead, fall)

    before = span_figures(waveform, frequency, lead, fall)
    after  = span_figures(waveform, frequency, fall, end)
    low    = span_figures(waveform, frequency, end - SETTLED_PERIODS / frequency, end)

    return {
        "settled_vcc_v":       before["vcc_v"],
        "settled_gate_pulses": before["gate_pulses_max"],
        "vmax_device_v":       after["vmax_device_v"],
        "well_forward_v":      after["well_forward_v"],
        "low_vcc_v":           low["vcc_v"],
        "low_vmax_device_v":   low["vmax_device_v"],
        "low_well_forward_v":  low["well_forward_v"],
        "low_gate_pulses":     low["gate_pulses_max"],
        "low_store_share_pct": 100 * low["pstore_uw"] / low["pload_uw"],
    }


def check_enable_low(figures):
    """The EN-low figures stand only for a passive state that has settled."""
    if figures["low_gate_pulses"] != 0:
        raise SettleError(f"the gates still pulse with EN low ({figures['low_gate_pulses']:g} "
                          "in one half cycle)")
    if abs(figures["low_store_share_pct"]) > 100 * rectify.SETTLED_STORE_TOL:
        raise SettleError(f"VCC is still moving with EN low (store power "
                          f"{figures['low_store_share_pct']:+.2f}% of the load's)")


# ----------------------------------------------------------------------------
# Silence
# ----------------------------------------------------------------------------

def loudest_drive(waveform, start, stop):
    """Largest drive voltage strictly inside the silence."""
    waveform.require(("time", "drive"))
    check_inside(waveform, start, stop)
    inside = (waveform.time > start) & (waveform.time < stop)
    if not inside.any():
        raise WaveformError(f"{waveform.path}: no sample inside the silence")
    return float(np.abs(waveform["drive"][inside]).max())
