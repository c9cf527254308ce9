# ----------------------------------------------------------------------------
# test_restart.py  Restart-case figures on synthetic start and restart records
# ----------------------------------------------------------------------------

import math

import pytest

from cases.restarts import StartCase
from cases.waveforms import FREQUENCY, PERIOD, garble
from meas import crossing
from meas.waveform import WaveformError, read_waveform


def figures_of(case, tmp_path, settled=None):
    waveform = read_waveform(case.write(tmp_path / "restart.dat"))
    return crossing.restart_case(waveform, FREQUENCY, case.event_time, case.start_time,
                                 case.settled if settled is None else settled)


# ----------------------------------------------------------------------------
# Recovery
# ----------------------------------------------------------------------------

def test_charged_start_known_answer(tmp_path):
    # VCC falls 0.1 V over 8 periods and climbs back over 40; the period from
    # 44 to 45 is the first whose mean (0.99125 V) is back at 0.99 V
    case    = StartCase()
    figures = figures_of(case, tmp_path)
    assert figures["recovery_us"]   == pytest.approx(11.25, abs=1e-3)
    assert figures["lowest_vcc_v"]  == pytest.approx(0.9, abs=1e-4)
    assert figures["settled_vcc_v"] == case.settled
    assert figures["end_vcc_v"]     == pytest.approx(1.0, abs=1e-4)
    assert figures["end_share_pct"] == pytest.approx(100.0, abs=1e-2)
    assert figures["passive_end"]   == 0
    assert figures["pulses_fewest"] == figures["pulses_most"] == 1
    assert figures["record_us"]     == pytest.approx(50.0, abs=1e-6)


def test_slow_climb_takes_twice_as_long(tmp_path):
    # a start from 0 V that reaches 0.99 V 59.4 and 118.8 periods in; the
    # first periods whose midpoints lie beyond end at 60 and 120
    fast = figures_of(StartCase(corners=((0, 0.0), (60, 1.0))), tmp_path)
    slow = figures_of(StartCase(corners=((0, 0.0), (120, 1.0))), tmp_path)
    assert fast["recovery_us"] == pytest.approx(15.0, abs=1e-3)
    assert slow["recovery_us"] == pytest.approx(30.0, abs=1e-3)
    assert fast["lowest_vcc_v"] == slow["lowest_vcc_v"] == pytest.approx(0.0, abs=1e-9)


def test_recovery_counts_from_the_restart_not_the_event(tmp_path):
    # VCC falls from the event at period 24 to 0.8 V at the restart at 40,
    # and climbs back by period 60; from the event it would read 9 us
    case    = StartCase(event=24, start=40, corners=((0, 1.0), (24, 1.0), (40, 0.8), (60, 1.0)))
    figures = figures_of(case, tmp_path)
    assert figures["recovery_us"]  == pytest.approx(5.0, abs=1e-3)
    assert figures["lowest_vcc_v"] == pytest.approx(0.8, abs=1e-4)
    assert figures["record_us"]    == pytest.approx(40.0, abs=1e-6)


def test_vcc_that_never_leaves_the_band_recovers_at_once(tmp_path):
    case    = StartCase(event=24, start=28, corners=((0, 1.0), (24, 1.0), (28, 0.995), (40, 1.0)))
    figures = figures_of(case, tmp_path)
    assert figures["recovery_us"]  == 0.0
    assert figures["lowest_vcc_v"] == pytest.approx(0.995, abs=1e-4)


def test_ripple_alone_is_not_recovery(tmp_path):
    # a 15 mV ripple puts the crest at 0.99 V six periods before the mean
    case    = StartCase(ripple=0.015)
    figures = figures_of(case, tmp_path)
    assert figures["recovery_us"] == pytest.approx(11.25, abs=1e-3)


@pytest.mark.parametrize("first, second", [(0.85, 0.7), (0.7, 0.85)])
def test_first_recovery_and_deepest_dip(tmp_path, first, second):
    # two dips, each back at 1.0 V 20 periods after its bottom; the first
    # recovery ends at period 30 whichever dip is deeper
    case    = StartCase(corners=((0, 1.0), (10, first), (30, 1.0), (60, 1.0), (70, second),
                                 (90, 1.0)))
    figures = figures_of(case, tmp_path)
    assert figures["recovery_us"]  == pytest.approx(7.5, abs=1e-3)
    assert figures["lowest_vcc_v"] == pytest.approx(0.7, abs=1e-4)


def test_dip_before_the_event_is_not_counted(tmp_path):
    case    = StartCase(event=40, start=50, corners=((0, 1.0), (10, 0.5), (20, 1.0), (40, 1.0),
                                                     (50, 0.8), (70, 1.0)))
    figures = figures_of(case, tmp_path)
    assert figures["lowest_vcc_v"] == pytest.approx(0.8, abs=1e-4)


# ----------------------------------------------------------------------------
# Passive end
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("plateau, passive", [(0.79, 1), (0.81, 0)])
def test_stall_below_the_passive_share(tmp_path, plateau, passive):
    # a start from 0 V that stalls on a plateau, the gates dead at the end
    case    = StartCase(corners=((0, 0.0), (20, plateau)), dead=tuple(range(240, 400)))
    figures = figures_of(case, tmp_path)
    assert math.isnan(figures["recovery_us"])
    assert figures["end_vcc_v"]     == pytest.approx(plateau, abs=1e-4)
    assert figures["passive_end"]   == passive
    assert figures["pulses_fewest"] == figures["pulses_most"] == 0


