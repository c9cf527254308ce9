# ----------------------------------------------------------------------------
# test_sweep.py  Sweep and mismatch pages from small rectify runs
# ----------------------------------------------------------------------------

import math
import struct
import subprocess
import sys
from pathlib import Path

import pytest

from cases.sweeps import figures, mismatch_run, model_folder, sweep_run
from test_plots import matplotlib_installed                      # noqa: F401

DOC = Path(__file__).resolve().parent.parent / "doc"


@pytest.fixture
def generator():
    if str(DOC) not in sys.path:
        sys.path.insert(0, str(DOC))
    import sweep
    return sweep


def run_generator(*args):
    return subprocess.run([sys.executable, str(DOC / "sweep.py"), *map(str, args)],
                          capture_output=True, text=True, timeout=120)


def table_row(page, first):
    """Cells of the table row whose first cell is first."""
    for line in page.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if line.startswith("|") and cells[0] == first:
            return cells
    raise AssertionError(f"no table row {first!r}")


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def three_corners(folder, ss_cold=None, **options):
    """tt, ss_cold and ff_hot at 1.0 and 1.8 V, ss_cold late and reversing at 1.0 V."""
    ss_cold = ss_cold or {1.0: figures(reverse_charge_pct=8.87, turnoff_delay_ns=11.34),
                          1.8: figures()}
    return [sweep_run(folder / "tt", "tt", {1.0: figures(), 1.8: figures()}),
            sweep_run(folder / "ss_cold", "ss_cold", ss_cold, **options),
            sweep_run(folder / "ff_hot", "ff_hot", {1.0: figures(), 1.8: figures(crest_v=0.2)})]


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def test_figures_read_from_values_and_log(tmp_path, generator):
    folder = sweep_run(tmp_path / "tt", "tt", {1.0: figures(pce_pct=77.56),
                                               1.8: figures(gate_pulses_max=2, crest_v=0.201)})
    specs, _ = generator.signoff_config()
    run = generator.read_run(folder, specs)

    assert not run.error
    assert run.corner == "tt"
    assert run.view == "extracted"
    assert run.plain == ("lapzrect_cold", "lapzrect_store")
    assert run.command.startswith("signoff sim signoff/lapzrect.toml rectify --corner tt")
    assert [point.where for point in run.points] == ["tt vdd=1.0", "tt vdd=1.8"]
    assert run.points[0].figures["pce_pct"] == 77.56
    assert run.points[1].figures["gate_pulses_max"] == 2
    assert run.points[1].figures["crest_v"] == 0.201
    assert not run.incomplete()


def test_mismatch_samples_read(tmp_path, generator):
    folder = mismatch_run(tmp_path / "mismatch", "ss_cold", 1.0,
                          [figures(pce_pct=70.0), figures(reverse_charge_pct=6.0)])
    specs, _ = generator.signoff_config()
    run = generator.read_run(folder, specs, sampled=True)

    assert [point.where for point in run.points] == ["ss_cold vdd=1.0 sample 1",
                                                     "ss_cold vdd=1.0 sample 2"]
    assert run.points[0].figures["pce_pct"] == 70.0
    assert run.points[1].figures["reverse_charge_pct"] == 6.0
    assert not run.incomplete()


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

JUDGED = [
    ("pce_pct",            1.0, 65.0,     True),
    ("pce_pct",            1.0, 64.99,    False),
    ("reverse_charge_pct", 1.0, 5.0,      True),
    ("reverse_charge_pct", 1.0, 5.01,     False),
    ("reverse_charge_pct", 1.0, math.inf, False),
    ("turnoff_delay_ns",   1.0, -5.3,     True),
    ("turnoff_delay_ns",   1.0, 10.2,     False),
    ("gate_pulses_max",    1.8, 1,        True),
    ("gate_pulses_max",    1.8, 0,        False),
    ("gate_pulses_max",    1.8, 2,        False),
    ("vmax_device_v",      1.8, 1.95,     True),
    ("vmax_device_v",      1.8, 1.998,    False),
    ("crest_v",            1.5, 0.3,      True),
    ("crest_v",            1.6, 0.12,     True),
    ("crest_v",            1.6, 0.13,     False),
    ("ctrl_current_ua",    1.2, 15.0,     True),
    ("ctrl_current_ua",    1.2, 15.1,     False),
]


