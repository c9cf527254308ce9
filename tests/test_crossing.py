# ----------------------------------------------------------------------------
# test_crossing.py  Mode-change figures on synthetic EN and silence records
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from cases.crossings import EnableFallCase, RestartCase
from cases.waveforms import FREQUENCY, PERIOD, garble, write_wrdata
from meas import crossing
from meas.waveform import WaveformError, read_waveform


def first_crest(case):
    """ACP at its first crest after the fall, while VCC still decays."""
    return float(case.vcc(case.fall_time + PERIOD / 4)) + case.crest


def restart(case, tmp_path):
    waveform = read_waveform(case.write(tmp_path / "restart.dat"))
    return crossing.restart(waveform, FREQUENCY, case.stop_time, case.start_time)


def enable_fall(case, tmp_path):
    waveform = read_waveform(case.write(tmp_path / "fall.dat"))
    return crossing.enable_fall(waveform, FREQUENCY, case.fall_time)


# ----------------------------------------------------------------------------
# Restart
# ----------------------------------------------------------------------------

def test_restart_known_answer(tmp_path):
    case    = RestartCase(ripple=0.0)
    figures = restart(case, tmp_path)
    assert figures["settled_vcc_v"] == pytest.approx(case.settled, abs=1e-4)
    assert figures["lowest_vcc_v"]  == pytest.approx(case.lowest, abs=1e-4)
    assert figures["recovery_us"]   == pytest.approx(1e6 * case.recovery(), abs=1e-3)
    assert figures["end_vcc_v"]     == pytest.approx(case.settled, abs=1e-4)
    assert figures["pulses_fewest"] == figures["pulses_most"] == 1


def test_recovery_counts_from_the_restart(tmp_path):
    # a later restart from the same low VCC recovers the same time after it
    early = restart(RestartCase(start=64, periods=200), tmp_path)
    late  = restart(RestartCase(start=104, periods=240, tau=40e-6, floor=0.9), tmp_path)
    assert early["recovery_us"] == pytest.approx(10.25, abs=1e-3)
    assert late["recovery_us"]  == pytest.approx(1e6 * RestartCase(
        start=104, periods=240, tau=40e-6, floor=0.9).recovery(), abs=1e-3)
    assert late["recovery_us"] < early["recovery_us"]


def test_slow_rise_takes_twice_as_long(tmp_path):
    fast = restart(RestartCase(slope=0.04e6), tmp_path)
    slow = restart(RestartCase(slope=0.02e6), tmp_path)
    assert fast["recovery_us"] == pytest.approx(5.25, abs=1e-3)
    assert slow["recovery_us"] == pytest.approx(10.25, abs=1e-3)


def test_ripple_alone_is_not_recovery(tmp_path):
    # the ripple crest reaches 99% of the settled value 12 periods before the mean does
    case    = RestartCase(ripple=0.03, slope=0.01e6, periods=260)
    figures = restart(case, tmp_path)
    assert figures["recovery_us"] == pytest.approx(1e6 * case.recovery(), abs=1e-3)


def test_no_recovery_reads_nan(tmp_path):
    case    = RestartCase(slope=0.0)
    figures = restart(case, tmp_path)
    assert math.isnan(figures["recovery_us"])
    assert figures["end_vcc_v"] == pytest.approx(case.lowest, abs=1e-4)


@pytest.mark.parametrize("missing, doubled, fewest, most", [
    ((), (), 1, 1),
    ((380,), (391,), 0, 2),
    ((391,), (380,), 0, 2),
    ((381,), (), 0, 1),
    ((), (390,), 1, 2),
    ((100,), (101,), 1, 1),
])
def test_pulses_in_the_last_periods(tmp_path, missing, doubled, fewest, most):
    figures = restart(RestartCase(missing=missing, doubled=doubled), tmp_path)
    assert (figures["pulses_fewest"], figures["pulses_most"]) == (fewest, most)


# ----------------------------------------------------------------------------
# EN falling
# ----------------------------------------------------------------------------

def test_enable_fall_known_answer(tmp_path):
    case    = EnableFallCase()
    figures = enable_fall(case, tmp_path)
    assert figures["settled_vcc_v"]       == pytest.approx(case.settled, abs=1e-4)
    assert figures["settled_gate_pulses"] == 1
    assert figures["vmax_device_v"]       == pytest.approx(first_crest(case), abs=2e-3)
    assert figures["low_vcc_v"]           == pytest.approx(case.plateau, abs=1e-4)
    assert figures["low_vmax_device_v"]   == pytest.approx(case.plateau + case.crest, abs=2e-3)
    assert figures["low_well_forward_v"]  == pytest.approx(case.well, abs=2e-3)
    assert figures["low_gate_pulses"]     == 0
    assert figures["low_store_share_pct"] == pytest.approx(0.0, abs=0.01)
    crossing.check_enable_low(figures)


