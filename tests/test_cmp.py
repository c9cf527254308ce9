# ----------------------------------------------------------------------------
# test_cmp.py  Comparator timing and bias on synthetic cmp records
# ----------------------------------------------------------------------------

import math

import pytest

from cases.comparator import ComparatorCase
from cases.waveforms import FREQUENCY, GARBLES, garble
from meas import cmp
from meas.waveform import WaveformError, read_waveform

DELAY_TOL_NS = 0.05
TRIP_TOL_MV  = 0.1


def measure(case, tmp_path):
    path = case.write(tmp_path / "cmp_vdd.txt")
    return cmp.measure(read_waveform(path), FREQUENCY)


def write_point(case, folder, record):
    folder.mkdir(exist_ok=True)
    return case.write(folder / record)


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def test_late_opening(tmp_path):
    figures, reason = measure(ComparatorCase(), tmp_path)
    assert reason is None
    assert figures["turnon_delay_ns"]  == pytest.approx(6.0, abs=DELAY_TOL_NS)
    assert figures["turnoff_delay_ns"] == pytest.approx(4.0, abs=DELAY_TOL_NS)
    assert figures["trip_offset_mv"]   == pytest.approx(-4.0, abs=TRIP_TOL_MV)


def test_early_opening_is_signed(tmp_path):
    case = ComparatorCase(turnoff_ns={"last": -3.0})
    figures, _ = measure(case, tmp_path)
    assert figures["turnoff_delay_ns"] == pytest.approx(-3.0, abs=DELAY_TOL_NS)
    assert figures["trip_offset_mv"]   == pytest.approx(3.0, abs=TRIP_TOL_MV)


def test_trip_follows_the_slope(tmp_path):
    case = ComparatorCase(fall_slope=2e6, turnoff_ns={"last": 2.5})
    figures, _ = measure(case, tmp_path)
    assert figures["turnoff_delay_ns"] == pytest.approx(2.5, abs=DELAY_TOL_NS)
    assert figures["trip_offset_mv"]   == pytest.approx(-5.0, abs=TRIP_TOL_MV)


@pytest.mark.parametrize("kick", [0.0, 0.025, -0.04])
def test_gate_kick_moves_nothing(tmp_path, kick):
    figures, _ = measure(ComparatorCase(kick=kick), tmp_path)
    assert figures["turnoff_delay_ns"] == pytest.approx(4.0, abs=DELAY_TOL_NS)
    assert figures["trip_offset_mv"]   == pytest.approx(-4.0, abs=TRIP_TOL_MV)


def test_turnon_dip_across_vcc(tmp_path):
    # A fast turn-on with S barely above VCC: the gate edge pulls S back
    # below VCC, which must count neither as the rise nor as the fall.
    case = ComparatorCase(turnon_ns={"last": 0.6}, driver_ns=0.4, dip=0.03)
    figures, _ = measure(case, tmp_path)
    assert figures["turnon_delay_ns"]  == pytest.approx(0.6, abs=DELAY_TOL_NS)
    assert figures["turnoff_delay_ns"] == pytest.approx(4.0, abs=DELAY_TOL_NS)


def test_inverted_comparator_output(tmp_path):
    figures, _ = measure(ComparatorCase(inverted=True), tmp_path)
    assert figures["turnon_delay_ns"]  == pytest.approx(6.0, abs=DELAY_TOL_NS)
    assert figures["turnoff_delay_ns"] == pytest.approx(4.0, abs=DELAY_TOL_NS)


def test_last_period_only(tmp_path):
    case = ComparatorCase(periods=3, turnon_ns={0: 9.0, 1: 8.0, "last": 6.0},
                          turnoff_ns={0: 12.0, 1: -2.0, "last": 4.0})
    figures, _ = measure(case, tmp_path)
    assert figures["turnon_delay_ns"]  == pytest.approx(6.0, abs=DELAY_TOL_NS)
    assert figures["turnoff_delay_ns"] == pytest.approx(4.0, abs=DELAY_TOL_NS)


# ----------------------------------------------------------------------------
# Bias
# ----------------------------------------------------------------------------

def test_bias_sums_every_pin(tmp_path):
    case = ComparatorCase()
    figures, _ = measure(case, tmp_path)
    assert figures["bias_ua"] == pytest.approx(1e6 * sum(case.pins.values()), rel=0.005)


@pytest.mark.parametrize("pin", ["isense", "ivcc", "ivddc", "ien"])
def test_bias_counts_each_pin(tmp_path, pin):
    pins = {name: 0.0 for name in cmp.PINS} | {pin: 1.0e-6}
    figures, _ = measure(ComparatorCase(pins=pins), tmp_path)
    assert figures["bias_ua"] == pytest.approx(1.0, rel=0.005)


