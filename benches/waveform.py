"""Reading ngspice wrdata files and measuring settled waveforms."""

import math
import os
import sys


class MeasureError(Exception):
    pass


def read_wrdata(path, columns):
    """Return the scale and the named vectors of a wrdata file.

    Decks write with wr_vecnames and wr_singlescale set, so the first line
    names the scale and then each vector, one column each.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data lines")
    header, rows = lines[0], lines[1:]
    if header[1:] != list(columns):
        raise MeasureError(f"{path}: vectors {header[1:]}, expected {list(columns)}")
    data = {name: [] for name in columns}
    scale = []
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value not finite")
        scale.append(values[0])
        for index, name in enumerate(columns):
            data[name].append(values[index + 1])
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise MeasureError(f"{path}: scale does not rise")
    return scale, data


def settle_time(time, value, final, band, start=0.0):
    """Time after which value stays within final +- band, counted from start.

    The waveform must end inside the band, and the last sample outside it
    must not be the last sample, else the settling is not decided.
    """
    if len(time) != len(value) or len(time) < 2:
        raise MeasureError("time and value must be equal lists of two points or more")
    if band <= 0:
        raise MeasureError("band must be positive")
    if abs(value[-1] - final) > band:
        raise MeasureError(f"waveform ends at {value[-1]:.6g}, outside {final:.6g} +- {band:.3g}")
    last_out = None
    for index in range(len(value) - 1, -1, -1):
        if abs(value[index] - final) > band:
            last_out = index
            break
    if last_out is None:
        return time[0] - start
    # interpolate the last crossing into the band
    t0, t1 = time[last_out], time[last_out + 1]
    v0, v1 = value[last_out], value[last_out + 1]
    edge = final + band if v0 > final else final - band
    crossing = t0 + (edge - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1
    return crossing - start


def peak(value):
    if not value:
        raise MeasureError("empty waveform")
    return max(value)


def signoff_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        raise MeasureError("SIGNOFF_DIR is not set to a folder")
    return folder


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)
