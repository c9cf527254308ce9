# ----------------------------------------------------------------------------
# drive.py  Drive search that settles VCC at its target
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import rectify                       # noqa: E402
from meas.waveform import WaveformError        # noqa: E402

FAILURES = (WaveformError, OSError, ValueError)

MAX_TRANSIENTS  = 6
PERIODS         = 72
CARRIED_PERIODS = 40
WINDOW_PERIODS  = 20
TAIL_PERIODS    = 4
STEP_NS         = 0.5
PULSELESS_STEP  = 1.15
COLLAPSED_SHARE = 0.8
FIRST_GUESS_PCE = 0.75
CLAMP_DROP      = 0.1
FIRST_KICK      = 0.5

VECTORS = {
    "acp":    "v(acp)",
    "acn":    "v(acn)",
    "sp":     "v(acp)",
    "sn":     "v(acn)",
    "vcc":    "v(vcc)",
    "vddc":   "v(vddc)",
    "gp":     "v(gp)",
    "gn":     "v(gn)",
    "vb":     "v(vddc)",
    "ipzt":   "-xpzt:acp#branch",
    "iload":  "rload#branch",
    "istore": "xstore:vcc#branch",
    "ihsp":   "-xcore:vhp#branch",
    "ihsn":   "-xcore:vhn#branch",
    "ivddc":  "xcore:vddc#branch",
    "ivcc":   "xcore:vcc#branch",
    "isp":    "xcore:sp#branch",
    "isn":    "xcore:sn#branch",
    "ien":    "xcore:en#branch",
}

# plate state, taken where the terminal voltage last rose through zero
STATE = {
    "current": "-v.xpzt.vdrv#branch",
    "voltage": "v(xpzt.m2) - v(acp)",
}


FAILED = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small|no such command|"
                    r"Unable to open|^Undefined parameter")


class SimulationError(Exception):
    pass


class SearchError(SimulationError):
    pass


# ----------------------------------------------------------------------------
# Plate
# ----------------------------------------------------------------------------

def plate():
    """C0, Rm, Lm and Cm as the BVD model file states them."""
    text   = (ROOT / "bench" / "pzt_bvd.spice").read_text()
    values = {}
    for name in ("C0", "RM", "LM", "CM"):
        match = re.search(rf"(?m)^{name}\s+\S+\s+\S+\s+([0-9.eE+-]+)([pnumk]?)\s*$", text)
        if not match:
            raise SearchError(f"bench/pzt_bvd.spice has no value for {name}")
        scale = {"": 1, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}[match[2]]
        values[name] = float(match[1]) * scale
    return values


def motional_current(vcc, rload, frequency, bvd):
    """Amplitude of the sine that swings C0 between the clamps and carries the load charge."""
    charge = 2 * bvd["C0"] * (vcc + CLAMP_DROP) + vcc / rload / (2 * frequency)
    return charge * math.pi * frequency


def first_drive(vcc, rload, frequency, bvd):
    """Drive amplitude and plate state at t = 0 from the clamped terminal of an ideal bridge.

    The motional current, a sine, swings C0 from one clamp to the other and
    carries the load charge every half cycle. The clamp sits CLAMP_DROP above
    VCC for the switch and passive drops. The terminal is a cosine ramp over
    the angle theta and flat after it, and the drive supplies the phasor sum
    of that wave's fundamental and the drop on Rm, with the in-phase part
    raised where it falls short of the load power at FIRST_GUESS_PCE. The
    drive starts at phase 0, so the current starts at minus the drive's
    phase advance on it, and Cm holds its integral.
    """
    omega    = 2 * math.pi * frequency
    clamp    = vcc + CLAMP_DROP
    swing    = 2 * bvd["C0"] * clamp
    motional = motional_current(vcc, rload, frequency, bvd)
    theta    = math.acos(max(-1.0, 1 - swing * omega / motional))

    # fundamental of the half wave, midpoint sums over 2000 slices
    slices = 2000
    sine = cosine = 0.0
    for index in range(slices):
        angle = math.pi * (index + 0.5) / slices
        if angle < theta:
            level = -clamp + motional / (omega * bvd["C0"]) * (1 - math.cos(angle))
        else:
            level = clamp
        sine   += level * math.sin(angle)
        cosine += level * math.cos(angle)
    sine   *= 2 / slices
    cosine *= 2 / slices

    power   = vcc * vcc / rload / FIRST_GUESS_PCE
    inphase = motional * bvd["RM"] + max(sine, 2 * power / motional)
    advance = math.atan2(cosine, inphase)
    state   = {"phase":   0.0,
               "current": motional * math.sin(-advance),
               "voltage": -motional / (omega * bvd["CM"]) * math.cos(-advance)}
    return math.hypot(inphase, cosine), state


def first_amplitude(vcc, rload, frequency, bvd):
    return first_drive(vcc, rload, frequency, bvd)[0]


def amplitude_slope(vcc, rload, frequency, bvd):
    """dA/dVCC of the first drive, the secant's step while it has one point."""
    rise = (first_amplitude(1.01 * vcc, rload, frequency, bvd)
            - first_amplitude(vcc, rload, frequency, bvd))
    return rise / (0.01 * vcc)


