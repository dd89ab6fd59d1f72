#======================================================================
# bench.py    figures from a bench run folder
#======================================================================

import math
import os
import sys
from pathlib import Path

from moudet.loopgain import measure_loops
from moudet.readback import read_curve, worst_error_pct
from moudet.records import MeasureError, read_points
from moudet.transient import measure_startup, measure_steps

# sweep points and anchors, Vp and V
ERROR_RANGE   = (0.2, 0.4)
STRETCH_RANGE = (0.25, 0.4)
ZERO_VP       = 0.0
FULL_VP       = 0.4
ZERO_V        = 0.85
FULL_V        = 0.65


#----------------------------------------------------------------------
# Amplitude sweeps
#----------------------------------------------------------------------

def _output_at(amp, out, target, path):
    match = [o for a, o in zip(amp, out) if abs(a - target) < 1e-6]
    if not match:
        raise MeasureError(f"{path}: no point at {target:g} Vp")
    return match[0]


def _worst(amp, out, span, curve, path):
    try:
        return worst_error_pct(amp, out, *span, curve)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def sweep_figures(path, curve):
    amp, out = read_points(path)
    return {
        "error_pct":         _worst(amp, out, ERROR_RANGE, curve, path),
        "error_stretch_pct": _worst(amp, out, STRETCH_RANGE, curve, path),
        "zero_offset_mv":    1e3 * (_output_at(amp, out, ZERO_VP, path) - ZERO_V),
        "full_offset_mv":    1e3 * (_output_at(amp, out, FULL_VP, path) - FULL_V),
    }


def top_figures(path, curve):
    amp, out = read_points(path)
    return {"error_pct": _worst(amp, out, ERROR_RANGE, curve, path)}


def top_and_settling(folder):
    return top_figures(folder / "top_points.txt", read_curve()) | measure_startup(folder)


#----------------------------------------------------------------------
# Commands
#----------------------------------------------------------------------

COMMANDS = {
    "sweep":   lambda folder: sweep_figures(folder / "sweep_points.txt", read_curve()),
    "top":     top_and_settling,
    "loops":   measure_loops,
    "steps":   measure_steps,
    "startup": measure_startup,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in COMMANDS:
        print(f"usage: python3 -m moudet.bench {{{','.join(COMMANDS)}}}", file=sys.stderr)
        return 2
    name = argv[0]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"moudet.bench {name}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        figures = COMMANDS[name](Path(folder))
        for figure, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{figure} is not finite")
    except MeasureError as error:
        print(f"moudet.bench {name}: {error}", file=sys.stderr)
        return 1

    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