@pytest.mark.parametrize("name, vcc, value, met", JUDGED)
def test_limit_judgement(generator, name, vcc, value, met):
    point = generator.Point(f"tt vdd={vcc}", vcc, figures={**figures(), name: value})
    assert [figure.name for figure in point.misses()] == ([] if met else [name])
    assert not point.lacking()


def test_unmeasured_figure_lacks(generator):
    point = generator.Point("tt vdd=1.0", 1.0, figures={**figures(), "turnoff_delay_ns": math.nan})
    assert [figure.name for figure in point.lacking()] == ["turnoff_delay_ns"]
    assert not point.misses()


# ----------------------------------------------------------------------------
# Sweep page
# ----------------------------------------------------------------------------

def test_sweep_page_written(tmp_path):
    runs   = three_corners(tmp_path)
    result = run_generator("sweep", *runs, "--output", tmp_path)
    assert result.returncode == 0, result.stderr

    page = (tmp_path / "sweep.md").read_text()
    assert page.startswith("<!-- Generated by doc/sweep.py sweep from ")
    for run in runs:
        assert (run / "command.txt").read_text().strip() in page
    assert page.count("The figures come from the extracted core (lapzrect_core)") == 3
    assert table_row(page, "1.0")[1:3] == ["78.0 met", "1.50 met"]
    assert ("- ss_cold, VCC 1.0 V: reverse charge 8.87 % (at most 5 %), "
            "turn-off delay 11.34 ns (at most 10 ns)") in page
    assert "- ff_hot, VCC 1.8 V: AC crest over VCC 0.200 V (at most 0.12 V from VCC 1.6 V)" in page
    assert "- tt," not in page
    assert png_size(tmp_path / "sweep.png") == (800, 500)


def test_clean_sweep_says_so(tmp_path):
    runs   = [sweep_run(tmp_path / corner, corner, {1.0: figures(), 1.8: figures()})
              for corner in ("tt", "ss_cold", "ff_hot")]
    result = run_generator("sweep", *runs, "--output", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "Every point meets every limit." in (tmp_path / "sweep.md").read_text()


def test_missing_point_fails_after_writing(tmp_path):
    runs   = three_corners(tmp_path, skip=(1.8,))
    result = run_generator("sweep", *runs, "--output", tmp_path)
    assert result.returncode != 0
    assert "ss_cold vdd=1.8 has no figures" in result.stderr
    page = (tmp_path / "sweep.md").read_text()
    assert "- ss_cold, VCC 1.8 V: no figures" in page
    assert "## 2. tt" in page and "## 4. ff_hot" in page


def test_missing_values_fails_and_keeps_other_corners(tmp_path):
    runs = three_corners(tmp_path)
    (runs[1] / "spec" / "values.csv").unlink()
    result = run_generator("sweep", *runs, "--output", tmp_path)
    assert result.returncode != 0
    assert "ss_cold/spec/values.csv: cannot read" in result.stderr
    page = (tmp_path / "sweep.md").read_text()
    assert "- ss_cold, VCC 1.0 V: no figures" in page
    assert "- ss_cold, VCC 1.8 V: no figures" in page
    assert table_row(page, "1.8")[1] == "78.0 met"


def garble_columns(run):
    (run / "spec" / "values.csv").write_text("row;where;value\npce;ss_cold vdd=1.0;80\n")


def garble_value(run):
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace(",78.0,%", ",x,%", 1))