def test_passive_end_follows_the_settled_value(tmp_path):
    # the same 0.9 V end is passive against 1.2 V and not against 1.0 V
    case = StartCase(corners=((0, 0.0), (20, 0.9)))
    assert figures_of(case, tmp_path, settled=1.2)["passive_end"] == 1
    assert figures_of(case, tmp_path, settled=1.0)["passive_end"] == 0


def test_end_share_against_the_settled_value(tmp_path):
    # a 0.9 V end is 75% of 1.2 V and 90% of 1.0 V; an inverted ratio reads 133% and 111%
    case = StartCase(corners=((0, 0.0), (20, 0.9)))
    assert figures_of(case, tmp_path, settled=1.2)["end_share_pct"] == pytest.approx(75.0, abs=0.02)
    assert figures_of(case, tmp_path, settled=1.0)["end_share_pct"] == pytest.approx(90.0, abs=0.02)


# ----------------------------------------------------------------------------
# Device stress
# ----------------------------------------------------------------------------

def test_vmax_without_spikes_is_the_highest_crest(tmp_path):
    # the crest over VCC is largest where VCC is: 1.0 V at the start
    figures = figures_of(StartCase(crest=0.25), tmp_path)
    assert figures["vmax_device_v"]  == pytest.approx(1.25, abs=2e-3)
    assert figures["well_forward_v"] == pytest.approx(0.23, abs=2e-3)


@pytest.mark.parametrize("spikes", [
    (("acp", 10.3 * PERIOD, 2.2), ("acn", 60.7 * PERIOD, 2.0)),
    (("acp", 10.3 * PERIOD, 2.0), ("acn", 60.7 * PERIOD, 2.2)),
])
def test_vmax_takes_the_worst_spike(tmp_path, spikes):
    figures = figures_of(StartCase(spikes=spikes), tmp_path)
    assert figures["vmax_device_v"] == pytest.approx(2.2, abs=2e-3)


def test_node_below_ground_adds_to_the_spread(tmp_path):
    # ACN pulled to -0.4 V on a crest of ACP, where VCC is back at 1.0 V
    moment  = 100.25 * PERIOD
    case    = StartCase(spikes=(("acn", moment, -0.4),))
    figures = figures_of(case, tmp_path)
    assert figures["vmax_device_v"] == pytest.approx(1.0 + case.crest + 0.4, abs=2e-3)


def test_spike_before_the_event_still_counts(tmp_path):
    # device stress is over the whole record, the settled lead included
    case    = StartCase(event=40, start=50, corners=((0, 1.0), (40, 1.0), (50, 0.8), (70, 1.0)),
                        spikes=(("acp", 5.3 * PERIOD, 2.1),))
    figures = figures_of(case, tmp_path)
    assert figures["vmax_device_v"] == pytest.approx(2.1, abs=2e-3)


# ----------------------------------------------------------------------------
# Broken records and events
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["missing_column", "non_numeric", "nan_value", "truncated_row",
                                  "decreasing_time", "header_only", "empty"])
def test_garbled_record_is_refused(tmp_path, kind):
    case = StartCase()
    path = garble(case.write(tmp_path / "restart.dat"), kind)
    with pytest.raises(WaveformError):
        crossing.restart_case(read_waveform(path), FREQUENCY, 0.0, 0.0, 1.0)


def test_missing_record_is_refused(tmp_path):
    with pytest.raises(WaveformError):
        read_waveform(tmp_path / "absent.dat")


def test_record_short_of_the_end_window_is_refused(tmp_path):
    case = StartCase(periods=30, event=5, start=15,
                     corners=((0, 1.0), (5, 1.0), (15, 0.8), (30, 0.9)))
    with pytest.raises(WaveformError):
        figures_of(case, tmp_path)


@pytest.mark.parametrize("event, start", [(-PERIOD, 0.0), (0.0, 300 * PERIOD)])
def test_events_outside_the_record_are_refused(tmp_path, event, start):
    waveform = read_waveform(StartCase().write(tmp_path / "restart.dat"))
    with pytest.raises(WaveformError):
        crossing.restart_case(waveform, FREQUENCY, event, start, 1.0)


def test_restart_before_the_event_is_refused(tmp_path):
    waveform = read_waveform(StartCase().write(tmp_path / "restart.dat"))
    with pytest.raises(ValueError):
        crossing.restart_case(waveform, FREQUENCY, 40 * PERIOD, 24 * PERIOD, 1.0)


@pytest.mark.parametrize("frequency, settled", [(0.0, 1.0), (FREQUENCY, 0.0),
                                                (FREQUENCY, math.nan)])
def test_frequency_and_settled_value_must_be_positive(tmp_path, frequency, settled):
    waveform = read_waveform(StartCase().write(tmp_path / "restart.dat"))
    with pytest.raises(ValueError):
        crossing.restart_case(waveform, frequency, 0.0, 0.0, settled)
