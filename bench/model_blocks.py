# ----------------------------------------------------------------------------
# model_blocks.py  Block benches that give the model its parameters
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import drive                                   # noqa: E402
from meas import model                         # noqa: E402

# switch resistance
SWITCH_DELTA = 0.05
SWITCH_SWEEP = (0.3, 1.8, 0.05)

# passive path, the rectifier with EN low
PASSIVE_VD  = (-0.3, 1.0, 0.05)
PASSIVE_VCC = (0.0, 1.8, 0.2)

# control under a Norton plate, VCC held
CONTROL_VCC     = (0.15, 0.3, 0.6, 1.0, 1.2, 1.5, 1.8)
CONTROL_PERIODS = 14
START_LIFT      = 0.5
START_DRIVE_VCC = 1.2
START_PERIODS   = 2

# store capacitance at the carrier
STORE_FREQUENCY = 4e6


CONTROL_VECTORS = {
    "sense":  "v(acp)",
    "vcc":    "v(vcc)",
    "vddc":   "v(vddc)",
    "out":    "v(xcore.cp)",
    "gate":   "v(gp)",
    "isense": "xcore:sp#branch",
    "ivcc":   "xcore:vcc#branch",
    "ivddc":  "xcore:vddc#branch",
    "ien":    "xcore:en#branch",
    "isn":    "xcore:sn#branch",
}


