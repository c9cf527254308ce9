# ----------------------------------------------------------------------------
# test_model_sim.py  Known answers of the real-valued model under Icarus
# ----------------------------------------------------------------------------

import math
import shutil
import subprocess
from pathlib import Path

import pytest

from meas.model import RECORD_COLUMNS

REPO    = Path(__file__).resolve().parent.parent
CASES   = REPO / "tests" / "cases" / "model"
SOURCES = (REPO / "model" / "lapzrect_model.sv", REPO / "model" / "lapzrect_tb.sv")

# plate of bench/pzt_bvd.spice
FREQUENCY = 4e6
C0        = 15.64e-12
RM        = 456.6
LM        = 0.3941e-3
CM        = 4.018e-12

RLOAD  = 20e3
CSTORE = 1e-9

# drive that holds VCC near 1.2 V through the ideal switches
IDEAL_AMPLITUDE = 1.385
SETTLED_PERIODS = 24


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    """The model compiled with iverilog; a missing Icarus fails every test here."""
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"Icarus Verilog is not installed ({' and '.join(missing)} not on PATH); "
                    ".ci/run installs it with apt-get", pytrace=False)
    image = tmp_path_factory.mktemp("model") / "lapzrect.vvp"
    done  = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, SOURCES)],
                           capture_output=True, text=True, timeout=120)
    return image, done


@pytest.fixture
def simulate(compiled, tmp_path):
    """Run one chunk, returning the finished process and its record path."""
    image, build = compiled
    assert build.returncode == 0, build.stderr
    runs = []

    def run(scalars, control, passive, amplitude, periods, **options):
        record = tmp_path / f"run{len(runs)}.rec"
        runs.append(record)
        args = ["vvp", "-n", str(image),
                f"+scalars={CASES / scalars}", f"+control={CASES / control}",
                f"+passive={CASES / passive}", f"+amplitude={amplitude}",
                f"+periods={periods}", f"+record={record}"]
        args += [f"+{name}={value}" for name, value in options.items()]
        return subprocess.run(args, capture_output=True, text=True, timeout=120), record
    return run


def read_record(path):
    lines = path.read_text().splitlines()
    names = lines[0].split()
    rows  = [[float(value) for value in line.split()] for line in lines[1:]]
    return [dict(zip(names, row)) for row in rows]


def read_state(path):
    names, values = path.read_text().splitlines()
    return dict(zip(names.split(), map(float, values.split())))


def finished(done):
    assert done.returncode == 0, done.stdout + done.stderr
    assert "model:" in done.stdout


# ----------------------------------------------------------------------------
# Build and record
# ----------------------------------------------------------------------------

def test_compiles_without_warnings(compiled):
    _, build = compiled
    assert build.returncode == 0
    assert build.stdout == "" and build.stderr == ""


def test_record_columns(simulate):
    done, record = simulate("plate_chip.txt", "control_chip.txt", "passive_chip.txt", 1.0, 2)
    finished(done)
    lines = record.read_text().splitlines()
    assert tuple(lines[0].split()) == RECORD_COLUMNS
    assert len(lines) == 3
    rows = read_record(record)
    assert [row["period"] for row in rows] == [1, 2]
    assert rows[-1]["t"] == pytest.approx(2 / FREQUENCY, rel=1e-9)


# ----------------------------------------------------------------------------
# Open terminal and store decay
# ----------------------------------------------------------------------------

def test_open_terminal_matches_the_phasor(simulate, tmp_path):
    # settled after about 12 time constants 2 Lm / Rm
    amplitude = 2.0
    state     = tmp_path / "open.state"
    done, record = simulate("plate_open.txt", "control_ideal.txt", "passive_zero.txt",
                            amplitude, 80, state_out=state)
    finished(done)
    assert all(row["pin"] == 0.0 for row in read_record(record))

    omega     = 2 * math.pi * FREQUENCY
    reactance = omega * LM - 1 / (omega * CM) - 1 / (omega * C0)
    current   = amplitude / math.hypot(RM, reactance)
    terminal  = current / (omega * C0)

    # sinusoids in quadrature, i through C0 against v and through Cm against vcm
    end = read_state(state)
    assert math.hypot(end["v"], end["i"] / (omega * C0)) == pytest.approx(terminal, rel=0.01)
    assert math.hypot(end["i"], omega * CM * end["vcm"]) == pytest.approx(current, rel=0.01)


