"""Reader for ngspice wrdata files."""

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file that is missing, malformed or cut short."""


def read_wrdata(path, names=(), min_rows=2, end_time=None, end_tolerance=0.0, relative_tolerance=1e-6):
    """Read a file written by wrdata under `set wr_singlescale` and `set wr_vecnames`.

    The first line holds the vector names and the first column is time. Returns a dict of
    numpy arrays keyed by vector name. Every name in `names` must be present, and with
    `end_time` the data must reach that time, less `end_tolerance` seconds and a relative
    rounding allowance, so a run that stopped early is caught.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")

    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    numbered = [(number, words) for number, words in enumerate(lines, 1) if words]
    if not numbered:
        raise WaveformError(f"{path}: empty file")

    _, header = numbered[0]
    if header[0] != "time":
        raise WaveformError(f"{path}: first column is {header[0]!r}, not time (wr_singlescale and wr_vecnames unset?)")
    if len(set(header)) != len(header):
        raise WaveformError(f"{path}: repeated vector names in {' '.join(header)}")
    missing = [name for name in names if name not in header]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)} (found {' '.join(header)})")

    rows = []
    for number, words in numbered[1:]:
        if len(words) != len(header):
            raise WaveformError(f"{path}:{number}: {len(words)} fields where the header has {len(header)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"{path}:{number}: non-numeric field in {' '.join(words)[:80]}") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveformError(f"{path}:{number}: NaN or infinite value")
        rows.append(row)

    if len(rows) < min_rows:
        raise WaveformError(f"{path}: {len(rows)} rows of data, at least {min_rows} needed")

    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        where = int(np.argmax(np.diff(time) <= 0)) + 1
        raise WaveformError(f"{path}: time does not increase at data row {where + 1} ({time[where]:.6e} s)")
    if end_tolerance < 0:
        raise ValueError("end_tolerance cannot be negative")
    if end_time is not None and time[-1] < end_time * (1 - relative_tolerance) - end_tolerance:
        raise WaveformError(f"{path}: data stops at {time[-1]:.6e} s, before the end of the run at {end_time:.6e} s")

    return {name: table[:, index] for index, name in enumerate(header)}