def grid(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return [start + index * step for index in range(count)]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def terminal():
    """VCC, the terminal drop above it, and the held rail at the higher of ACP and VCC."""
    return f"""VVCC  vcc  0    {PASSIVE_VCC[0]}
VD    acp  mid  {PASSIVE_VD[0]}
EAC   mid  acn  vcc  0  1
BDDC  vddc 0    v = max(v(acp), v(vcc))"""


def sweep():
    """Terminal drop inside VCC, both over the passive grid."""
    vd, vcc = PASSIVE_VD, PASSIVE_VCC
    return (f"dc VD {vd[0]} {vd[1] + vd[2] / 2:.6g} {vd[2]} "
            f"VVCC {vcc[0]} {vcc[1] + vcc[2] / 2:.6g} {vcc[2]}")


def includes(settings):
    return f""".include "{settings['header']}"
.include "{settings['netlist']}\""""


def records(analysis, vectors, record):
    """Control block that runs one analysis and writes the named vectors."""
    lets = "\n".join(f"let {name} = {expression}" for name, expression in vectors.items())
    return f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
{analysis}
{lets}
wrdata {record} {' '.join(vectors)}
.endc
.end
"""


def switch_deck(settings):
    """Both switches of one side on, SWITCH_DELTA across each, against VCC.

    The gate is held at VSS by a source against its driver, whose current
    flows from VDDC into that source and never through the switch.
    """
    start, stop, step = SWITCH_SWEEP
    return f"""* model block: switch resistance at {settings['corner']}
{includes(settings)}

VVCC  vcc  0    {start}
VVDDC vddc vcc  0
VHP   vcc  vhp  0
VHN   vcc  vhn  0
VACP  acp  vcc  {SWITCH_DELTA}
VACN  acn  0    {SWITCH_DELTA}
VGP   gp   0    0
VGN   gn   vddc 0
XCORE acp  acn  acp  acn  vcc  vhp  vhn  vddc vddc 0    gp   gn   0    lapzrect_core

{records(f"dc VVCC {start} {stop + step / 2:.6g} {step}",
          {"vcc": "v(vcc)", "ihs": "-vhp#branch", "ils": "-vacn#branch"}, "switch.txt")}"""


def passive_deck(settings):
    """Current from the terminal and into VCC with the switches held open.

    The held rail stands at the higher of ACP and VCC, as the switch
    replicas and the crest pfets hold it while a node conducts, and where
    those pfets carry no current. A floating rail leaves the operating
    point to source stepping at every point of the sweep.
    """
    return f"""* model block: passive path at {settings['corner']}
{includes(settings)}

{terminal()}
{drive.top_level("0")}

{records(sweep(), {"vdrop": "v(acp) - v(mid)", "vcc": "v(vcc)", "iin": "-vd#branch",
                   "iout": "vvcc#branch"}, "passive.txt")}"""


def closed_deck(settings):
    """The core's P switch held on, against VCC and the terminal above it.

    The gate is held at VSS against its driver, the wells at the higher of
    ACP and VCC as the held rail keeps them, and ACN returns the current
    through the low-side pair.
    """
    return f"""* model block: closed switch at {settings['corner']}
{includes(settings)}

{terminal()}
VGP   gp   0    0
VGN   gn   vddc 0
XCORE acp  acn  acp  acn  vcc  vcc  vcc  vddc vddc 0    gp   gn   0    lapzrect_core

{records(sweep(), {"vdrop": "v(acp) - v(mid)", "vcc": "v(vcc)", "iclosed": "-vd#branch"},
          "closed.txt")}"""


def control_deck(settings, vcc, index):
    """The rectifier at a held VCC, its terminal driven as by the plate.

    The motional current of the drive that would settle this VCC is a sine
    current source across C0, a cosine so that C0 starts with no offset.
    Below START_DRIVE_VCC the control only acts in a start, so the current is
    that of the drive that settles START_DRIVE_VCC. A
    part START_LIFT larger decays over START_PERIODS, so that the first
    crests rise past VCC by a pfet threshold and start the comparator bias,
    as the passive crests of a start do.
    """
    bvd       = drive.plate()
    frequency = settings["frequency"]
    motional  = drive.motional_current(max(vcc, START_DRIVE_VCC), settings["rload"], frequency, bvd)
    stop      = CONTROL_PERIODS / frequency
    return f"""* model block: control at {settings['corner']}, VCC {vcc:g} V
{includes(settings)}

VVCC   vcc  0    {vcc:.9g}
IPLATE acn  acp  sin(0 {motional:.9g} {frequency:.9g} 0 0 90)
ILIFT  acn  acp  sin(0 {START_LIFT * motional:.9g} {frequency:.9g} 0 {frequency / START_PERIODS:.9g} 90)
C0     acp  acn  {bvd['C0']:.9g}
{drive.top_level("vcc")}
.ic v(vddc)={vcc:.9g}

.probe i(xcore:3) i(xcore:4) i(xcore:5) i(xcore:8) i(xcore:10)
.save v(acp) v(vcc) v(vddc) v(gp) v(xcore.cp)
.option method=gear

{records(f"tran 50p {stop:.9g} {stop - 2 / frequency:.9g} {drive.STEP_NS}n", CONTROL_VECTORS,
          f"control{index}.txt")}"""


def store_deck(settings):
    return f"""* model block: store capacitance at {settings['corner']}
{includes(settings)}

VSTORE vcc 0 dc 0 ac 1
XSTORE vcc 0 lapzrect_store

.control
set num_threads=1
ac lin 1 {STORE_FREQUENCY:g} {STORE_FREQUENCY:g}
let cstore = imag(-vstore#branch) / (2 * pi * {STORE_FREQUENCY:g})
print cstore
.endc
.end
"""


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def extract(settings):
    """Run every block bench and write the model's parameter files.

    Returns the block figures (tables and scalars) for the run's log.
    """
    folder = settings["folder"]

    drive.run(folder, "block_switch", switch_deck(settings))
    switches = model.switch_table(folder / "switch.txt", SWITCH_DELTA)

    drive.run(folder, "block_passive", passive_deck(settings))
    drive.run(folder, "block_closed", closed_deck(settings))
    passive = model.passive_table(folder / "passive.txt", folder / "closed.txt",
                                  grid(*PASSIVE_VCC), grid(*PASSIVE_VD))

    points = []
    for index, vcc in enumerate(CONTROL_VCC):
        drive.run(folder, f"block_control{index}", control_deck(settings, vcc, index))
        points.append(model.control_point(folder / f"control{index}.txt", vcc, settings["frequency"]))
    control = model.control_table(points)

    text   = drive.run(folder, "block_store", store_deck(settings))
    cstore = model.printed(text, "cstore")

    bvd     = drive.plate()
    scalars = {
        "frequency": settings["frequency"],
        "c0":        bvd["C0"],
        "rm":        bvd["RM"],
        "lm":        bvd["LM"],
        "cm":        bvd["CM"],
        "cstore":    cstore,
        "rload":     settings["rload"],
        "vmin":      control["vmin"],
    }
    model.write_scalars(folder / "model_scalars.txt", scalars)
    model.write_control(folder / "model_control.txt", control["rows"])
    model.write_passive(folder / "model_passive.txt", passive)
    model.write_blocks(folder / "blocks.txt", points, switches)
    return {"scalars": scalars, "control": control, "passive": passive, "switches": switches}