@pytest.mark.parametrize("spikes", [
    [("acp", 1.0e-6, 2.4), ("acn", 3.0e-6, 2.2)],
    [("acp", 1.0e-6, 2.2), ("acn", 3.0e-6, 2.4)],
])
def test_enable_fall_worst_spike(tmp_path, spikes):
    figures = enable_fall(EnableFallCase(spikes=spikes), tmp_path)
    assert figures["vmax_device_v"] == pytest.approx(2.4, abs=2e-3)
    assert figures["low_vmax_device_v"] == pytest.approx(1.8, abs=2e-3)


def test_spike_before_the_fall_is_not_counted(tmp_path):
    case    = EnableFallCase(spikes=[("acp", -2.0e-6, 2.6)])
    figures = enable_fall(case, tmp_path)
    assert figures["vmax_device_v"] == pytest.approx(first_crest(case), abs=2e-3)


def test_state_still_moving_is_refused(tmp_path):
    figures = enable_fall(EnableFallCase(tau=40e-6), tmp_path)
    assert figures["low_store_share_pct"] < -1
    with pytest.raises(crossing.SettleError):
        crossing.check_enable_low(figures)


def test_gates_pulsing_with_enable_low_are_refused():
    figures = {"low_gate_pulses": 1, "low_store_share_pct": 0.0}
    with pytest.raises(crossing.SettleError):
        crossing.check_enable_low(figures)


# ----------------------------------------------------------------------------
# Silence
# ----------------------------------------------------------------------------

def test_loudest_drive_inside_the_silence(tmp_path):
    time  = np.linspace(0, 40 * PERIOD, 8001)
    drive = 1.5 * np.sin(2 * np.pi * FREQUENCY * time)
    drive[(time > 10 * PERIOD) & (time < 30 * PERIOD)] *= 0.01
    path  = write_wrdata(tmp_path / "silence.dat", {"time": time, "drive": drive})
    loud  = crossing.loudest_drive(read_waveform(path), 10 * PERIOD, 30 * PERIOD)
    assert loud == pytest.approx(0.015, rel=1e-3)


# ----------------------------------------------------------------------------
# Broken records and spans
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["missing_column", "non_numeric", "nan_value", "truncated_row",
                                  "decreasing_time", "header_only"])
def test_garbled_restart_record_is_refused(tmp_path, kind):
    case = RestartCase()
    path = garble(case.write(tmp_path / "restart.dat"), kind)
    with pytest.raises(WaveformError):
        crossing.restart(read_waveform(path), FREQUENCY, case.stop_time, case.start_time)


def test_missing_record_is_refused(tmp_path):
    with pytest.raises(WaveformError):
        read_waveform(tmp_path / "absent.dat")


def test_record_without_rectify_columns_is_refused(tmp_path):
    path = RestartCase().write(tmp_path / "restart.dat")
    with pytest.raises(WaveformError):
        crossing.enable_fall(read_waveform(path), FREQUENCY, 30 * PERIOD)


@pytest.mark.parametrize("stop, start", [(2 * PERIOD, 64 * PERIOD), (24 * PERIOD, 400 * PERIOD)])
def test_events_outside_the_record_are_refused(tmp_path, stop, start):
    waveform = read_waveform(RestartCase().write(tmp_path / "restart.dat"))
    with pytest.raises(WaveformError):
        crossing.restart(waveform, FREQUENCY, stop, start)


def test_restart_before_the_stop_is_refused(tmp_path):
    waveform = read_waveform(RestartCase().write(tmp_path / "restart.dat"))
    with pytest.raises(ValueError):
        crossing.restart(waveform, FREQUENCY, 64 * PERIOD, 24 * PERIOD)


def test_fall_off_the_period_grid_is_refused(tmp_path):
    waveform = read_waveform(EnableFallCase().write(tmp_path / "fall.dat"))
    with pytest.raises(ValueError):
        crossing.enable_fall(waveform, FREQUENCY, 30.5 * PERIOD)


def test_frequency_must_be_positive(tmp_path):
    case     = RestartCase()
    waveform = read_waveform(case.write(tmp_path / "restart.dat"))
    with pytest.raises(ValueError):
        crossing.restart(waveform, 0.0, case.stop_time, case.start_time)
