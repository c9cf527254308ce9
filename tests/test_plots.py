# ----------------------------------------------------------------------------
# test_plots.py  Datasheet plots from small records and values
# ----------------------------------------------------------------------------

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from cases.plots import model_folder, rectify_folder, write_values
from meas.model import SWEEP_COLUMNS

DOC          = Path(__file__).resolve().parent.parent / "doc"
RECORD_PLOTS = ("model_pce_vcc.png", "model_pce_drive.png", "model_coldstart.png")


@pytest.fixture(autouse=True)
def matplotlib_installed():
    """The plot scripts need matplotlib; its absence fails every test here."""
    if importlib.util.find_spec("matplotlib") is None:
        pytest.fail(f"matplotlib is not installed for {sys.executable}; "
                    "the plot scripts need it, and .ci/run installs it with pip", pytrace=False)


def run_script(name, *args):
    return subprocess.run([sys.executable, str(DOC / name), *map(str, args)],
                          capture_output=True, text=True, timeout=120)


def assert_png(path):
    assert path.is_file()
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# ----------------------------------------------------------------------------
# Model record
# ----------------------------------------------------------------------------

def test_record_plots_written(tmp_path):
    model   = model_folder(tmp_path / "model")
    rectify = rectify_folder(tmp_path / "rectify")
    result  = run_script("plot_record.py", model, rectify, tmp_path)
    assert result.returncode == 0, result.stderr
    for name in RECORD_PLOTS:
        assert_png(tmp_path / name)


def test_missing_transistor_folder_fails(tmp_path):
    model   = model_folder(tmp_path / "model")
    rectify = rectify_folder(tmp_path / "rectify", vccs=("1.0", "1.2"))
    result  = run_script("plot_record.py", model, rectify, tmp_path)
    assert result.returncode != 0
    assert "tt_vdd_1.8: no such folder" in result.stderr
    assert not any((tmp_path / name).exists() for name in RECORD_PLOTS)


def test_unfinished_transistor_run_fails(tmp_path):
    model   = model_folder(tmp_path / "model")
    rectify = rectify_folder(tmp_path / "rectify")
    (rectify / "tt_vdd_1.2" / "command.log").write_text("transient 0: drive 1.4 V\n")
    result  = run_script("plot_record.py", model, rectify, tmp_path)
    assert result.returncode != 0
    assert "has not finished" in result.stderr


GARBLED = {
    "header": ("sweep_vcc.txt",   "vcc_v pce_pct\n1.0 79.0\n",                      "columns are not"),
    "field":  ("sweep_drive.txt", " ".join(SWEEP_COLUMNS) + "\n1 1 79 60 48 8 x 1\n", "not a number"),
    "length": ("sweep_vcc.txt",   " ".join(SWEEP_COLUMNS) + "\n1 1 79 60 48\n",       "wrong length"),
    "empty":  ("sweep_drive.txt", " ".join(SWEEP_COLUMNS) + "\n",                     "no data rows"),
    "record": ("coldstart.rec",   "period t vcc\n1 2.5e-7 0.1\n",                    "columns are not"),
}


@pytest.mark.parametrize("garble", GARBLED)
def test_garbled_table_fails(tmp_path, garble):
    name, text, message = GARBLED[garble]
    model   = model_folder(tmp_path / "model")
    rectify = rectify_folder(tmp_path / "rectify")
    (model / name).write_text(text)
    result  = run_script("plot_record.py", model, rectify, tmp_path)
    assert result.returncode != 0
    assert f"{name}: " in result.stderr and message in result.stderr
    assert "Traceback" not in result.stderr


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def test_corner_plot_written(tmp_path):
    output = tmp_path / "corners.png"
    result = run_script("plot_corners.py", write_values(tmp_path / "values.csv"), output)
    assert result.returncode == 0, result.stderr
    assert_png(output)


def test_missing_corner_row_fails(tmp_path):
    values = write_values(tmp_path / "values.csv", skip={("reverse_charge_own_vcc", "ff_hot")})
    result = run_script("plot_corners.py", values, tmp_path / "corners.png")
    assert result.returncode != 0
    assert "no reverse_charge_own_vcc rows for ff_hot" in result.stderr


def test_garbled_values_fail(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row;where;value\nturnoff_delay_own_vcc;tt;-5\n")
    result = run_script("plot_corners.py", values, tmp_path / "corners.png")
    assert result.returncode != 0
    assert "columns are not" in result.stderr
