#======================================================================
# report.py    transfer table and readback error of a sweep
#======================================================================

import sys
from pathlib import Path

from moudet.readback import amplitude, read_curve
from moudet.records import MeasureError, read_points


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: python3 -m moudet.report RUN_FOLDER", file=sys.stderr)
        return 2
    path = Path(args[0]) / "sweep_points.txt"
    try:
        amp, out = read_points(path)
        curve = read_curve()
        rows = [(a, o, amplitude(o, curve)) for a, o in zip(amp, out)]
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"{'input (Vp)':>10}  {'out (V)':>9}  {'read (Vp)':>9}  {'error (%)':>9}")
    for true_amp, out_v, read in rows:
        error = f"{100 * (read - true_amp) / true_amp:9.2f}" if true_amp > 0 else f"{'':>9}"
        print(f"{true_amp:10.3f}  {out_v:9.5f}  {read:9.4f}  {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
