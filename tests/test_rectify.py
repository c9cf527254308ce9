# ----------------------------------------------------------------------------
# test_rectify.py  Rectify figures on synthetic full-bridge records
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from cases.waveforms import FREQUENCY, PERIOD, RectifyCase
from meas import rectify
from meas.waveform import WaveformError, split_integral

DELAY_TOL_NS = 0.1


def measure(case, tmp_path, periods=rectify.DEFAULT_PERIODS):
    path = case.write(tmp_path / "rectify.dat")
    return rectify.measure_file(path, FREQUENCY, periods)


# ----------------------------------------------------------------------------
# Power and efficiency
# ----------------------------------------------------------------------------

def test_sine_power_and_efficiency(tmp_path):
    case    = RectifyCase()
    figures = measure(case, tmp_path)

    pin  = case.amplitude * case.pzt_current * math.cos(case.pzt_phase) / 2
    pout = case.vcc ** 2 / case.load

    assert figures["pin_uw"]    == pytest.approx(1e6 * pin, rel=0.01)
    assert figures["pout_uw"]   == pytest.approx(1e6 * pout, rel=0.01)
    assert figures["pload_uw"]  == pytest.approx(1e6 * pout, rel=0.01)
    assert figures["pstore_uw"] == pytest.approx(0.0, abs=1e-3)
    assert figures["pce_pct"]   == pytest.approx(100 * pout / pin, abs=0.5)
    assert figures["vcc_v"]     == pytest.approx(case.vcc, rel=1e-6)

    assert figures["hs_share_pct"]       == pytest.approx(95.0, rel=0.01)
    assert figures["reverse_charge_pct"] == pytest.approx(1.0, rel=0.01)
    assert figures["turnoff_delay_ns"]   == pytest.approx(1.0, abs=DELAY_TOL_NS)
    assert figures["turnon_delay_ns"]    == pytest.approx(2.0, abs=DELAY_TOL_NS)
    assert figures["gate_pulses_max"]    == 1
    assert figures["ctrl_current_ua"]    == pytest.approx(1e6 * sum(case.control.values()),
                                                          abs=0.01)
    assert figures["vmax_device_v"]      == pytest.approx(case.amplitude, abs=1e-3)


def test_dc_and_ac_power(tmp_path):
    case = RectifyCase(offset=0.3, pzt_dc=40e-6, pzt_phase=0.9,
                       ripple=0.05, ripple_phase=0.7, store_dc=5e-6, store_ac=20e-6)
    figures = measure(case, tmp_path)

    pin    = case.offset * case.pzt_dc + case.amplitude * case.pzt_current * math.cos(0.9) / 2
    pload  = (case.vcc ** 2 + case.ripple ** 2 / 2) / case.load
    pstore = case.vcc * case.store_dc + case.ripple * case.store_ac / 2

    assert figures["pin_uw"]    == pytest.approx(1e6 * pin, rel=0.01)
    assert figures["pload_uw"]  == pytest.approx(1e6 * pload, rel=0.01)
    assert figures["pstore_uw"] == pytest.approx(1e6 * pstore, rel=0.01)
    assert figures["pout_uw"]   == pytest.approx(1e6 * (pload + pstore), rel=0.01)
    assert figures["pce_pct"]   == pytest.approx(100 * (pload + pstore) / pin, abs=0.5)
    assert figures["vcc_v"]     == pytest.approx(case.vcc, rel=1e-4)
    assert figures["vmax_device_v"] == pytest.approx(case.amplitude + case.offset, abs=1e-3)


def test_reversed_pzt_current_gives_negative_efficiency(tmp_path):
    figures = measure(RectifyCase(pzt_phase=math.pi), tmp_path)
    assert figures["pin_uw"] < 0
    assert figures["pce_pct"] < 0


# ----------------------------------------------------------------------------
# Reverse charge and high-side share
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("reverse, worst", [
    ({"p": 3.0, "n": 2.0}, 3.0),
    ({"p": 2.0, "n": 3.5}, 3.5),
])
def test_reverse_charge_worst_switch(tmp_path, reverse, worst):
    figures = measure(RectifyCase(reverse_pct=reverse), tmp_path)
    assert figures["reverse_charge_pct"] == pytest.approx(worst, rel=0.01)


