# ----------------------------------------------------------------------------
# test_coldstart.py  Cold-start figures on synthetic charging records
# ----------------------------------------------------------------------------

import math

import pytest

from cases.waveforms import ColdstartCase, garble
from meas import coldstart
from meas.waveform import WaveformError


def measure(case, tmp_path):
    return coldstart.measure_file(case.write(tmp_path / "coldstart.dat"))


def test_charge_reaches_one_volt(tmp_path):
    case    = ColdstartCase()
    figures = measure(case, tmp_path)
    assert figures["t_1v0_us"] == pytest.approx(1e6 * case.vcc_crossing(1.0), abs=0.01)
    assert figures["takeover_vcc_v"] == pytest.approx(float(case.vcc_at(200e-6)), abs=1e-3)


def test_charge_that_stalls_never_reaches_one_volt(tmp_path):
    figures = measure(ColdstartCase(final=0.9), tmp_path)
    assert math.isnan(figures["t_1v0_us"])


@pytest.mark.parametrize("first_on, takeover", [
    ({"gp": 230e-6, "gn": 180e-6}, 180e-6),
    ({"gp": 170e-6, "gn": 260e-6}, 170e-6),
])
def test_takeover_at_first_gate_pulse(tmp_path, first_on, takeover):
    case    = ColdstartCase(first_on=first_on)
    figures = measure(case, tmp_path)
    assert figures["takeover_vcc_v"] == pytest.approx(float(case.vcc_at(takeover)), abs=1e-3)


def test_takeover_counts_a_dip_once_vddc_reaches_0v3(tmp_path):
    case    = ColdstartCase(glitch=40e-6)
    figures = measure(case, tmp_path)
    assert case.vcc_at(40e-6) > 0.3
    assert figures["takeover_vcc_v"] == pytest.approx(float(case.vcc_at(40e-6)), abs=1e-3)


def test_gate_resting_low_is_no_takeover(tmp_path):
    # gp stays at 0 V until 100 us, long after VDDC passed 0.3 V
    case    = ColdstartCase(wake={"gp": 100e-6, "gn": 100e-6})
    figures = measure(case, tmp_path)
    assert figures["takeover_vcc_v"] == pytest.approx(float(case.vcc_at(200e-6)), abs=1e-3)


def test_no_gate_pulse_gives_no_takeover(tmp_path):
    figures = measure(ColdstartCase(first_on={"gp": 600e-6, "gn": 600e-6}), tmp_path)
    assert math.isnan(figures["takeover_vcc_v"])
    assert math.isfinite(figures["t_1v0_us"])


def test_cli(tmp_path, run_cli, parse_figures):
    case   = ColdstartCase(final=0.9)
    result = run_cli("meas.coldstart", case.write(tmp_path / "coldstart.dat"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "t_1v0_us = nan"

    printed = parse_figures(result.stdout)
    assert list(printed) == list(coldstart.FIGURES)
    assert printed["takeover_vcc_v"] == pytest.approx(float(case.vcc_at(200e-6)), abs=1e-3)


@pytest.mark.parametrize("kind", ["missing_column", "non_numeric", "nan_value", "truncated_row",
                                  "decreasing_time", "header_only"])
def test_garbled_record_is_refused(tmp_path, capsys, kind):
    path = garble(ColdstartCase().write(tmp_path / "coldstart.dat"), kind)
    with pytest.raises(WaveformError):
        coldstart.measure_file(path)
    assert coldstart.main([str(path)]) != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("meas.coldstart: ")
    assert output.err.count("\n") == 1


def test_garbled_record_fails_the_command(tmp_path, run_cli):
    path   = garble(ColdstartCase().write(tmp_path / "coldstart.dat"), "missing_column")
    result = run_cli("meas.coldstart", path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("meas.coldstart: ")
    assert result.stderr.count("\n") == 1


def test_missing_file_is_refused(tmp_path, run_cli):
    with pytest.raises(WaveformError):
        coldstart.measure_file(tmp_path / "absent.dat")
    assert run_cli("meas.coldstart", tmp_path / "absent.dat").returncode != 0
