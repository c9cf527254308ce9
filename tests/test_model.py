# ----------------------------------------------------------------------------
# test_model.py  Block tables and model records with known figures
# ----------------------------------------------------------------------------

import math

import pytest

from cases.comparator import ComparatorCase
from cases.model_records import PERIOD, record_rows, write_record, write_table
from cases.waveforms import FREQUENCY
from meas import model

DELTA = 0.05


# ----------------------------------------------------------------------------
# Switch resistance
# ----------------------------------------------------------------------------

def test_switch_resistance(tmp_path):
    path  = write_table(tmp_path / "switch.txt", ("vcc", "ihs", "ils"),
                        [(1.0, 1e-3, 2.5e-3), (1.8, 2e-3, 5e-3)])
    table = model.switch_table(path, DELTA)
    assert list(table["r_hs"]) == pytest.approx([50.0, 25.0])
    assert list(table["r_ls"]) == pytest.approx([20.0, 10.0])


def test_switch_current_the_wrong_way_fails(tmp_path):
    path = write_table(tmp_path / "switch.txt", ("vcc", "ihs", "ils"),
                       [(1.0, -1e-3, 2.5e-3), (1.8, -2e-3, 5e-3)])
    with pytest.raises(model.ModelError, match="not positive"):
        model.switch_table(path, DELTA)


# ----------------------------------------------------------------------------
# Passive path
# ----------------------------------------------------------------------------

def passive_rows(vccs, vds):
    return [(vd, vcc, 1e-3 * vcc + vd, 2e-3 * vcc + vd) for vcc in vccs for vd in vds]


def closed_rows(vccs, vds):
    return [(vd, vcc, vd / 50) for vcc in vccs for vd in vds]


def passive_files(folder, vccs, vds, closed_vds=None):
    passive = write_table(folder / "passive.txt", ("vdrop", "vcc", "iin", "iout"),
                          passive_rows(vccs, vds))
    closed  = write_table(folder / "closed.txt", ("vdrop", "vcc", "iclosed"),
                          closed_rows(vccs, closed_vds or vds))
    return passive, closed


def test_passive_grid(tmp_path):
    vccs, vds = [0.0, 0.5, 1.0], [-0.1, 0.0, 0.1, 0.2]
    table = model.passive_table(*passive_files(tmp_path, vccs, vds), vccs, vds)
    assert table["iin"].shape == (3, 4)
    assert table["iin"][2, 3]     == pytest.approx(1e-3 + 0.2)
    assert table["iout"][1, 0]    == pytest.approx(1e-3 - 0.1)
    assert table["iclosed"][0, 3] == pytest.approx(0.2 / 50)


def test_passive_off_grid_fails(tmp_path):
    vccs, vds = [0.0, 0.5, 1.0], [-0.1, 0.0, 0.1, 0.2]
    files = passive_files(tmp_path, vccs, vds, closed_vds=[0.0, 0.1, 0.2, 0.3])
    with pytest.raises(model.ModelError, match="grid"):
        model.passive_table(*files, vccs, vds)
    with pytest.raises(model.ModelError, match="points"):
        model.passive_table(*passive_files(tmp_path, vccs, vds), vccs + [1.5], vds)


# ----------------------------------------------------------------------------
# Control
# ----------------------------------------------------------------------------

PINS = {"isense": 2e-6, "isn": 2e-6, "ivcc": 2.5e-6, "ivddc": 3.5e-6, "ien": 0.0}


def test_control_point(tmp_path):
    case  = ComparatorCase(pins=PINS, turnoff_ns={"last": -3.0})
    point = model.control_point(case.write(tmp_path / "control0.txt"), 1.2, FREQUENCY)
    assert point["timed"] and point["pulses"] == 1
    assert point["qctrl"] == pytest.approx(sum(PINS.values()) * PERIOD / 2, rel=1e-3)
    assert point["bias"]  == pytest.approx((PINS["isense"] + PINS["isn"]) / 2, rel=1e-3)
    assert point["turnon_delay_ns"]  == pytest.approx(6.0, abs=0.05)
    assert point["turnoff_delay_ns"] == pytest.approx(-3.0, abs=0.05)


def test_two_closes_are_timed_as_one_pulse(tmp_path):
    case  = ComparatorCase(pins=PINS, pulses=2)
    point = model.control_point(case.write(tmp_path / "control0.txt"), 1.8, FREQUENCY)
    assert point["timed"] and point["pulses"] == 2
    assert point["turnon_delay_ns"]  == pytest.approx(6.0, abs=0.05)
    assert point["turnoff_delay_ns"] == pytest.approx(4.0, abs=0.05)