@pytest.mark.parametrize("switch, period", [("p", 4), ("n", 4), ("p", 23), ("n", 23)])
def test_reverse_charge_worst_period(tmp_path, switch, period):
    # periods 0 to 3 lie before the 20-period window
    reverse = {"p": 1.0, "n": 1.0, (switch, period): 6.0, ("p", 3): 9.0, ("n", 3): 9.0}
    figures = measure(RectifyCase(reverse_pct=reverse), tmp_path)
    assert figures["reverse_charge_pct"] == pytest.approx(6.0, rel=0.01)


def test_midpoints_cancel_step_to_step_ringing():
    # 50 uA that changes sign at every 0.5 ns step for 20 ns, on top of a
    # 10 ns reverse lobe of 0.1 pC
    time    = np.arange(0, 40e-9, 0.5e-9)
    lobe    = 20e-6 * np.clip(1 - np.abs(time - 10e-9) / 5e-9, 0, None)
    ringing = 50e-6 * (-1.0) ** np.arange(time.size) * (time > 20e-9)
    forward, backward = split_integral(*rectify._midpoints(time, -lobe + ringing))
    assert backward == pytest.approx(0.1e-12, rel=0.03)
    assert forward == pytest.approx(0.0, abs=1e-16)

    # the same record split sample by sample counts the ringing both ways
    forward, backward = split_integral(time, -lobe + ringing)
    assert backward > 0.3e-12


def test_reverse_charge_with_ringing_keeps_its_order(tmp_path):
    ringing = RectifyCase(reverse_pct={"p": 2.0, "n": 1.0}, ringing=50e-6)
    quiet   = RectifyCase(reverse_pct={"p": 2.0, "n": 1.0})
    assert (measure(ringing, tmp_path)["reverse_charge_pct"]
            < 1.3 * measure(quiet, tmp_path)["reverse_charge_pct"])


def test_low_hs_share_has_no_reverse_charge(tmp_path):
    figures = measure(RectifyCase(hs_share=0.4, reverse_pct={"p": 3.0, "n": 3.0}), tmp_path)
    assert figures["hs_share_pct"] == pytest.approx(40.0, rel=0.01)
    assert math.isnan(figures["reverse_charge_pct"])


def test_hs_share_above_half_keeps_reverse_charge(tmp_path):
    figures = measure(RectifyCase(hs_share=0.55, reverse_pct={"p": 3.0, "n": 3.0}), tmp_path)
    assert figures["hs_share_pct"] == pytest.approx(55.0, rel=0.01)
    assert figures["reverse_charge_pct"] == pytest.approx(3.0, rel=0.01)


# ----------------------------------------------------------------------------
# Comparator timing
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("turnoff, worst", [
    ({"p": 5.0, "n": 2.0}, 5.0),
    ({"p": 2.0, "n": 6.0}, 6.0),
    ({"p": 1.0, "n": 1.0, ("p", 4): 7.0, ("p", 3): 9.5}, 7.0),
    ({"p": 1.0, "n": 1.0, ("n", 23): 7.0, ("n", 3): 9.5}, 7.0),
])
def test_turnoff_delay_worst(tmp_path, turnoff, worst):
    figures = measure(RectifyCase(turnoff_ns=turnoff), tmp_path)
    assert figures["turnoff_delay_ns"] == pytest.approx(worst, abs=DELAY_TOL_NS)


@pytest.mark.parametrize("turnoff, worst", [
    ({"p": -3.0, "n": -3.0}, -3.0),
    ({"p": -4.0, "n": 3.0}, 3.0),
    ({"p": -4.0, "n": -1.0}, -1.0),
    ({"p": -1.0, "n": -4.0}, -1.0),
])
def test_turnoff_delay_early_opening_is_signed(tmp_path, turnoff, worst):
    figures = measure(RectifyCase(turnoff_ns=turnoff), tmp_path)
    assert figures["turnoff_delay_ns"] == pytest.approx(worst, abs=DELAY_TOL_NS)


def test_turnoff_delay_ignores_a_tap_kick_at_turn_on(tmp_path):
    # the gate edge pulls the tap below VCC just after turn-on in period 10
    rise, _ = RectifyCase().sense_times("p", 10)
    case    = RectifyCase(turnoff_ns={"p": 4.0, "n": 2.0}, dips=[("sp", rise + 4e-9, 0.5)])
    figures = measure(case, tmp_path)
    assert figures["turnoff_delay_ns"] == pytest.approx(4.0, abs=DELAY_TOL_NS)


