# ----------------------------------------------------------------------------
# test_waveform.py  Reader, signal helpers and refused records
# ----------------------------------------------------------------------------

import shutil

import numpy as np
import pytest

from cases.waveforms import FREQUENCY, GARBLES, RECTIFY_COLUMNS, RectifyCase, garble, write_wrdata
from meas import rectify
from meas.waveform import (WaveformError, crossings, integral, read_waveform, segment,
                           split_integral)


@pytest.fixture(scope="module")
def good_record(tmp_path_factory):
    return RectifyCase().write(tmp_path_factory.mktemp("good") / "rectify.dat")


def assert_cli_refuses(result):
    assert result.returncode != 0
    assert result.stdout == ""
    message = result.stderr.strip()
    assert message.startswith("meas.rectify: ")
    assert "\n" not in message


def assert_main_refuses(capsys, *args):
    assert rectify.main([str(arg) for arg in args]) != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("meas.rectify: ")
    assert output.err.count("\n") == 1


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def test_reader_keeps_names_and_time_base(good_record):
    waveform = read_waveform(good_record, RECTIFY_COLUMNS)
    assert waveform.names == RECTIFY_COLUMNS
    steps = np.diff(waveform.time)
    assert np.all(steps > 0)
    assert steps.max() > 5 * steps.min()
    assert waveform["vcc"][0] == pytest.approx(1.2)


def test_reader_accepts_padding_and_blank_lines(tmp_path):
    path = tmp_path / "small.dat"
    path.write_text("  time   vcc \n 0.0  1.0\n\n 1e-9  2.0 \n 3e-9 4.0\n")
    waveform = read_waveform(path, ("vcc",))
    assert waveform.time.tolist() == [0.0, 1e-9, 3e-9]
    assert waveform["vcc"].tolist() == [1.0, 2.0, 4.0]


def test_window_interpolates_ends(tmp_path):
    path = write_wrdata(tmp_path / "ramp.dat", {"time": np.array([0.0, 1.0, 3.0, 4.0]),
                                                 "v": np.array([0.0, 2.0, 6.0, 8.0])})
    window = read_waveform(path).window(0.5, 3.5)
    assert window.time.tolist() == [0.5, 1.0, 3.0, 3.5]
    assert window["v"].tolist() == [1.0, 2.0, 6.0, 7.0]


# ----------------------------------------------------------------------------
# Signal helpers
# ----------------------------------------------------------------------------

def test_integral_on_uneven_steps():
    time = np.array([0.0, 0.1, 0.5, 0.6, 2.0])
    assert integral(time, 3 * time + 1) == pytest.approx(1.5 * 4 + 2)


def test_split_integral_adds_zero_crossings():
    time   = np.array([0.0, 1.0, 3.0])
    values = np.array([2.0, -2.0, -2.0])
    assert split_integral(time, values) == pytest.approx((0.5, 4.5))


def test_segment_clips_to_bounds():
    time, values = segment(np.array([0.0, 1.0, 2.0]), np.array([0.0, 10.0, 20.0]), 0.25, 1.5)
    assert time.tolist() == [0.25, 1.0, 1.5]
    assert values.tolist() == [2.5, 10.0, 15.0]


def test_crossings_directions_and_touching_zero():
    time   = np.arange(8.0)
    values = np.array([0.0, 1.0, 0.0, 1.0, -1.0, 0.0, -1.0, 3.0])
    assert crossings(time, values, +1).tolist() == [6.25]
    assert crossings(time, values, -1).tolist() == [3.5]
    assert crossings(time, values).tolist() == [3.5, 6.25]


# ----------------------------------------------------------------------------
# Refused records
# ----------------------------------------------------------------------------

# The command line runs in a subprocess for a few records and through main()
# for the rest, to keep the suite fast.
@pytest.mark.parametrize("kind", sorted(GARBLES))
def test_garbled_record_is_refused(tmp_path, good_record, capsys, kind):
    path = garble(shutil.copy(good_record, tmp_path / f"{kind}.dat"), kind)
    with pytest.raises(WaveformError):
        rectify.measure_file(path, FREQUENCY)
    assert_main_refuses(capsys, path, "--frequency", "4e6")


@pytest.mark.parametrize("kind", ["non_numeric", "decreasing_time"])
def test_garbled_record_fails_the_command(tmp_path, good_record, run_cli, kind):
    path = garble(shutil.copy(good_record, tmp_path / f"{kind}.dat"), kind)
    assert_cli_refuses(run_cli("meas.rectify", path, "--frequency", "4e6"))


def test_missing_file_is_refused(tmp_path, run_cli):
    path = tmp_path / "absent.dat"
    with pytest.raises(WaveformError, match="no such waveform file"):
        rectify.measure_file(path, FREQUENCY)
    assert_cli_refuses(run_cli("meas.rectify", path, "--frequency", "4e6"))


def test_short_record_is_refused(tmp_path, run_cli):
    path = RectifyCase(periods=12).write(tmp_path / "short.dat")
    with pytest.raises(WaveformError, match="shorter than"):
        rectify.measure_file(path, FREQUENCY)
    assert_cli_refuses(run_cli("meas.rectify", path, "--frequency", "4e6"))
    assert rectify.measure_file(path, FREQUENCY, 12)["vcc_v"] == pytest.approx(1.2)


def test_record_as_long_as_the_window_is_accepted(tmp_path):
    path = RectifyCase(periods=20).write(tmp_path / "whole.dat")
    assert rectify.measure_file(path, FREQUENCY)["vcc_v"] == pytest.approx(1.2)


@pytest.mark.parametrize("frequency, periods", [(0.0, 20), (-4e6, 20), (4e6, 0)])
def test_bad_window_settings_are_refused(good_record, capsys, frequency, periods):
    with pytest.raises(ValueError):
        rectify.measure_file(good_record, frequency, periods)
    assert_main_refuses(capsys, good_record, "--frequency", frequency, "--periods", periods)
