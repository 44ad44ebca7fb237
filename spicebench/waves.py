# ----------------------------------------------------------------------------
# waves.py : ngspice wrdata reader
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file that is missing, truncated or garbled."""


def read_wrdata(path, names, t_stop=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict holding 'time' and one numpy array per requested name.
    Lines starting with '#' ahead of the header are skipped, so a generated
    copy can say where it came from.
    """
    path = Path(path)
    if isinstance(names, str):
        names = [names]
    names = list(names)

    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()

    # header
    body = [line for line in lines if line.strip() and not line.lstrip().startswith("#")]
    if not body:
        raise WaveformError(f"{path}: empty waveform file")
    header = body[0].split()
    if header[0] != "time":
        raise WaveformError(f"{path}: first column is {header[0]!r}, not 'time' (set wr_singlescale and wr_vecnames)")
    if len(set(header)) != len(header):
        raise WaveformError(f"{path}: repeated column names {header}")
    columns = {}
    for name in names:
        if name in header:
            columns[name] = header.index(name)
            continue
        folded = [h.lower() for h in header]
        if name.lower() in folded:
            columns[name] = folded.index(name.lower())
            continue
        raise WaveformError(f"{path}: no column {name!r} (has {header[1:]})")

    # rows
    rows = []
    for number, line in enumerate(body[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(f"{path}: row {number} has {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}: row {number} is not numeric: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}: row {number} holds NaN or infinity")
        rows.append(values)
    if not rows:
        raise WaveformError(f"{path}: header but no data rows")
    data = np.array(rows)

    # time axis
    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 3
        raise WaveformError(f"{path}: time does not increase at row {row}")
    if t_stop is not None:
        # wrdata prints nine significant digits
        if time[-1] < t_stop * (1 - 1e-6):
            raise WaveformError(f"{path}: ends at {time[-1]:.6g} s before t_stop {t_stop:.6g} s (truncated run)")

    waves = {"time": time}
    for name, column in columns.items():
        waves[name] = data[:, column]
    return waves
