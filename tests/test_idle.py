# ----------------------------------------------------------------------------
# test_idle.py  Idle figures on synthetic silence and ring-down records
# ----------------------------------------------------------------------------

import math

import pytest

from cases.idle import COPIES, SILENCE_S, RingCase, SilenceCase
from cases.waveforms import garble
from meas import idle
from meas.waveform import WaveformError, read_waveform

BURST = {"instance": "xburst", "plate": "xpzt_burst", "supply": "burst_vcc"}


def measure(case, tmp_path):
    return idle.measure_file(case.write(tmp_path / "silence.txt"))


def ring(case, tmp_path):
    return read_waveform(case.write(tmp_path / "ringdown.txt"))


# ----------------------------------------------------------------------------
# Silence
# ----------------------------------------------------------------------------

def test_mean_current_of_each_copy(tmp_path):
    case    = SilenceCase()
    figures = measure(case, tmp_path)
    for copy in COPIES:
        assert figures[f"{copy}_na"] == pytest.approx(1e9 * case.currents[copy], rel=1e-9)
    assert figures["idle_na"] == pytest.approx(35.0, rel=1e-9)


def test_current_before_the_window_is_left_out(tmp_path):
    # 15 uA until half way would dominate any longer window
    figures = measure(SilenceCase(early=15e-6), tmp_path)
    assert figures["burst_na"] == pytest.approx(20.0, rel=1e-9)


@pytest.mark.parametrize("currents, worst", [
    ((20e-9, 35e-9, 12e-9), 35.0),
    ((12e-9, 35e-9, 20e-9), 35.0),
    ((40e-9, 15e-9, 9e-9), 40.0),
    ((9e-9, 15e-9, 40e-9), 40.0),
])
def test_worst_copy_in_either_order(tmp_path, currents, worst):
    case    = SilenceCase(currents=dict(zip(COPIES, currents)))
    figures = measure(case, tmp_path)
    assert figures["idle_na"] == pytest.approx(worst, rel=1e-9)


def test_latched_microamperes_dominate(tmp_path):
    case    = SilenceCase(currents={"burst": 19.5e-9, "acp_high": 15.4e-6, "acn_high": 15.4e-6})
    figures = measure(case, tmp_path)
    assert figures["idle_na"] == pytest.approx(15400.0, rel=1e-9)
    assert figures["burst_na"] == pytest.approx(19.5, rel=1e-9)


@pytest.mark.parametrize("copy", COPIES)
@pytest.mark.parametrize("node", ["acp", "acn"])
def test_drift_of_any_ac_node(tmp_path, copy, node):
    case    = SilenceCase(drifts={(copy, node): -3e-3})
    figures = measure(case, tmp_path)
    assert figures["idle_drift_mv"] == pytest.approx(3.0, rel=1e-9)
    with pytest.raises(idle.SettleError):
        idle.check_settled(figures)


@pytest.mark.parametrize("drifts", [
    {("burst", "acn"): 0.4e-3, ("acn_high", "acp"): 2.5e-3},
    {("burst", "acn"): 2.5e-3, ("acn_high", "acp"): 0.4e-3},
])
def test_largest_drift_in_either_order(tmp_path, drifts):
    figures = measure(SilenceCase(drifts=drifts), tmp_path)
    assert figures["idle_drift_mv"] == pytest.approx(2.5, rel=1e-9)


def test_settled_nodes_pass(tmp_path):
    figures = measure(SilenceCase(drifts={("acp_high", "acp"): 0.5e-3}), tmp_path)
    assert figures["idle_drift_mv"] == pytest.approx(0.5, rel=1e-9)
    idle.check_settled(figures)


def test_movement_before_the_window_is_no_drift(tmp_path):
    # every AC node falls from 1.2 V before half way
    figures = measure(SilenceCase(), tmp_path)
    assert figures["idle_drift_mv"] == pytest.approx(0.0, abs=1e-9)


def test_undecided_drift_fails():
    with pytest.raises(idle.SettleError):
        idle.check_settled({"idle_drift_mv": math.nan})


def test_record_shorter_than_the_window_is_refused(tmp_path):
    path = SilenceCase().write(tmp_path / "silence.txt")
    with pytest.raises(WaveformError):
        idle.measure_file(path, 1.01 * SILENCE_S)


def test_cli(tmp_path, run_cli, parse_figures):
    case   = SilenceCase()
    result = run_cli("meas.idle", case.write(tmp_path / "silence.txt"))
    assert result.returncode == 0, result.stderr

    printed = parse_figures(result.stdout)
    assert list(printed) == list(idle.FIGURES)
    assert printed["idle_na"] == pytest.approx(case.worst_na(), rel=1e-9)
    assert printed["acn_high_na"] == pytest.approx(12.0, rel=1e-9)


@pytest.mark.parametrize("kind", ["missing_column", "non_numeric", "nan_value", "truncated_row",
                                  "decreasing_time", "header_only", "empty"])
def test_garbled_record_is_refused(tmp_path, capsys, kind):
    path = garble(SilenceCase().write(tmp_path / "silence.txt"), kind)
    with pytest.raises(WaveformError):
        idle.measure_file(path)
    assert idle.main([str(path)]) != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("meas.idle: ")


def test_missing_record_is_refused(tmp_path):
    with pytest.raises(WaveformError):
        idle.measure_file(tmp_path / "silence.txt")


# ----------------------------------------------------------------------------
# Ring-down
# ----------------------------------------------------------------------------

def test_swing_over_the_tail(tmp_path):
    # 5 mV of amplitude until the last microsecond, 0.2 mV in it
    swing = idle.ring_mv(ring(RingCase(), tmp_path), "burst", 1e-6)
    assert swing == pytest.approx(0.4, rel=1e-3)
    idle.check_rung_down(swing)


def test_plate_still_ringing_fails(tmp_path):
    swing = idle.ring_mv(ring(RingCase(late_amplitude=0.8e-3), tmp_path), "burst", 1e-6)
    assert swing == pytest.approx(1.6, rel=1e-3)
    with pytest.raises(idle.SettleError):
        idle.check_rung_down(swing)


def test_state_is_the_last_row_of_the_copy(tmp_path):
    case  = RingCase()
    state = idle.copy_state(ring(case, tmp_path), "burst", **BURST)
    assert set(state) == {"burst_acp", "burst_acn", "xburst.vddc", "xburst.xcore.xcmpp.h"}
    assert state["xburst.xcore.xcmpp.h"] == pytest.approx(case.last("xburst.xcore.xcmpp.h"), abs=1e-12)
    assert state["xburst.xcore.xcmpp.h"] < 0.33 - 5e-3
    assert state["burst_acp"] == pytest.approx(case.last("burst_acp"), abs=1e-12)


@pytest.mark.parametrize("node", ["vdd", "xacp_high.vddc", "burst_en"])
def test_node_outside_the_copy_is_refused(tmp_path, node):
    waveform = ring(RingCase(extra={node: 1.2}), tmp_path)
    with pytest.raises(WaveformError, match=node):
        idle.copy_state(waveform, "burst", **BURST)


def test_state_without_an_ac_node_is_refused(tmp_path):
    waveform = ring(RingCase(dropped=("burst_acn",)), tmp_path)
    with pytest.raises(WaveformError, match="burst_acn"):
        idle.copy_state(waveform, "burst", **BURST)