def garble_disagreement(run):
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("pce_own_vcc,ss_cold vdd=1.0,78.0",
                                                 "pce_own_vcc,ss_cold vdd=1.0,77.0"))


def garble_unit(run):
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace(",9.0,uA,", ",9.0,mA,"))


def drop_log(run):
    (run / "spec" / "rectify" / "ss_cold_vdd_1.8" / "command.log").unlink()


def garble_log(run):
    log = run / "spec" / "rectify" / "ss_cold_vdd_1.8" / "command.log"
    log.write_text(log.read_text().replace("crest_v = 0.05", "crest_v = high"))


def drop_command(run):
    (run / "command.txt").unlink()


def garble_command(run):
    (run / "command.txt").write_text("signoff sim signoff/lapzrect.toml rectify --samples 0\n")


GARBLED = {
    "columns":      (garble_columns,      "columns are not"),
    "value":        (garble_value,        "is 'x', not a number"),
    "disagreement": (garble_disagreement, "rows of pce_pct disagree"),
    "unit":         (garble_unit,         "active_current is in 'mA'"),
    "no log":       (drop_log,            "command.log: cannot read"),
    "log value":    (garble_log,          "crest_v is 'high', not a number"),
    "no command":   (drop_command,        "command.txt: cannot read"),
    "command":      (garble_command,      "no single --corner"),
}


