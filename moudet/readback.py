#======================================================================
# readback.py    amplitude from output through the typical curve
#======================================================================

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from moudet.records import MeasureError, read_lines

TYPICAL_CURVE = Path(__file__).parent / "data" / "readback_tt.csv"
COLUMNS       = ("amp_vp", "out_v")

# table and extended span
MIN_POINTS    = 4
REACH_VP      = 0.5
ABOVE_ZERO_V  = 0.02
FARTHEST_VP   = 0.6


@dataclass(frozen=True)
class Curve:
    amp: np.ndarray
    out: np.ndarray
    source: str


#----------------------------------------------------------------------
# Table
#----------------------------------------------------------------------

def curve_from_points(amp, out, source):
    """Sort by amplitude and check the table."""
    amp = np.asarray(amp, dtype=float)
    out = np.asarray(out, dtype=float)
    if len(amp) < MIN_POINTS:
        raise MeasureError(f"{source}: {len(amp)} points, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(amp)) and np.all(np.isfinite(out))):
        raise MeasureError(f"{source}: a value is not finite")

    order = np.argsort(amp, kind="stable")
    amp, out = amp[order], out[order]
    if np.any(np.diff(amp) <= 0):
        raise MeasureError(f"{source}: an amplitude appears twice")
    if abs(amp[0]) > 1e-9:
        raise MeasureError(f"{source}: starts at {amp[0]:g} Vp, not 0")
    if amp[-1] < REACH_VP - 1e-9:
        raise MeasureError(f"{source}: ends at {amp[-1]:g} Vp, short of {REACH_VP} Vp")
    rising = np.flatnonzero(np.diff(out) >= 0)
    if len(rising):
        raise MeasureError(f"{source}: output does not fall from {amp[rising[0]]:g} to {amp[rising[0] + 1]:g} Vp")
    return Curve(amp, out, str(source))


def read_curve(path=TYPICAL_CURVE):
    lines = read_lines(path)
    names = tuple(name.strip() for name in lines[0].split(","))
    if sorted(names) != sorted(COLUMNS):
        raise MeasureError(f"{path}: header {lines[0]!r}, expected {','.join(COLUMNS)}")

    rows = []
    for number, line in enumerate(lines[1:], start=1):
        cells = [cell.strip() for cell in line.split(",")]
        if len(cells) != len(names):
            raise MeasureError(f"{path}: row {number} has {len(cells)} cells, expected {len(names)}")
        try:
            rows.append([float(cell) for cell in cells])
        except ValueError:
            raise MeasureError(f"{path}: row {number} holds a cell that is not a number: {line!r}") from None

    table = np.array(rows).reshape(-1, len(names))
    return curve_from_points(table[:, names.index("amp_vp")], table[:, names.index("out_v")], path)


#----------------------------------------------------------------------
# Readback
#----------------------------------------------------------------------

def amplitude(out_v, curve):
    """Piecewise-linear inverse, extrapolated on the end segments within the extended span."""
    amp, out = curve.amp, curve.out
    out_v = float(out_v)
    if not np.isfinite(out_v):
        raise MeasureError(f"output {out_v} is not finite")

    first_slope = (out[1] - out[0]) / (amp[1] - amp[0])
    last_slope = (out[-1] - out[-2]) / (amp[-1] - amp[-2])
    if amp[-1] >= FARTHEST_VP:
        lowest = np.interp(FARTHEST_VP, amp, out)
    else:
        lowest = out[-1] + last_slope * (FARTHEST_VP - amp[-1])
    if out_v > out[0] + ABOVE_ZERO_V:
        raise MeasureError(f"output {out_v:.6g} V is more than {ABOVE_ZERO_V * 1e3:g} mV above the zero point "
                           f"({out[0]:.6g} V) of {curve.source}")
    if out_v < lowest:
        raise MeasureError(f"output {out_v:.6g} V is below {lowest:.6g} V, the {FARTHEST_VP:g} Vp end "
                           f"of the extended span of {curve.source}")

    if out_v > out[0]:
        return amp[0] + (out_v - out[0]) / first_slope
    if out_v < out[-1]:
        return amp[-1] + (out_v - out[-1]) / last_slope
    return float(np.interp(out_v, out[::-1], amp[::-1]))


def error_pct(true_amp, out_v, curve):
    return 100.0 * (amplitude(out_v, curve) - true_amp) / true_amp


def worst_error_pct(amp, out, low, high, curve):
    """Largest |error| over the points with low <= amp <= high; both ends must be present."""
    for end in (low, high):
        if not np.any(np.abs(amp - end) < 1e-6):
            raise MeasureError(f"no point at {end:g} Vp")
    inside = (amp >= low - 1e-6) & (amp <= high + 1e-6)
    return max(abs(error_pct(a, o, curve)) for a, o in zip(amp[inside], out[inside]))
