# ----------------------------------------------------------------------------
# model_records.py  Block tables and model records with known figures
# ----------------------------------------------------------------------------

from pathlib import Path

from cases.waveforms import PERIOD
from meas.model import RECORD_COLUMNS


def write_table(path, names, rows):
    """A wrdata table, its sweep scale first."""
    lines = ["v-sweep " + " ".join(names)]
    lines += [" ".join(f"{value:.9e}" for value in (index, *row)) for index, row in enumerate(rows)]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def record_rows(count, **columns):
    """Per-period rows, each column a constant or a function of the period index."""
    rows = []
    for index in range(count):
        row = {"period": index, "t": (index + 1) * PERIOD, "amplitude": 1.4, "vcc_end": 1.2,
               "vcc_mean": 1.2, "pin": 90e-6, "pout": 72e-6, "pload": 72e-6, "pstore": 0.0,
               "ictrl": 10e-6, "qfwd": 15e-12, "qrev": 0.1e-12, "pulses_p": 1, "pulses_n": 1}
        for name, value in columns.items():
            row[name] = value(index) if callable(value) else value
        rows.append([row[name] for name in RECORD_COLUMNS])
    return rows


def write_record(path, rows, header=RECORD_COLUMNS):
    lines = [" ".join(header)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")
    return path
