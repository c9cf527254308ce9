# ----------------------------------------------------------------------------
# plots.py  Small model records, rectify logs and values for the plots
# ----------------------------------------------------------------------------

from pathlib import Path

from cases.model_records import record_rows, write_record
from meas.model import SWEEP_COLUMNS

CORNERS = {"tt": 1.2, "ss_cold": 1.0, "ff_hot": 1.8}


def sweep_rows(vccs):
    """Settled points along VCC, drive and PCE rising with it."""
    return [(1.2 * vcc, vcc, 78 + vcc, 60 * vcc, 48 * vcc, 8 * vcc, 0.01, 1) for vcc in vccs]


def write_sweep(path, rows):
    lines = [" ".join(SWEEP_COLUMNS)] + [" ".join(f"{value:.6g}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def model_folder(folder):
    """sweep_vcc.txt, sweep_drive.txt and coldstart.rec of one model run."""
    folder.mkdir(parents=True, exist_ok=True)
    write_sweep(folder / "sweep_vcc.txt", sweep_rows([1.0, 1.2, 1.4, 1.6, 1.8]))
    write_sweep(folder / "sweep_drive.txt", sweep_rows([0.9, 1.1, 1.3, 1.5]))
    write_record(folder / "coldstart.rec", record_rows(40, vcc_end=lambda index: 0.04 * index,
                                                       vcc_mean=lambda index: 0.04 * index))
    return folder


def rectify_folder(folder, vccs=("1.0", "1.2", "1.8")):
    """One finished rectify run per VCC, as its command.log."""
    for vcc in vccs:
        run = folder / f"tt_vdd_{vcc}"
        run.mkdir(parents=True)
        (run / "command.log").write_text(
            f"transient 0: drive 1.4 V, vcc {vcc} V, {vcc} V at the end, gate pulses 1\n"
            f"pce_pct = {78 + float(vcc):.4f}\n"
            f"vcc_v = {float(vcc) + 0.002:.4f}\n"
            f"transients = 1\n")
    return folder


def write_values(path, skip=()):
    """values.csv with both rows at every corner, less those named in skip."""
    lines = ["row,where,value,unit,netlist",
             "pce,tt vdd=1.2,80.2,%,schematic",
             "reverse_charge,ss_cold,8.9,%,schematic"]
    for corner, vcc in CORNERS.items():
        lines.append(f"pce_mismatch,{corner} vdd=1.2 sample 1,80.1,%,schematic")
        for row, value, unit in (("turnoff_delay_own_vcc", 10 * vcc - 15, "ns"),
                                 ("reverse_charge_own_vcc", 2 * vcc, "%")):
            if (row, corner) not in skip:
                lines.append(f"{row},{corner},{value:.4f},{unit},schematic")
    Path(path).write_text("\n".join(lines) + "\n")
    return path
