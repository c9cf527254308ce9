# ----------------------------------------------------------------------------
# waveform.py  Reader and signal helpers for wrdata records
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np


class WaveformError(Exception):
    """A waveform record that cannot be measured."""


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

class Waveform:
    """Columns of one wrdata record on a shared time base."""

    def __init__(self, path, names, data):
        self.path   = str(path)
        self.names  = tuple(names)
        self.data   = data
        self._index = {name: column for column, name in enumerate(self.names)}

    @property
    def time(self):
        return self.data[:, 0]

    def __getitem__(self, name):
        if name not in self._index:
            raise WaveformError(f"{self.path}: no column named {name}")
        return self.data[:, self._index[name]]

    def require(self, names):
        missing = [name for name in names if name not in self._index]
        if missing:
            raise WaveformError(f"{self.path}: missing column(s) {' '.join(missing)}")

    def window(self, start, stop):
        """The record between start and stop, with both ends interpolated."""
        time = self.time
        if not time[0] <= start < stop <= time[-1]:
            raise WaveformError(
                f"{self.path}: window {start:.6g} s to {stop:.6g} s lies outside "
                f"the record ({time[0]:.6g} s to {time[-1]:.6g} s)")

        inside = (time > start) & (time < stop)
        ends   = np.array([[np.interp(edge, time, column) for column in self.data.T]
                           for edge in (start, stop)])
        ends[:, 0] = (start, stop)
        return Waveform(self.path, self.names, np.vstack([ends[:1], self.data[inside], ends[1:]]))


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def read_waveform(path, required=()):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such waveform file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot read ({error})") from None

    # header
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise WaveformError(f"{path}: empty file")
    _, names = lines[0]
    if names[0] != "time":
        raise WaveformError(f"{path}:{lines[0][0]}: first column is {names[0]}, not time")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise WaveformError(f"{path}: repeated column(s) {' '.join(repeated)}")

    # rows
    body = lines[1:]
    if len(body) < 2:
        raise WaveformError(f"{path}: {len(body)} data row(s), at least 2 needed")
    rows = []
    for number, fields in body:
        if len(fields) != len(names):
            raise WaveformError(
                f"{path}:{number}: {len(fields)} field(s) where the header names {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            bad = next(field for field in fields if not _is_number(field))
            raise WaveformError(f"{path}:{number}: field {bad!r} is not a number") from None
    data = np.array(rows)

    # values
    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        row, column = bad[0]
        raise WaveformError(f"{path}:{body[row][0]}: {names[column]} is {body[row][1][column]}")
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise WaveformError(f"{path}:{body[row][0]}: time does not increase")

    waveform = Waveform(path, names, data)
    waveform.require(required)
    return waveform


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


# ----------------------------------------------------------------------------
# Signal helpers
# ----------------------------------------------------------------------------

def integral(time, values):
    """Trapezoid integral on the record's time base."""
    return float(np.sum(np.diff(time) * (values[1:] + values[:-1])) / 2)


def segment(time, values, start, stop):
    """Samples between start and stop, with both ends interpolated."""
    inside = (time > start) & (time < stop)
    edges  = np.array([start, stop])
    return (np.concatenate([edges[:1], time[inside], edges[1:]]),
            np.concatenate([np.interp(edges[:1], time, values), values[inside],
                            np.interp(edges[1:], time, values)]))


def split_integral(time, values):
    """Integrals of the positive part and of the negative part (as a magnitude)."""
    # Zero crossings are added as samples first, so that each part is the
    # exact integral of the linear interpolant rather than clipped trapezoids.
    flips = np.nonzero(values[:-1] * values[1:] < 0)[0]
    share = values[flips] / (values[flips] - values[flips + 1])
    zeros = time[flips] + share * (time[flips + 1] - time[flips])
    time   = np.insert(time, flips + 1, zeros)
    values = np.insert(values, flips + 1, 0.0)
    return integral(time, np.maximum(values, 0.0)), -integral(time, np.minimum(values, 0.0))


def crossings(time, values, direction=0):
    """Interpolated times where values pass through zero.

    direction is +1 for rising, -1 for falling and 0 for both.
    """
    # A sample sitting on zero keeps the side it came from, so that touching
    # zero is not a crossing and a record starting at zero has no side until
    # it leaves it.
    sign   = np.sign(values)
    latest = np.where(sign != 0, np.arange(len(sign)), 0)
    np.maximum.accumulate(latest, out=latest)
    side   = sign[latest]

    before, after = side[:-1], side[1:]
    if direction > 0:
        edges = np.nonzero((before < 0) & (after > 0))[0]
    elif direction < 0:
        edges = np.nonzero((before > 0) & (after < 0))[0]
    else:
        edges = np.nonzero(before * after < 0)[0]

    share = values[edges] / (values[edges] - values[edges + 1])
    return time[edges] + share * (time[edges + 1] - time[edges])