@pytest.mark.parametrize("garble", GARBLED)
def test_garbled_run_fails(tmp_path, garble):
    change, message = GARBLED[garble]
    runs = three_corners(tmp_path)
    change(runs[1])
    result = run_generator("sweep", *runs, "--output", tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert "Traceback" not in result.stderr
    assert "## 2. tt" in (tmp_path / "sweep.md").read_text()


def test_schematic_run_named(tmp_path):
    run    = sweep_run(tmp_path / "tt", "tt", {1.0: figures()}, view="schematic")
    result = run_generator("sweep", run, "--output", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "The figures come from the schematic core" in (tmp_path / "sweep.md").read_text()


# ----------------------------------------------------------------------------
# Model curve
# ----------------------------------------------------------------------------

def test_model_curve_named(tmp_path):
    model  = model_folder(tmp_path / "model")
    runs   = three_corners(tmp_path)
    result = run_generator("sweep", "--model", model, *runs, "--output", tmp_path)
    assert result.returncode == 0, result.stderr
    assert f"model's PCE at tt from `{model / 'sweep_vcc.txt'}`" in (tmp_path / "sweep.md").read_text()


def no_sweep(model):
    (model / "sweep_vcc.txt").unlink()


def garbled_sweep(model):
    (model / "sweep_vcc.txt").write_text("vcc_v pce_pct\n1.0 79.0\n")


def other_corner(model):
    (model / "header.spice").write_text("* ss_cold\n")


def no_header(model):
    (model / "header.spice").unlink()


MODEL_FAULTS = {
    "no sweep":     (no_sweep,      "sweep_vcc.txt: cannot read"),
    "garbled":      (garbled_sweep, "sweep_vcc.txt: columns are not"),
    "other corner": (other_corner,  "the model record is not at tt"),
    "no header":    (no_header,     "header.spice: cannot read"),
}


@pytest.mark.parametrize("fault", MODEL_FAULTS)
def test_unreadable_model_fails_before_writing(tmp_path, fault):
    change, message = MODEL_FAULTS[fault]
    model = model_folder(tmp_path / "model")
    change(model)
    runs   = three_corners(tmp_path)
    result = run_generator("sweep", "--model", model, *runs, "--output", tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "sweep.md").exists() and not (tmp_path / "sweep.png").exists()


# ----------------------------------------------------------------------------
# Mismatch page
# ----------------------------------------------------------------------------

CHARGE_FIRST = [figures(reverse_charge_pct=7.0, turnoff_delay_ns=9.0),
                figures(reverse_charge_pct=6.0, turnoff_delay_ns=10.5)]


@pytest.mark.parametrize("order", ["charge first", "delay first"])
def test_mismatch_worst_per_figure(tmp_path, generator, order):
    samples = CHARGE_FIRST if order == "charge first" else CHARGE_FIRST[::-1]
    charge_sample, delay_sample = (1, 2) if order == "charge first" else (2, 1)
    folder  = mismatch_run(tmp_path / "mismatch", "ss_cold", 1.0, samples + [figures()])
    specs, _ = generator.signoff_config()
    run = generator.read_run(folder, specs, sampled=True)

    point, value = generator.worst(run.points, "reverse_charge_pct")
    assert (point.sample, value) == (charge_sample, 7.0)
    point, value = generator.worst(run.points, "turnoff_delay_ns")
    assert (point.sample, value) == (delay_sample, 10.5)

    result = run_generator("mismatch", folder, "--output", tmp_path)
    assert result.returncode == 0, result.stderr
    page = (tmp_path / "mismatch.md").read_text()
    assert table_row(page, "Reverse charge (%)")[1:4] == ["at most 5 %", "7.00", str(charge_sample)]
    assert table_row(page, "Turn-off delay (ns)")[1:4] == ["at most 10 ns", "10.50", str(delay_sample)]
    assert table_row(page, "Turn-off delay (ns)")[-1] == "**missed**"
    assert f"- sample {charge_sample}: reverse charge 7.00 % (at most 5 %)" in page
    assert f"- sample {delay_sample}: reverse charge 6.00 % (at most 5 %), " \
           f"turn-off delay 10.50 ns (at most 10 ns)" in page


def test_mismatch_page_names_run(tmp_path):
    folder = mismatch_run(tmp_path / "mismatch", "ss_cold", 1.0, [figures(), figures()])
    result = run_generator("mismatch", folder, "--output", tmp_path)
    assert result.returncode == 0, result.stderr
    page = (tmp_path / "mismatch.md").read_text()
    assert page.startswith("<!-- Generated by doc/sweep.py mismatch from ")
    assert (folder / "command.txt").read_text().strip() in page
    assert "The figures come from the extracted core (lapzrect_core)" in page
    assert "Every sample meets every limit." in page


def test_unbounded_reverse_charge_is_worst(tmp_path):
    samples = [figures(reverse_charge_pct=7.0), figures(reverse_charge_pct=math.inf)]
    folder  = mismatch_run(tmp_path / "mismatch", "ss_cold", 1.0, samples)
    result  = run_generator("mismatch", folder, "--output", tmp_path)
    assert result.returncode == 0, result.stderr
    row = table_row((tmp_path / "mismatch.md").read_text(), "Reverse charge (%)")
    assert row[2:4] == ["inf", "2"] and row[-1] == "**missed**"


def test_mismatch_missing_sample_fails(tmp_path):
    folder = mismatch_run(tmp_path / "mismatch", "ss_cold", 1.0, [figures(), figures()])
    (folder / "spec" / "rectify" / "ss_cold_vdd_1.0_sample_2" / "command.log").unlink()
    result = run_generator("mismatch", folder, "--output", tmp_path)
    assert result.returncode != 0
    assert "ss_cold vdd=1.0 sample 2 has no figures" in result.stderr
    page = (tmp_path / "mismatch.md").read_text()
    assert "- sample 2: no reverse charge, turn-off delay, gate pulses" in page
    assert "ss_cold_vdd_1.0_sample_2/command.log: cannot read" in page
    assert table_row(page, "2")[1:3] == ["78.0 met", "**none**"]


def test_mismatch_garbled_values_fail(tmp_path):
    folder = mismatch_run(tmp_path / "mismatch", "ss_cold", 1.0, [figures(), figures()])
    (folder / "spec" / "values.csv").write_text("row,where\n")
    result = run_generator("mismatch", folder, "--output", tmp_path)
    assert result.returncode != 0
    assert "columns are not" in result.stderr