@pytest.mark.parametrize("turnon, worst", [
    ({"p": 6.0, "n": 2.0}, 6.0),
    ({"p": 2.0, "n": 4.5}, 4.5),
    ({"p": 2.0, "n": 2.0, ("n", 4): 8.0, ("n", 3): 12.0}, 8.0),
    ({"p": 2.0, "n": 2.0, ("p", 23): 8.0, ("p", 3): 12.0}, 8.0),
])
def test_turnon_delay_worst(tmp_path, turnon, worst):
    figures = measure(RectifyCase(turnon_ns=turnon), tmp_path)
    assert figures["turnon_delay_ns"] == pytest.approx(worst, abs=DELAY_TOL_NS)


# ----------------------------------------------------------------------------
# Gate pulses
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("pulses, most", [
    ({"p": 1, "n": 1, ("p", 10): 2}, 2),
    ({"p": 1, "n": 1, ("p", 6): 2, ("n", 18): 3}, 3),
    ({"p": 1, "n": 1, ("p", 18): 3, ("n", 6): 2}, 3),
    ({"p": 1, "n": 1, ("n", 12): 2, ("p", 2): 5}, 2),
])
def test_gate_pulses_max(tmp_path, pulses, most):
    figures = measure(RectifyCase(pulses=pulses), tmp_path)
    assert figures["gate_pulses_max"] == most


def test_no_gate_pulses(tmp_path):
    figures = measure(RectifyCase(gating=False), tmp_path)
    assert figures["gate_pulses_max"] == 0
    assert math.isnan(figures["turnoff_delay_ns"])
    assert math.isnan(figures["turnon_delay_ns"])
    assert math.isfinite(figures["pce_pct"])


# ----------------------------------------------------------------------------
# Control current and device voltage
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("port, current", [
    ("ivddc", 7.5e-6), ("ivcc", 1.25e-6), ("isp", 0.4e-6), ("isn", 0.65e-6), ("ien", 2.2e-6),
])
def test_control_current_per_port(tmp_path, port, current):
    figures = measure(RectifyCase(control={port: current}), tmp_path)
    assert figures["ctrl_current_ua"] == pytest.approx(1e6 * current, abs=0.01)


@pytest.mark.parametrize("spikes, worst", [
    ([("vb", 6 * PERIOD, 2.3), ("gn", 20 * PERIOD, -0.9)], 2.3),
    ([("vb", 6 * PERIOD, 1.9), ("gn", 20 * PERIOD, -1.3)], 2.5),
    ([("gp", 21 * PERIOD, 2.6), ("sn", 9 * PERIOD, -1.0)], 2.6),
])
def test_vmax_device_worst(tmp_path, spikes, worst):
    # all nodes sit at 0 V or at VCC = 1.2 V at whole periods; the spike in
    # period 2 lies before the window
    case    = RectifyCase(spikes=spikes + [("acp", 2 * PERIOD, 3.5)])
    figures = measure(case, tmp_path)
    assert figures["vmax_device_v"] == pytest.approx(worst, abs=1e-6)


@pytest.mark.parametrize("spikes, worst", [
    ([("acp", 10 * PERIOD, 2.0), ("acn", 14 * PERIOD, 1.7)], 0.8),
    ([("acp", 10 * PERIOD, 1.7), ("acn", 14 * PERIOD, 2.0)], 0.8),
    ([("vcc", 12 * PERIOD, 1.5)], 0.3),
])
def test_well_forward_worst(tmp_path, spikes, worst):
    # at whole periods both AC nodes sit at 0 V and the well at VCC = 1.2 V
    figures = measure(RectifyCase(spikes=spikes), tmp_path)
    assert figures["well_forward_v"] == pytest.approx(worst, abs=1e-6)


def test_well_forward_is_zero_with_the_well_on_top(tmp_path):
    assert measure(RectifyCase(), tmp_path)["well_forward_v"] == pytest.approx(0.0, abs=1e-9)


def test_vmax_device_counts_ground(tmp_path):
    # with the gates idle no core node comes below 0.4 V
    figures = measure(RectifyCase(common=0.4, gating=False), tmp_path)
    assert figures["vmax_device_v"] == pytest.approx(2.0, abs=1e-3)


# ----------------------------------------------------------------------------
# Loss split and crest
# ----------------------------------------------------------------------------

