# ----------------------------------------------------------------------------
# coldstart_deck.py  Decks and runs of the cold-start bench
# ----------------------------------------------------------------------------

import numpy as np

import drive
from meas.waveform import crossings

COLDSTART_US   = 600
STOP_VCC_V     = 1.0
COLDSTART_WAVE = "coldstart.txt"

REST = {"phase": 0.0, "current": 0.0, "voltage": 0.0}

PLATE_VECTORS = {
    "plate_current": drive.STATE["current"],
    "plate_voltage": drive.STATE["voltage"],
}

# cold-start columns, in the order meas.coldstart reads them
COLDSTART_VECTORS = {
    "vcc":  "v(vcc)",
    "vddc": "v(vddc)",
    "acp":  "v(acp)",
    "acn":  "v(acn)",
    "ihsp": "-xcore:vhp#branch",
    "ihsn": "-xcore:vhn#branch",
}

SimulationError = drive.SimulationError


# ----------------------------------------------------------------------------
# Cold start
# ----------------------------------------------------------------------------

def coldstart(settings, amplitude):
    lets  = "\n".join(f"let {name} = {expression}" for name, expression in COLDSTART_VECTORS.items())
    names = " ".join(COLDSTART_VECTORS)
    return f"""* cold start at {settings['corner']}, drive {amplitude:.6g} V
{drive.placement(settings, amplitude, REST)}
.probe i(xcore:6) i(xcore:7)
.save v(vcc) v(vddc) v(acp) v(acn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
stop when v(vcc) > {STOP_VCC_V}
tran 0.2n {COLDSTART_US}u 0 {drive.STEP_NS}n uic
{lets}
wrdata {COLDSTART_WAVE} {names}
.endc
.end
"""


# ----------------------------------------------------------------------------
# Passive plateau
# ----------------------------------------------------------------------------

def node_columns(nodes):
    """Column names under which the plateau records the inner nodes."""
    return {f"node{number}": f"v({node})" for number, node in enumerate(nodes)}


def plateau(settings, amplitude, state, start_vcc, periods, index, nodes=()):
    """EN on VSS and VCC from start_vcc, written as rectify columns, the plate's state and the inner nodes."""
    # only the window and one period before it are kept
    frequency = settings["frequency"]
    stop      = periods / frequency
    kept      = (periods - drive.WINDOW_PERIODS - 1) / frequency
    vectors   = drive.VECTORS | PLATE_VECTORS | node_columns(nodes)
    lets      = "\n".join(f"let {name} = {expression}" for name, expression in vectors.items())
    names     = " ".join(vectors)
    saves     = "\n".join(f".save v({node})" for node in nodes)
    return f"""* passive plateau transient {index} at {settings['corner']}, drive {amplitude:.6g} V
{drive.placement(settings, amplitude, state, enable="0")}
.ic v(vcc)={start_vcc:.9g}
{drive.carried(state)}
{drive.PROBES}
{saves}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2n {stop:.9g} {kept:.9g} {drive.STEP_NS}n
{lets}
wrdata plateau{index}.txt {names}
.endc
.end
"""


def plate_state(waveform, state, frequency, nodes=()):
    """Plate state and inner nodes at the terminal's last rising zero, with its phase."""
    # A run of whole periods that starts on a rising zero ends on the next,
    # where ngspice's find at= can land just past the record. Take the last
    # rise a quarter period clear of the end instead.
    time  = waveform.time
    rises = crossings(time, waveform["acp"] - waveform["acn"], +1)
    rises = rises[rises <= time[-1] - 0.25 / frequency]
    if not len(rises):
        raise SimulationError(f"{waveform.path}: the terminal never rises through zero")

    moment = rises[-1]
    phase  = (state["phase"] + 360 * frequency * moment) % 360
    columns = node_columns(nodes)
    return {
        "phase":   phase,
        "current": float(np.interp(moment, time, waveform["plate_current"])),
        "voltage": float(np.interp(moment, time, waveform["plate_voltage"])),
        "nodes":   {node: float(np.interp(moment, time, waveform[column]))
                    for column, node in zip(columns, nodes)},
    }
