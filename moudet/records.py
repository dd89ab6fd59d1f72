#======================================================================
# records.py    readers for the files that benches write
#======================================================================

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


#----------------------------------------------------------------------
# Plain text
#----------------------------------------------------------------------

def read_lines(path):
    """Lines of a file without comments (#) and blank lines."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror or error})") from None
    lines = [line.strip() for line in text.splitlines()]
    lines = [line for line in lines if line and not line.startswith("#")]
    if not lines:
        raise MeasureError(f"{path}: empty")
    return lines


def _number(text, path, what=""):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{path}: {what}{text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}: {what}{text!r} is not finite")
    return value


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_table(path, columns, lines=None):
    """Rows of whitespace-separated numbers, exactly `columns` a row."""
    lines = read_lines(path) if lines is None else lines
    fields = [line.split() for line in lines]
    for row, cells in enumerate(fields):
        if len(cells) != columns:
            raise MeasureError(f"{path}: row {row + 1} has {len(cells)} fields, expected {columns}")
    try:
        table = np.array(fields, dtype=float)
    except ValueError:
        for row, cells in enumerate(fields):
            for cell in cells:
                _number(cell, path, f"row {row + 1}: ")
        raise
    if not np.all(np.isfinite(table)):
        row = np.flatnonzero(~np.all(np.isfinite(table), axis=1))[0]
        raise MeasureError(f"{path}: row {row + 1} holds a value that is not finite")
    return table.reshape(len(lines), columns)


#----------------------------------------------------------------------
# Amplitude points
#----------------------------------------------------------------------

def read_points(path):
    """(amplitude, output) of a sweep, sorted by amplitude."""
    table = read_table(path, 2)
    order = np.argsort(table[:, 0], kind="stable")
    amp, out = table[order, 0], table[order, 1]
    if np.any(np.diff(amp) <= 1e-9):
        raise MeasureError(f"{path}: amplitude {amp[np.argmin(np.diff(amp))]:g} Vp appears twice")
    return amp, out


#----------------------------------------------------------------------
# ngspice wrdata
#----------------------------------------------------------------------

def read_wrdata(path, signals):
    """(time, [signal, ...]) from wrdata, which writes the time before every column (wr_vecnames allowed)."""
    lines = read_lines(path)
    width = 2 * signals

    # vector names line
    first = lines[0].split()
    if not all(map(_is_number, first)):
        if len(first) != width:
            raise MeasureError(f"{path}: header names {len(first)} columns, expected {width}")
        lines = lines[1:]
        if not lines:
            raise MeasureError(f"{path}: header only, no data")

    # Only the paired layout is read, because under wr_singlescale a record that lost a column would still parse.
    table = read_table(path, width, lines)
    time = table[:, 0]
    for column in range(2, width, 2):
        if np.any(np.abs(table[:, column] - time) > 1e-9 * np.max(np.abs(time)) + 1e-18):
            raise MeasureError(f"{path}: column {column + 1} is not the time of column 1")
    values = [table[:, column] for column in range(1, width, 2)]

    if len(time) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards at row {np.argmax(np.diff(time) < 0) + 2}")
    return time, values


#----------------------------------------------------------------------
# Named values
#----------------------------------------------------------------------

def read_values(path, names):
    """{name: number} from lines 'name value'; every name in `names` is required."""
    found = {}
    for line in read_lines(path):
        fields = line.split()
        if len(fields) != 2:
            raise MeasureError(f"{path}: line {line!r} is not 'name value'")
        if fields[0] in found:
            raise MeasureError(f"{path}: {fields[0]} given twice")
        found[fields[0]] = _number(fields[1], path, f"{fields[0]}: ")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return {name: found[name] for name in names}
