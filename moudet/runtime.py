#======================================================================
# runtime.py    CPU minutes of each bench from signoff's run folders
#======================================================================

import argparse
import sys
from collections import defaultdict
from pathlib import Path

from moudet.records import MeasureError


def run_seconds(folder):
    """One ngspice run: from its deck to the last file it wrote."""
    deck = folder / "run.sp"
    stamps = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if not deck.exists() or not stamps:
        raise MeasureError(f"{folder}: no run.sp")
    return max(stamps) - deck.stat().st_mtime


def bench_minutes(root):
    """Sum the runs below ROOT by the folder name after 'spec'."""
    totals = defaultdict(float)
    counts = defaultdict(int)
    for deck in Path(root).rglob("run.sp"):
        parts = deck.parent.relative_to(root).parts
        if "spec" not in parts or parts.index("spec") + 1 >= len(parts) - 1:
            continue
        bench = parts[parts.index("spec") + 1]
        totals[bench] += run_seconds(deck.parent) / 60
        counts[bench] += 1
    if not totals:
        raise MeasureError(f"{root}: no run folders")
    return {bench: (totals[bench], counts[bench]) for bench in totals}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m moudet.runtime",
                                     description="CPU minutes of each bench, from signoff's run folders")
    parser.add_argument("roots", nargs="+", help="build/signoff/NAME folders of a run")
    args = parser.parse_args(argv)
    try:
        rows = {}
        for root in args.roots:
            for bench, (minutes, runs) in bench_minutes(root).items():
                old = rows.get(bench, (0.0, 0))
                rows[bench] = (old[0] + minutes, old[1] + runs)
    except MeasureError as error:
        print(f"runtime: {error}", file=sys.stderr)
        return 1
    print("| Bench | Runs | CPU minutes |")
    print("|---|---|---|")
    for bench, (minutes, runs) in sorted(rows.items(), key=lambda item: -item[1][0]):
        print(f"| {bench} | {runs} | {minutes:.1f} |")
    total = sum(minutes for minutes, _ in rows.values())
    print(f"| total | {sum(runs for _, runs in rows.values())} | {total:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
