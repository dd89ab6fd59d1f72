#======================================================================
# crossings.py    benches at the crossing corners, and their record
#======================================================================

import argparse
import datetime
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from moudet.records import MeasureError

CONFIG  = "benches/crossings.toml"
RECORD  = Path("doc/crossings.md")
COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")


#----------------------------------------------------------------------
# Runs
#----------------------------------------------------------------------

def run_one(bench, corner, out):
    folder = out / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--schematic",
               "--out", str(folder)]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / "sim.log").write_text(done.stdout + done.stderr)
    return done.returncode


def read_table(path):
    """Rows of a signoff spec/table.md, keyed by the row's description."""
    if not path.exists():
        raise MeasureError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise MeasureError(f"{path}: no rows")
    header = tuple(cell.strip() for cell in lines[0].strip("|").split("|"))
    if header != COLUMNS:
        raise MeasureError(f"{path}: header {header}, expected {COLUMNS}")
    rows = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(COLUMNS):
            raise MeasureError(f"{path}: row {line!r} has {len(cells)} cells")
        rows[cells[0]] = dict(zip(COLUMNS, cells))
    return rows


def figures_line(path, bench, corner):
    """The bench's own printed figures, 'BENCH CORNER: a=1, b=2'."""
    prefix = f"{bench} {corner}:"
    for line in path.read_text().splitlines():
        if line.startswith(prefix):
            return line[len(prefix):].strip()
    return ""


#----------------------------------------------------------------------
# Record
#----------------------------------------------------------------------

def cell(row):
    if not row["Worst"]:
        return f"no figure ({row['Status']})"
    verdict = "met" if row["Status"].startswith("met") else row["Status"]
    return f"{row['Worst']} ({verdict})"


def write_record(benches, corners, out, stamp):
    lines = [
        "# Crossing corners",
        "",
        "The locked corners pair slow devices with cold and low supply, and fast devices with hot and high supply. "
        "The runs below take each block's benches to the other combinations that the specification's ranges allow, "
        "and to the passives at the opposite extreme to the transistors. They are made outside CI by `make crossings`, "
        "which writes this page.",
        "",
        f"Every figure below comes from {stamp}, on the schematic, with no mismatch. "
        "The run of bench B at corner C is `signoff sim benches/crossings.toml B --corner C --samples 0 --schematic`, "
        "kept in `build/crossings/B/C`.",
        "",
        "## 1 Corners",
        "",
        "The table gives each crossing corner.",
        "",
        "| Corner | Process | Supply (V) | Temperature (C) | Passives |",
        "|---|---|---|---|---|",
    ]
    lines += [f"| {name} | {process} | {vdd} | {temp} | {passives} |" for name, process, vdd, temp, passives in corners]
    failures = 0
    for number, bench in enumerate(benches, start=2):
        lines += ["", f"## {number} {bench}", "", f"The table gives the rows of the `{bench}` testbench at each corner.", ""]
        tables = {}
        for name, *_ in corners:
            folder = out / bench / name
            try:
                tables[name] = read_table(folder / "spec" / "table.md")
            except MeasureError as error:
                tables[name] = error
                failures += 1
        abouts = []
        for table in tables.values():
            if isinstance(table, dict):
                abouts += [about for about in table if about not in abouts]
        lines += ["| Row | Limit | " + " | ".join(name for name, *_ in corners) + " |",
                  "|---|---|" + "---|" * len(corners)]
        for about in abouts:
            limit = next(table[about]["Limit"] + " " + table[about]["Unit"]
                         for table in tables.values() if isinstance(table, dict) and about in table)
            cells = []
            for name, *_ in corners:
                table = tables[name]
                if isinstance(table, MeasureError):
                    cells.append("no table")
                elif about in table:
                    cells.append(cell(table[about]))
                else:
                    cells.append("not printed")
            lines.append(f"| {about} | {limit.strip()} | " + " | ".join(cells) + " |")
        printed = [(name, figures_line(out / bench / name / "sim.log", bench, name)) for name, *_ in corners
                   if (out / bench / name / "sim.log").exists()]
        if any(text for _, text in printed):
            lines += ["", "The bench also printed these figures.", ""]
            lines += [f"- {name}: {text}" for name, text in printed if text]
        broken = [f"{name} ({tables[name]})" for name, *_ in corners if isinstance(tables[name], MeasureError)]
        if broken:
            lines += ["", "These runs wrote no table: " + "; ".join(broken) + "."]
    RECORD.write_text("\n".join(lines) + "\n")
    return failures


#----------------------------------------------------------------------
# Command
#----------------------------------------------------------------------

def read_corners():
    config = tomllib.loads(Path(CONFIG).read_text())
    corners = []
    for entry in config["corner"]:
        passives = "/".join(entry.get(key, "typical") for key in ("res", "cap"))
        corners.append((entry["name"], entry["process"], entry["vdd"], entry["temp"], passives))
    return corners


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m moudet.crossings")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/crossings")
    args = parser.parse_args(argv)

    out = Path(args.out)
    corners = read_corners()
    jobs = [(bench, name) for bench in args.benches for name, *_ in corners]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        codes = list(pool.map(lambda job: run_one(*job, out), jobs))

    commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True).stdout.strip()
    stamp = f"`make crossings` on {datetime.date.today().isoformat()} at commit {commit or 'unknown'}"
    failures = write_record(args.benches, corners, out, stamp)
    failures += sum(code != 0 for code in codes)
    print(f"crossings: {len(jobs)} runs, {failures} without a table or with an error; record in {RECORD}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