def hs_conduction(case):
    """Conduction loss of both high-side switches without reverse charge.

    Each forward lobe is a half sine from 1/8 to 3/8 of its half period,
    -peak cos(2 phi) against the AC node's A sin(phi) for phi from pi/4 to
    3 pi/4, which integrates to peak (2 sqrt(2) A / 3 - VCC) / omega.
    """
    peak, _ = case.lobes("p")
    return peak * (2 * math.sqrt(2) * case.amplitude / 3 - case.vcc) / math.pi


def control_power(case):
    """Mean power into the control ports of a case without ripple or tap conductance."""
    tap = case.amplitude / math.pi
    volts = {"ivddc": case.vcc + case.headroom, "ivcc": case.vcc, "isp": tap, "isn": tap,
             "ien": case.vcc}
    return sum(volts[port] * current for port, current in case.control.items())


@pytest.mark.parametrize("port, current", [
    ("ivddc", 7.5e-6), ("ivcc", 1.25e-6), ("isp", 0.4e-6), ("isn", 0.65e-6), ("ien", 2.2e-6),
])
def test_loss_ctrl_per_port(tmp_path, port, current):
    # VDDC sits 0.3 V over VCC, and EN, tied to VCC, must not read it
    case    = RectifyCase(control={port: current}, control_ripple=0.0, headroom=0.3)
    figures = measure(case, tmp_path)
    assert figures["loss_ctrl_uw"] == pytest.approx(1e6 * control_power(case), rel=0.01)


def test_loss_ctrl_is_the_mean_of_the_product(tmp_path):
    # SP and SN draw g v while their node conducts: g A^2 / 4 each, against
    # g A^2 / pi^2 from the product of the means, and nothing from a tap read
    # against the other switch's current
    case    = RectifyCase(control={}, control_ripple=0.0, tap_conductance=20e-6)
    figures = measure(case, tmp_path)
    assert figures["loss_ctrl_uw"] == pytest.approx(1e6 * 20e-6 * case.amplitude ** 2 / 2,
                                                    rel=0.01)


def test_loss_ctrl_with_every_port(tmp_path):
    case    = RectifyCase(control_ripple=0.0, headroom=0.2)
    figures = measure(case, tmp_path)
    assert figures["loss_ctrl_uw"] == pytest.approx(1e6 * control_power(case), rel=0.01)


def test_loss_hs_conduction(tmp_path):
    case    = RectifyCase(reverse_pct={"p": 0.0, "n": 0.0})
    figures = measure(case, tmp_path)
    assert hs_conduction(case) > 0
    assert figures["loss_hs_uw"] == pytest.approx(1e6 * hs_conduction(case), rel=0.01)


def test_loss_hs_follows_each_switch_node(tmp_path):
    # 0.3 V more on ACP alone adds 0.3 V times the forward current of ACP's switch
    base    = RectifyCase(reverse_pct={"p": 0.0, "n": 0.0})
    raised  = RectifyCase(reverse_pct={"p": 0.0, "n": 0.0}, offset=0.3)
    forward = base.hs_share * base.vcc / base.load / 2
    rise    = measure(raised, tmp_path)["loss_hs_uw"] - measure(base, tmp_path)["loss_hs_uw"]
    assert rise == pytest.approx(1e6 * 0.3 * forward, rel=0.01)


def test_loss_rest_closes_the_balance(tmp_path):
    case    = RectifyCase(control_ripple=0.0, reverse_pct={"p": 0.0, "n": 0.0})
    figures = measure(case, tmp_path)

    pin  = case.amplitude * case.pzt_current * math.cos(case.pzt_phase) / 2
    pout = case.vcc ** 2 / case.load
    rest = pin - pout - control_power(case) - hs_conduction(case)
    assert figures["loss_rest_uw"] == pytest.approx(1e6 * rest, abs=0.1)
    assert figures["loss_rest_uw"] == pytest.approx(
        figures["pin_uw"] - figures["pout_uw"] - figures["loss_ctrl_uw"] - figures["loss_hs_uw"],
        rel=1e-9)


def test_crest_of_the_sine(tmp_path):
    figures = measure(RectifyCase(), tmp_path)
    assert figures["crest_v"] == pytest.approx(1.6 - 1.2, abs=2e-3)