def control_points(working):
    points = []
    for vcc, pulses in working:
        points.append({"vcc": vcc, "pulses": pulses, "timed": pulses == 1, "reason": "",
                       "qctrl": 1e-12 * vcc, "turnon_delay_ns": 10.0, "turnoff_delay_ns": -2.0,
                       "trip_offset_mv": 1.0})
    return points


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_working_vcc(order):
    points = control_points([(0.5, 0), (0.7, 1), (1.0, 1), (1.5, 2), (1.8, 1)])[::order]
    table  = model.control_table(points)
    assert table["vmin"] == 0.7
    assert table["double_pulses"] == 1
    assert [row["vcc"] for row in table["rows"]] == [0.7, 1.0, 1.8]
    assert table["rows"][0]["t_off"] == 0.0
    assert table["rows"][0]["opening"] == pytest.approx(1e-3)


def test_late_opening_is_a_delay():
    points = control_points([(1.0, 1), (1.8, 1)])
    points[1] |= {"turnoff_delay_ns": 4.0, "trip_offset_mv": -2.0}
    rows = model.control_table(points)["rows"]
    assert rows[1]["t_off"] == pytest.approx(4e-9) and rows[1]["opening"] == 0.0


def test_a_gap_raises_the_lowest_working_vcc():
    points = control_points([(0.5, 1), (0.7, 0), (1.0, 1), (1.8, 1)])
    assert model.control_table(points)["vmin"] == 1.0


def test_no_switching_at_the_top_fails():
    points = control_points([(1.0, 1), (1.8, 0)])
    with pytest.raises(model.ModelError, match="does not switch"):
        model.control_table(points)


def test_printed_value():
    assert model.printed("cstore = 1.02e-09\n", "cstore") == pytest.approx(1.02e-9)
    with pytest.raises(model.ModelError):
        model.printed("cstore = nan\n", "cstore")
    with pytest.raises(model.ModelError):
        model.printed("nothing here\n", "cstore")


# ----------------------------------------------------------------------------
# Model records
# ----------------------------------------------------------------------------

def test_window_figures(tmp_path):
    rows    = record_rows(30, pin=lambda index: 100e-6 if index >= 10 else 1.0)
    record  = model.read_record(write_record(tmp_path / "run.rec", rows))
    figures = model.window_figures(record, 20)
    assert figures["pce_pct"] == pytest.approx(72.0)
    assert figures["pin_uw"]  == pytest.approx(100.0)
    assert figures["reverse_charge_pct"] == pytest.approx(100 * 0.1 / 15)
    assert figures["gate_pulses"] == 1


def test_window_without_input_power_fails(tmp_path):
    record = model.read_record(write_record(tmp_path / "run.rec", record_rows(20, pin=-1e-6)))
    with pytest.raises(model.ModelError, match="no PCE"):
        model.window_figures(record, 20)
    with pytest.raises(model.ModelError, match="needed"):
        model.window_figures(record, 21)


def test_time_to_level(tmp_path):
    rows   = record_rows(8, vcc_end=lambda index: 0.2 * index)
    record = model.read_record(write_record(tmp_path / "start.rec", rows))
    # 0.8 V at the end of period 5, 1.0 V at the end of period 6
    assert model.time_to(record, 0.9) == pytest.approx(5.5 * PERIOD)
    assert math.isnan(model.time_to(record, 2.0))


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_point(order):
    points = [{"pce_pct": 71.0, "vcc": 1.0}, {"pce_pct": 64.0, "vcc": 1.8}][::order]
    worst, value = model.lowest(points, "pce_pct")
    assert value == 64.0 and worst["vcc"] == 1.8


def test_lowest_of_nothing_or_nan_fails():
    with pytest.raises(model.ModelError):
        model.lowest([], "pce_pct")
    with pytest.raises(model.ModelError):
        model.lowest([{"pce_pct": math.nan}, {"pce_pct": 70.0}], "pce_pct")


@pytest.mark.parametrize("fault", ["missing", "header", "text", "short"])
def test_bad_record_fails(tmp_path, fault):
    path = tmp_path / "run.rec"
    rows = record_rows(3)
    if fault == "header":
        write_record(path, rows, header=model.RECORD_COLUMNS[:-1] + ("pulses",))
    elif fault == "text":
        write_record(path, rows)
        path.write_text(path.read_text().replace("1.200000000e+00", "1.2V", 1))
    elif fault == "short":
        write_record(path, [row[:-1] for row in rows])
    with pytest.raises(model.ModelError):
        model.read_record(path)


def test_bad_table_fails(tmp_path):
    path = write_table(tmp_path / "switch.txt", ("vcc", "ihs"), [(1.0, 1e-3)])
    with pytest.raises(model.ModelError, match="columns"):
        model.switch_table(path, DELTA)
    with pytest.raises(model.ModelError, match="cannot read"):
        model.switch_table(tmp_path / "absent.txt", DELTA)