# ----------------------------------------------------------------------------
# One transient
# ----------------------------------------------------------------------------

def top_level(enable):
    """Body of the lapzrect subcircuit, placed at the deck's top level.

    The port probes need the core as a top-level instance, so the body is
    lifted out of ip/lapzrect.spice with its ports renamed, never rewritten.
    """
    text  = (ROOT / "ip" / "lapzrect.spice").read_text()
    match = re.search(r"(?ims)^\.subckt\s+lapzrect\s+([^\n]*)\n(.*?)^\.ends", text)
    if not match:
        raise SearchError("ip/lapzrect.spice has no lapzrect subcircuit")
    ports = match[1].split()
    nets  = {"ACP": "acp", "ACN": "acn", "VCC": "vcc", "VSS": "0", "EN": enable}
    if sorted(ports) != sorted(nets):
        raise SearchError(f"lapzrect has ports {' '.join(ports)}, not {' '.join(nets)}")

    lines = []
    for line in match[2].splitlines():
        if line.strip() and not line.lstrip().startswith("*"):
            lines.append(" ".join(nets.get(word.upper(), word) for word in line.split()))
    return "\n".join(lines)


def placement(settings, amplitude, state, enable="vcc", envelope=""):
    """Plate, rectifier body, store and load at top level, EN on the given net.

    envelope holds further plate parameters, such as the drive's ramp.
    """
    return f""".include "{settings['header']}"
.include "{settings['netlist']}"
.include "{ROOT / 'bench' / 'pzt_bvd.spice'}"

xpzt   acp acn pzt_bvd amplitude={amplitude:.9g} frequency={settings['frequency']:.9g}
+      phase={state['phase']:.9g} current={state['current']:.9g} voltage={state['voltage']:.9g}
+      kick={state.get('kick', 0.0):.9g} {envelope}
{top_level(enable)}
xstore vcc 0 lapzrect_store
rload  vcc 0 {settings['rload']:.9g}

* Plain trapezoidal steps ring in the store's current from one step to the
* next and fake charge in both directions, and Gear's currents integrate to
* 2.5% of the load charge off the store's own. A damped trapezoidal rule
* (xmu 0.45) has neither fault.
.option method=trap xmu=0.45
"""


PROBES = """.probe i(xcore:3) i(xcore:4) i(xcore:5) i(xcore:6) i(xcore:7) i(xcore:8) i(xcore:10)
.probe i(xpzt:1) i(xstore:1) i(rload)
.save v(acp) v(acn) v(vcc) v(vddc) v(gp) v(gn) v(xpzt.m2) v.xpzt.vdrv#branch"""


def circuit_nodes(settings):
    """Inner nodes of the rectifier, read from an operating point of the placed deck."""
    text  = run(settings["folder"], "nodes", f"""* rectifier nodes at {settings['corner']}
{placement(settings, 0.0, {"phase": 0.0, "current": 0.0, "voltage": 0.0})}

.control
set num_threads=1
op
print all
.endc
.end
""")
    names = re.findall(r"(?m)^(x[^\s=#]*\.[^\s=#]+)\s*=", text)
    nodes = sorted({name for name in names if not name.startswith("xpzt.")})
    if not nodes:
        raise SearchError("the operating point lists no inner node of the rectifier")
    return nodes


def carried(state):
    """.ic lines for the inner nodes that the previous transient left."""
    pairs = [f"v({node})={value:.9g}" for node, value in state.get("nodes", {}).items()]
    return "\n".join(".ic " + " ".join(pairs[start:start + 4]) for start in range(0, len(pairs), 4))


def deck(settings, amplitude, state, periods, index, nodes=()):
    # only the window and one period before it are kept
    frequency = settings["frequency"]
    stop      = periods / frequency
    names     = " ".join(VECTORS)
    lets      = "\n".join(f"let {name} = {expression}" for name, expression in VECTORS.items())
    saves     = "\n".join(f".save v({node})" for node in nodes)
    finds     = "\n".join(f"meas tran carry{number} find v({node}) at=state_time"
                          for number, node in enumerate(nodes))
    return f"""* rectify transient {index} at {settings['corner']}, drive {amplitude:.6g} V
{placement(settings, amplitude, state)}
.ic v(vcc)={settings['vdd']:.9g}
{carried(state)}
{PROBES}
{saves}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2n {stop:.9g} {(periods - WINDOW_PERIODS - 1) / frequency:.9g} {STEP_NS}n
{lets}
wrdata wave{index}.txt {names}
let current = {STATE['current']}
let voltage = {STATE['voltage']}
let terminal = v(acp) - v(acn)
meas tran state_time when terminal=0 rise=last from={stop - 2 / frequency:.9g} to={stop - 0.25 / frequency:.9g}
meas tran state_current find current at=state_time
meas tran state_voltage find voltage at=state_time
{finds}
.endc
.end
"""


