# ----------------------------------------------------------------------------
# test_coldstart.py  Cold-start figures on synthetic charging records
# ----------------------------------------------------------------------------

import math

import pytest

from cases.waveforms import FREQUENCY, PERIOD, ColdstartCase, garble
from meas import coldstart
from meas.waveform import WaveformError


def measure(case, tmp_path):
    return coldstart.measure_file(case.write(tmp_path / "coldstart.dat"), FREQUENCY)


# ----------------------------------------------------------------------------
# Start-up time
# ----------------------------------------------------------------------------

def test_charge_reaches_one_volt(tmp_path):
    case    = ColdstartCase()
    figures = measure(case, tmp_path)
    assert figures["t_1v0_us"] == pytest.approx(1e6 * case.vcc_crossing(1.0), abs=0.01)
    assert figures["takeover_vcc_v"] == pytest.approx(case.vcc_mean(40), abs=1e-4)


def test_charge_that_stalls_never_reaches_one_volt(tmp_path):
    figures = measure(ColdstartCase(final=0.9), tmp_path)
    assert math.isnan(figures["t_1v0_us"])


# ----------------------------------------------------------------------------
# Takeover
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("forward_from, period", [
    ({"p": 40, "n": 55}, 40),
    ({"p": 70, "n": 50}, 50),
])
def test_takeover_at_first_forward_period_of_either_switch(tmp_path, forward_from, period):
    case    = ColdstartCase(forward_from=forward_from)
    figures = measure(case, tmp_path)
    assert figures["takeover_vcc_v"] == pytest.approx(case.vcc_mean(period), abs=1e-4)


def test_reverse_pulses_before_takeover_do_not_count(tmp_path):
    case    = ColdstartCase(extra=[("p", 20, -2e-12), ("n", 30, -0.5e-12)])
    figures = measure(case, tmp_path)
    assert figures["takeover_vcc_v"] == pytest.approx(case.vcc_mean(40), abs=1e-4)


def test_net_charge_decides_a_period(tmp_path):
    # period 25 carries 1 pC forward on one switch and 1.5 pC back on the other
    case    = ColdstartCase(extra=[("p", 25, 1e-12), ("n", 25, -1.5e-12)])
    figures = measure(case, tmp_path)
    assert figures["takeover_vcc_v"] == pytest.approx(case.vcc_mean(40), abs=1e-4)


@pytest.mark.parametrize("charge, period", [(0.05e-12, 40), (0.2e-12, 25)])
def test_takeover_threshold(tmp_path, charge, period):
    case    = ColdstartCase(extra=[("n", 25, charge)])
    figures = measure(case, tmp_path)
    assert figures["takeover_vcc_v"] == pytest.approx(case.vcc_mean(period), abs=1e-4)


def test_no_forward_charge_gives_no_takeover(tmp_path):
    figures = measure(ColdstartCase(forward_from={}), tmp_path)
    assert math.isnan(figures["takeover_vcc_v"])
    assert math.isfinite(figures["t_1v0_us"])


def test_frequency_must_be_positive(tmp_path):
    path = ColdstartCase().write(tmp_path / "coldstart.dat")
    with pytest.raises(ValueError):
        coldstart.measure_file(path, 0.0)


# ----------------------------------------------------------------------------
# Well bias
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("spikes, worst", [
    ([("acp", 30.3 * PERIOD, 0.45), ("acn", 90.8 * PERIOD, 0.25)], 0.45),
    ([("acp", 30.3 * PERIOD, 0.25), ("acn", 90.8 * PERIOD, 0.45)], 0.45),
])
def test_well_forward_worst(tmp_path, spikes, worst):
    figures = measure(ColdstartCase(spikes=spikes), tmp_path)
    assert figures["well_forward_v"] == pytest.approx(worst, abs=1e-3)


def test_well_forward_below_the_well(tmp_path):
    # the AC crest stays 0.1 V under VDDC
    figures = measure(ColdstartCase(), tmp_path)
    assert figures["well_forward_v"] == pytest.approx(-0.1, abs=2e-3)


# ----------------------------------------------------------------------------
# Command line and broken records
# ----------------------------------------------------------------------------

def test_cli(tmp_path, run_cli, parse_figures):
    case   = ColdstartCase(final=0.9)
    result = run_cli("meas.coldstart", case.write(tmp_path / "coldstart.dat"),
                     "--frequency", FREQUENCY)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "t_1v0_us = nan"

    printed = parse_figures(result.stdout)
    assert list(printed) == list(coldstart.FIGURES)
    assert printed["takeover_vcc_v"] == pytest.approx(case.vcc_mean(40), abs=1e-4)


@pytest.mark.parametrize("kind", ["missing_column", "non_numeric", "nan_value", "truncated_row",
                                  "decreasing_time", "header_only"])
def test_garbled_record_is_refused(tmp_path, capsys, kind):
    path = garble(ColdstartCase().write(tmp_path / "coldstart.dat"), kind)
    with pytest.raises(WaveformError):
        coldstart.measure_file(path, FREQUENCY)
    assert coldstart.main([str(path), "--frequency", str(FREQUENCY)]) != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("meas.coldstart: ")
    assert output.err.count("\n") == 1


def test_garbled_record_fails_the_command(tmp_path, run_cli):
    path   = garble(ColdstartCase().write(tmp_path / "coldstart.dat"), "missing_column")
    result = run_cli("meas.coldstart", path, "--frequency", FREQUENCY)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("meas.coldstart: ")
    assert result.stderr.count("\n") == 1


def test_missing_file_is_refused(tmp_path, run_cli):
    with pytest.raises(WaveformError):
        coldstart.measure_file(tmp_path / "absent.dat", FREQUENCY)
    assert run_cli("meas.coldstart", tmp_path / "absent.dat",
                   "--frequency", FREQUENCY).returncode != 0