@pytest.mark.parametrize("spikes, worst", [
    ([("acp", 10 * PERIOD, 2.0), ("acn", 14 * PERIOD, 1.7)], 0.8),
    ([("acp", 10 * PERIOD, 1.7), ("acn", 14 * PERIOD, 2.1)], 0.9),
])
def test_crest_worst_node(tmp_path, spikes, worst):
    # at whole periods both AC nodes sit at 0 V and VCC at 1.2 V; the spike
    # in period 2 lies before the window
    case    = RectifyCase(spikes=spikes + [("acp", 2 * PERIOD, 3.5), ("acn", 2 * PERIOD, 3.5)])
    figures = measure(case, tmp_path)
    assert figures["crest_v"] == pytest.approx(worst, abs=1e-6)


def test_crest_against_vcc_at_the_moment(tmp_path):
    # the ripple puts VCC at 1.25 V at whole periods, 1.2 V on the mean
    case    = RectifyCase(ripple=0.05, ripple_phase=math.pi / 2,
                          spikes=[("acn", 12 * PERIOD, 2.0)])
    figures = measure(case, tmp_path)
    assert figures["crest_v"] == pytest.approx(0.75, abs=1e-6)


@pytest.mark.parametrize("figure, column", [
    ("loss_ctrl_uw", "ien"), ("loss_ctrl_uw", "vddc"), ("loss_hs_uw", "ihsn"),
    ("loss_rest_uw", "ipzt"), ("crest_v", "acn"),
])
def test_loss_and_crest_need_their_columns(tmp_path, run_cli, figure, column):
    path = RectifyCase().write(tmp_path / "rectify.dat", without=(column,))
    with pytest.raises(WaveformError, match=rf"missing column\(s\) {column}$"):
        rectify.measure_file(path, FREQUENCY)
    result = run_cli("meas.rectify", path, "--frequency", "4e6")
    assert result.returncode != 0
    assert f"{figure} = " not in result.stdout


# ----------------------------------------------------------------------------
# Window and settling
# ----------------------------------------------------------------------------

def test_periods_option_narrows_the_window(tmp_path):
    case = RectifyCase(turnoff_ns={"p": 1.0, "n": 1.0, ("p", 10): 7.0})
    assert measure(case, tmp_path)["turnoff_delay_ns"] == pytest.approx(7.0, abs=DELAY_TOL_NS)
    assert measure(case, tmp_path, 8)["turnoff_delay_ns"] == pytest.approx(1.0, abs=DELAY_TOL_NS)


@pytest.mark.parametrize("vcc, pstore, expected", [
    (1.2,   0.5,  True),
    (1.205, 0.0,  True),
    (1.195, 0.0,  True),
    (1.208, 0.0,  False),
    (1.192, 0.0,  False),
    (1.2,   0.72, True),
    (1.2,   0.8,  False),
    (1.2,  -0.8,  False),
    (math.nan, 0.0, False),
])
def test_settled(vcc, pstore, expected):
    figures = {"vcc_v": vcc, "pstore_uw": pstore, "pload_uw": 72.0}
    assert rectify.settled(figures, 1.2) is expected


def test_settled_on_records(tmp_path):
    assert rectify.settled(measure(RectifyCase(), tmp_path), 1.2)
    assert not rectify.settled(measure(RectifyCase(store_dc=5e-6), tmp_path), 1.2)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_cli_prints_every_figure(tmp_path, run_cli, parse_figures):
    path   = RectifyCase().write(tmp_path / "rectify.dat")
    result = run_cli("meas.rectify", path, "--frequency", "4e6")
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""

    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == list(rectify.FIGURES)

    printed  = parse_figures(result.stdout)
    measured = rectify.measure_file(path, FREQUENCY)
    for name in rectify.FIGURES:
        assert printed[name] == pytest.approx(measured[name], rel=1e-9, abs=1e-12)
    assert "gate_pulses_max = 1\n" in result.stdout


def test_cli_periods_and_nan(tmp_path, run_cli, parse_figures):
    path   = RectifyCase(gating=False).write(tmp_path / "rectify.dat")
    result = run_cli("meas.rectify", path, "--frequency", "4e6", "--periods", "8")
    assert result.returncode == 0, result.stderr

    printed = parse_figures(result.stdout)
    assert "turnoff_delay_ns = nan\n" in result.stdout
    assert printed["gate_pulses_max"] == 0
    assert printed["pin_uw"] == pytest.approx(rectify.measure_file(path, FREQUENCY, 8)["pin_uw"],
                                              rel=1e-9)