def run(folder, stem, text):
    """Run one deck in the corner's folder and return its log; any ngspice failure raises."""
    deck = folder / f"{stem}.sp"
    log  = folder / f"{stem}.log"
    deck.write_text(text)
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT)
    text     = log.read_text(errors="replace")
    failures = [line.strip() for line in text.splitlines() if FAILED.search(line)]
    if done.returncode != 0 or failures:
        reason = failures[0] if failures else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {deck.name}: {reason}")
    return text


def simulate(settings, amplitude, state, periods, index, nodes=()):
    folder = settings["folder"]
    log    = folder / f"rectify{index}.log"
    text   = run(folder, f"rectify{index}", deck(settings, amplitude, state, periods, index, nodes))

    figures = rectify.measure_file(folder / f"wave{index}.txt", settings["frequency"], WINDOW_PERIODS)
    tail    = rectify.measure_file(folder / f"wave{index}.txt", settings["frequency"], TAIL_PERIODS)
    found = {name: float(value) for name, value in re.findall(r"(?m)^state_(time|current|voltage)\s*=\s*(\S+)", text)}
    if set(found) != {"time", "current", "voltage"}:
        raise SearchError(f"{log.name} lacks the plate's state at its last zero crossing")
    phase = (state["phase"] + 360 * settings["frequency"] * found.pop("time")) % 360

    values = dict(re.findall(r"(?m)^carry(\d+)\s*=\s*(\S+)", text))
    if len(values) != len(nodes):
        raise SearchError(f"{log.name} lacks the state of {len(nodes) - len(values)} inner node(s)")
    carry = {node: float(values[str(number)]) for number, node in enumerate(nodes)}
    return figures, tail["vcc_v"], found | {"phase": phase, "nodes": carry}


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def next_amplitude(active, passive, target, slope):
    """Secant on the active points, kept above the highest passive one."""
    if not active:
        return passive[-1] * PULSELESS_STEP

    amplitude, vcc = active[-1]
    if len(active) >= 2 and active[-1][1] != active[-2][1]:
        (previous, previous_vcc) = active[-2]
        step = amplitude - (vcc - target) * (amplitude - previous) / (vcc - previous_vcc)
    else:
        step = amplitude + (target - vcc) * slope
    step = min(max(step, 0.5 * amplitude), 2.0 * amplitude)

    floor = max(passive, default=0.0)
    if step <= floor:
        # the secant fell off the active branch, so bisect toward it
        step = 0.5 * (floor + min(point[0] for point in active))
    return step


def search(settings):
    bvd       = plate()
    target    = settings["vdd"]
    arguments = (settings["rload"], settings["frequency"], bvd)
    amplitude, state = first_drive(target, *arguments)

    # The first transient starts with cold comparators, whose bias starts
    # only on a crest a pfet threshold above VCC, so its drive is kicked.
    state["kick"] = FIRST_KICK * amplitude
    slope     = amplitude_slope(target, *arguments)
    nodes     = circuit_nodes(settings)
    active, passive = [], []

    for index in range(MAX_TRANSIENTS):
        # Every transient after the first starts its inner nodes where the
        # last active one crossed zero, so the comparators hold their bias
        # from the first period and CARRIED_PERIODS are enough. The first
        # rings the plate up from rest over PERIODS. The secant follows the
        # mean VCC of the last few periods.
        periods = CARRIED_PERIODS if "nodes" in state else PERIODS
        figures, heading, end_state = simulate(settings, amplitude, state, periods, index, nodes)
        print(f"transient {index}: drive {amplitude:.5f} V, vcc {figures['vcc_v']:.5f} V, "
              f"{heading:.5f} V at the end, store {figures['pstore_uw'] / figures['pload_uw']:+.2%} of load, "
              f"gate pulses {figures['gate_pulses_max']:g}",
              file=sys.stderr)

        # A transient whose gates stop, or whose VCC collapses toward the
        # passive plateau, left the active branch. It is kept out of the
        # secant, and its dead comparators are not carried on.
        if figures["gate_pulses_max"] == 0 or heading < COLLAPSED_SHARE * target:
            passive.append(amplitude)
        else:
            if rectify.settled(figures, target):
                return amplitude, figures, index + 1
            active.append((amplitude, heading))
            state = end_state

        step = next_amplitude(active, passive, target, slope)

        # the plate's motional state scales with the drive near the target
        state = state | {name: state[name] * step / amplitude for name in ("current", "voltage")}
        amplitude = step

    raise SearchError(f"no settled point in {MAX_TRANSIENTS} transients")


# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

def settings_from_environment(environment=os.environ):
    """The corner as signoff states it. A missing variable raises KeyError."""
    return {
        "header":    environment["SIGNOFF_HEADER"],
        "netlist":   environment["SIGNOFF_NETLIST"],
        "folder":    Path(environment["SIGNOFF_DIR"]),
        "corner":    environment.get("SIGNOFF_CORNER", "?"),
        "vdd":       float(environment["SIGNOFF_VDD"]),
        "rload":     float(environment["SIGNOFF_RLOAD"]),
        "frequency": float(environment["SIGNOFF_FDRIVE"]),
    }