# ----------------------------------------------------------------------------
# No single pulse
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, words", [
    (ComparatorCase(pulses=2), "2 gate pulses"),
    (ComparatorCase(turnon_ns={"last": 300.0}), "does not turn on"),
    (ComparatorCase(turnoff_ns={"last": 150.0}), "below VDDC/2 at the start"),
])
def test_timing_is_nan_with_a_reason(tmp_path, case, words):
    figures, reason = measure(case, tmp_path)
    assert words in reason
    for name in ("trip_offset_mv", "turnoff_delay_ns", "turnon_delay_ns"):
        assert math.isnan(figures[name])
    assert figures["bias_ua"] == pytest.approx(1e6 * sum(case.pins.values()), rel=0.005)


# ----------------------------------------------------------------------------
# Operating points and command line
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("supply, plateau", [(4.0, 7.0), (7.0, 4.0)])
def test_points_keep_their_suffix(tmp_path, supply, plateau):
    write_point(ComparatorCase(turnoff_ns={"last": supply}), tmp_path, "cmp_vdd.txt")
    write_point(ComparatorCase(vcc=0.5, vddc=0.5, turnoff_ns={"last": plateau}),
                tmp_path, "cmp_plateau.txt")
    figures, reasons = cmp.measure_folder(tmp_path, FREQUENCY)
    assert reasons == []
    assert list(figures) == [name + suffix for _, suffix in cmp.POINTS for name in cmp.FIGURES]
    assert figures["turnoff_delay_ns"]         == pytest.approx(supply, abs=DELAY_TOL_NS)
    assert figures["turnoff_delay_ns_plateau"] == pytest.approx(plateau, abs=DELAY_TOL_NS)


def test_cli_prints_every_figure(tmp_path, run_cli, parse_figures):
    write_point(ComparatorCase(), tmp_path, "cmp_vdd.txt")
    write_point(ComparatorCase(pulses=2), tmp_path, "cmp_plateau.txt")
    result = run_cli("meas.cmp", tmp_path, "--frequency", "4e6")
    assert result.returncode == 0, result.stderr

    printed = parse_figures(result.stdout)
    assert printed["turnoff_delay_ns"] == pytest.approx(4.0, abs=DELAY_TOL_NS)
    assert "turnoff_delay_ns_plateau = nan\n" in result.stdout
    assert "cmp_plateau.txt: 2 gate pulses" in result.stderr


def test_cli_reads_the_run_folder_from_the_environment(tmp_path, monkeypatch, capsys):
    write_point(ComparatorCase(), tmp_path, "cmp_vdd.txt")
    write_point(ComparatorCase(turnon_ns={"last": 7.0}), tmp_path, "cmp_plateau.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FDRIVE", "4e6")
    assert cmp.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["turnon_delay_ns_plateau"]) == pytest.approx(7.0, abs=DELAY_TOL_NS)


# ----------------------------------------------------------------------------
# Refused records
# ----------------------------------------------------------------------------

def test_missing_record_fails(tmp_path, run_cli):
    write_point(ComparatorCase(), tmp_path, "cmp_vdd.txt")
    result = run_cli("meas.cmp", tmp_path, "--frequency", "4e6")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cmp_plateau.txt: no such waveform file" in result.stderr


def test_missing_column_fails(tmp_path):
    path = ComparatorCase().write(tmp_path / "cmp_vdd.txt")
    text = path.read_text().replace(" out ", " output ", 1)
    path.write_text(text)
    with pytest.raises(WaveformError, match="out"):
        cmp.measure(read_waveform(path), FREQUENCY)


@pytest.mark.parametrize("kind", sorted(GARBLES))
def test_garbled_record_fails(tmp_path, run_cli, kind):
    write_point(ComparatorCase(), tmp_path, "cmp_vdd.txt")
    garble(write_point(ComparatorCase(), tmp_path, "cmp_plateau.txt"), kind)
    result = run_cli("meas.cmp", tmp_path, "--frequency", "4e6")
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("meas.cmp: ")


def test_record_cut_short_fails(tmp_path):
    path  = ComparatorCase().write(tmp_path / "cmp_vdd.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) * 9 // 10]) + "\n")
    with pytest.raises(WaveformError, match="not on a whole period"):
        cmp.measure(read_waveform(path), FREQUENCY)


def test_record_under_a_period_fails(tmp_path):
    path  = ComparatorCase().write(tmp_path / "cmp_vdd.txt")
    lines = path.read_text().splitlines()
    kept  = [line for line in lines[1:] if float(line.split()[0]) > 1.5 / FREQUENCY]
    path.write_text("\n".join(lines[:1] + kept) + "\n")
    with pytest.raises(WaveformError, match="shorter"):
        cmp.measure(read_waveform(path), FREQUENCY)