def test_store_decays_into_the_load(simulate):
    done, record = simulate("plate_decay.txt", "control_ideal.txt", "passive_zero.txt",
                            0.0, 20, vcc0=1.2)
    finished(done)
    for row in read_record(record):
        assert row["vcc_end"] == pytest.approx(1.2 * math.exp(-row["t"] / (RLOAD * CSTORE)),
                                               rel=1e-3)
        assert row["pin"] == 0.0
        assert row["pulses_p"] == row["pulses_n"] == 0
        assert row["pload"] == pytest.approx(row["vcc_mean"] ** 2 / RLOAD, rel=1e-3)
        assert row["pstore"] == pytest.approx(-row["pload"], rel=1e-6)


# ----------------------------------------------------------------------------
# Ideal switches
# ----------------------------------------------------------------------------

def test_ideal_switch_passes_the_power(simulate):
    done, record = simulate("plate_ideal.txt", "control_ideal.txt", "passive_ideal.txt",
                            IDEAL_AMPLITUDE, SETTLED_PERIODS + 8, vcc0=1.2)
    finished(done)
    for row in read_record(record)[SETTLED_PERIODS:]:
        assert row["pin"] > 0 and row["pout"] > 0
        assert row["pout"] / row["pin"] > 0.97
        assert row["pulses_p"] == row["pulses_n"] == 1
        assert row["vcc_end"] == pytest.approx(1.2, abs=0.05)
        # the switch opens at the first step boundary after the crossing
        assert row["qrev"] < 0.01 * row["qfwd"]


def test_control_current(simulate):
    done, record = simulate("plate_ideal.txt", "control_qctrl.txt", "passive_ideal.txt",
                            IDEAL_AMPLITUDE, 8, vcc0=1.2)
    finished(done)
    for row in read_record(record):
        assert row["ictrl"] == pytest.approx(2 * FREQUENCY * 2.5e-12, rel=1e-9)
        assert row["pout"] == pytest.approx(row["pload"] + row["pstore"], rel=1e-9)


# ----------------------------------------------------------------------------
# Continuation
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("control", ["control_chip.txt", "control_late_off.txt"])
def test_chained_chunks_repeat_one_run(simulate, tmp_path, control):
    chunk  = 12
    inputs = ("plate_chip.txt", control, "passive_chip.txt", 1.8)
    middle = tmp_path / "middle.state"

    done, whole = simulate(*inputs, 2 * chunk)
    finished(done)
    done, _ = simulate(*inputs, chunk, state_out=middle)
    finished(done)
    done, second = simulate(*inputs, chunk, state_in=middle)
    finished(done)

    # the late turn-off leaves a switch closed and its opening pending
    state = read_state(middle)
    if control == "control_late_off.txt":
        assert state["closed_n"] == 1 and state["open_pending_n"] == 1

    joined, single = read_record(second)[-1], read_record(whole)[-1]
    assert joined["period"] == single["period"] == 2 * chunk
    assert joined["vcc_end"] == pytest.approx(single["vcc_end"], rel=1e-9)
    assert joined["pin"] == pytest.approx(single["pin"], rel=1e-9)


# ----------------------------------------------------------------------------
# Malformed input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("scalars, control, message", [
    ("plate_no_vmin.txt", "control_chip.txt", "scalar vmin is missing"),
    ("plate_chip.txt", "control_descending.txt", "vcc is not strictly ascending"),
])
def test_malformed_input_stops_the_run(simulate, scalars, control, message):
    done, record = simulate(scalars, control, "passive_chip.txt", 1.0, 1)
    assert done.returncode != 0
    assert message in done.stdout + done.stderr
    assert not record.exists()


def test_malformed_number_in_a_plusarg(simulate):
    done, _ = simulate("plate_chip.txt", "control_chip.txt", "passive_chip.txt", "1.5V", 1)
    assert done.returncode != 0
    assert "+amplitude=1.5V is not a number" in done.stdout + done.stderr
