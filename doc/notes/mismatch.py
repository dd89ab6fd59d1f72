#!/usr/bin/env python3
#======================================================================
# mismatch.py    anchor mismatch table from perturbation runs
#======================================================================

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[2]
NOTES   = ROOT / "doc" / "notes"
TABLE   = NOTES / "mismatch.md"
DRAWS   = NOTES / "mismatch_draws.csv"
CONFIG  = "benches/mismatch.toml"
BENCH   = "mismatch"
WORKERS = 2

KIT_MODELS = Path("ihp-sg13g2/libs.tech/ngspice/models")

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


#----------------------------------------------------------------------
# Perturbations
#----------------------------------------------------------------------
# name, block, device, cell, instance, kind, step, devices in the group
# kind vt: threshold in mV; beta: mobility factor in %; r, c: value in %

DETECTORS = [("main", "main detector"), ("zero", "zero replica"), ("full", "full-scale replica")]
LOOPS     = [("zero", "zero-loop amplifier"), ("full", "full-scale amplifier")]

PROBES = []
for key, block in DETECTORS:
    PROBES += [
        (f"mn_{key}", block, "NMOS threshold",  "det_cell", "XMn", "vt",   2.0, 1),
        (f"un_{key}", block, "NMOS mobility",   "det_cell", "XMn", "beta", 1.0, 1),
        (f"mp_{key}", block, "load PMOS threshold", "det_cell", "XMp", "vt", 2.0, 1),
        (f"up_{key}", block, "load PMOS mobility",  "det_cell", "XMp", "beta", 1.0, 1),
        (f"rl_{key}", block, "Rl",              "det_cell", "XRl", "r",    1.0, 1),
        (f"rs_{key}", block, "Rs",              "det_cell", "XRs", "r",    1.0, 1),
    ]
    if key != "zero":
        PROBES += [
            (f"cc_{key}", block, "Cc",          "det_cell", "XCc", "c",    1.0, 1),
            (f"cs_{key}", block, "Cs",          "det_cell", "XCs", "c",    1.0, 1),
        ]
for key, block in LOOPS:
    PROBES += [
        (f"pair_{key}",    block, "input pair threshold", "ota5t", "XM2", "vt",   2.0, 2),
        (f"upair_{key}",   block, "input pair mobility",  "ota5t", "XM2", "beta", 1.0, 2),
        (f"mirror_{key}",  block, "mirror threshold",     "ota5t", "XM4", "vt",   2.0, 2),
        (f"umirror_{key}", block, "mirror mobility",      "ota5t", "XM4", "beta", 1.0, 2),
    ]

UNITS = {"vt": "mV", "beta": "%", "r": "%", "c": "%"}


class TableError(Exception):
    pass


#----------------------------------------------------------------------
# Netlist values
#----------------------------------------------------------------------

def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise TableError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def subckt_lines(path, name):
    lines, inside = [], False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return lines
        elif inside:
            lines.append(line.split("$")[0])
    raise TableError(f"{path}: no subcircuit {name}")


def device_sizes(cell, instance):
    path = ROOT / "cells" / ("det_array.sp" if cell == "det_cell" else f"{cell}.sp")
    for line in subckt_lines(path, cell):
        words = line.split()
        if words and words[0] == instance:
            values = dict(word.split("=", 1) for word in words if "=" in word)
            return {key: spice_number(value) for key, value in values.items()}
    raise TableError(f"{path}: no {instance} in {cell}")


#----------------------------------------------------------------------
# Kit mismatch parameters
#----------------------------------------------------------------------

def kit_file(name):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise TableError("PDK_ROOT is not set")
    path = Path(pdk) / KIT_MODELS / name
    if not path.is_file():
        raise TableError(f"{path} is missing")
    return path


def kit_parameters():
    text = kit_file("sg13g2_moslv_mismatch.lib").read_text()
    mos = {}
    for kind, name, value in re.findall(r"\.param\s+sg13g2_lv_(nmos|pmos)_(\w+)_mm\s*=\s*([0-9.eE+-]+)", text):
        mos[(kind, name)] = float(value)

    rppd = "\n".join(subckt_lines(kit_file("resistors_mod_mismatch.lib"), "rppd"))
    resistor = {name: float(value) for name, value in re.findall(r"\b(smm_rsh|smm_w|smm_l)\s*=\s*([0-9.eE+-]+)", rppd)}

    cmim = "\n".join(subckt_lines(kit_file("capacitors_mod_mismatch.lib"), "cap_cmim"))
    carea = re.search(r"cap_carea_mm\s*=\s*'agauss\(1,\s*([0-9.eE+-]+)", cmim)

    needed = [(k, n) for k in ("nmos", "pmos") for n in ("delvto", "factuo", "dw", "dl")]
    if any(key not in mos for key in needed) or len(resistor) != 3 or not carea:
        raise TableError("kit mismatch parameters not found")
    return {"mos": mos, "rppd": resistor, "cmim": float(carea.group(1))}


def sigma(kit, cell, instance, kind):
    """One-sigma mismatch of one device, in the unit of its probe."""
    size = device_sizes(cell, instance)
    w, l = size["w"] * 1e6, size["l"] * 1e6
    if kind in ("vt", "beta"):
        mos = "pmos" if instance in ("XMp", "XM4") else "nmos"
        if kind == "vt":
            return 1e3 * kit["mos"][(mos, "delvto")] / math.sqrt(w * l)
        area = kit["mos"][(mos, "factuo")] / math.sqrt(w * l)
        width = kit["mos"][(mos, "dw")] * 1e6 / w
        length = kit["mos"][(mos, "dl")] * 1e6 / l
        return 100 * math.sqrt(area ** 2 + width ** 2 + length ** 2)
    if kind == "r":
        sheet = kit["rppd"]["smm_rsh"] / math.sqrt(w * l)
        width = 100 * kit["rppd"]["smm_w"] / math.sqrt(l) / w
        length = 100 * kit["rppd"]["smm_l"] / math.sqrt(w) / l
        return math.sqrt(sheet ** 2 + width ** 2 + length ** 2)
    return 100 * kit["cmim"] / math.sqrt(w * l)


def size_text(cell, instance):
    size = device_sizes(cell, instance)
    text = f"{size['w'] * 1e6:g} x {size['l'] * 1e6:g}"
    if size.get("ng", 1) > 1:
        text += f", ng={size['ng']:g}"
    return text


def sizes_key():
    """Sizes of every probed device, to tell the draws of one design."""
    seen = []
    for _, _, _, cell, instance, _, _, _ in PROBES:
        entry = f"{instance} {size_text(cell, instance)}"
        if entry not in seen:
            seen.append(entry)
    return "; ".join(seen)


#----------------------------------------------------------------------
# Runs
#----------------------------------------------------------------------

def figures(text, log):
    values = {}
    for line in text.splitlines():
        if line.startswith(f"{BENCH} tt") and ":" in line:
            for item in line.split(":", 1)[1].split(","):
                name, _, value = item.strip().partition("=")
                values[name] = float(value)
    if "zero_mv" not in values or "full_mv" not in values:
        raise TableError(f"{log}: no anchor figures")
    return values["zero_mv"], values["full_mv"]


def run(name, setting, runs, reuse):
    log = runs / f"{name}.log"
    if not (reuse and log.is_file()):
        command = ["signoff", "sim", CONFIG, BENCH, "--corner", "tt", "--samples", "0", "--schematic",
                   "--at", setting, "--out", str(runs / name)]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise TableError(f"{' '.join(command)} failed, see {log}")
    return figures(log.read_text(), log)


def run_all(runs, reuse):
    runs.mkdir(parents=True, exist_ok=True)
    jobs = [("nominal", "mn_main=0")] + [(p[0], f"{p[0]}={p[6]:g}") for p in PROBES]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(run, name, setting, runs, reuse) for name, setting in jobs}
        return {name: future.result() for name, future in futures.items()}


#----------------------------------------------------------------------
# Sampled draws
#----------------------------------------------------------------------

DRAW_COLUMNS = ["sizes", "seed", "samples", "zero_mean_mv", "zero_sigma_mv",
                "full_mean_mv", "full_sigma_mv", "run"]


def read_draws():
    if not DRAWS.is_file():
        return []
    with DRAWS.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    for row in rows:
        if set(DRAW_COLUMNS) - set(row):
            raise TableError(f"{DRAWS}: columns {DRAW_COLUMNS} expected")
    return rows


def sample_figures(log):
    """Per-sample anchors from the output of a sampled sweep run."""
    zero, full = [], []
    for line in Path(log).read_text().splitlines():
        if not re.match(r"sweep tt\b.*\bsample\b", line) or ":" not in line:
            continue
        values = dict(item.strip().partition("=")[::2] for item in line.split(":", 1)[1].split(","))
        if "zero_offset_mv" in values and "full_offset_mv" in values:
            zero.append(float(values["zero_offset_mv"]))
            full.append(float(values["full_offset_mv"]))
    if len(zero) < 2:
        raise TableError(f"{log}: fewer than two samples with both anchors")
    return zero, full


def mean_sigma(values):
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))


def add_draw(log, seed, label):
    zero, full = sample_figures(log)
    zero_mean, zero_sigma = mean_sigma(zero)
    full_mean, full_sigma = mean_sigma(full)
    rows = read_draws()
    rows.append({"sizes": sizes_key(), "seed": seed, "samples": len(zero),
                 "zero_mean_mv": f"{zero_mean:.4f}", "zero_sigma_mv": f"{zero_sigma:.4f}",
                 "full_mean_mv": f"{full_mean:.4f}", "full_sigma_mv": f"{full_sigma:.4f}", "run": label})
    with DRAWS.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=DRAW_COLUMNS)
        writer.writeheader()
        writer.writerows(rows)


#----------------------------------------------------------------------
# Table
#----------------------------------------------------------------------

def budget(results, kit):
    zero0, full0 = results["nominal"]
    rows = []
    for name, block, device, cell, instance, kind, step, count in PROBES:
        zero, full = results[name]
        one = sigma(kit, cell, instance, kind)
        group = one * math.sqrt(count)
        rows.append({
            "name": name, "block": block, "device": device, "size": size_text(cell, instance),
            "kind": kind, "count": count, "sigma": one,
            "zero_s": (zero - zero0) / step, "full_s": (full - full0) / step,
            "zero_c": abs(zero - zero0) / step * group, "full_c": abs(full - full0) / step * group,
        })
    return rows


def write_table(rows, results, draws, command):
    zero_total = math.sqrt(sum(r["zero_c"] ** 2 for r in rows))
    full_total = math.sqrt(sum(r["full_c"] ** 2 for r in rows))
    zero0, full0 = results["nominal"]
    sizes = sizes_key()
    current = [d for d in draws if d["sizes"] == sizes]
    earlier = [d for d in draws if d["sizes"] != sizes]

    out = []
    out.append("# Anchor mismatch budget")
    out.append("")
    out.append(f"This file is generated by `{command}` (`make mismatch`). Do not edit it.")
    out.append("")
    out.append(
        "The error of both anchors after replica calibration is set by the mismatch between the main "
        "detector and its replicas and by the offsets of the two loop amplifiers. Each device group below "
        "was shifted alone, by a threshold step at its gate or a relative step of its value, in the "
        "`mismatch` testbench (the core under the reference tone at tt, both loops closed, the main input "
        "idle until 2.0 us and at 0.4 Vp after it). The zero anchor is `out` less 0.85 V, averaged from 1.9 "
        "to 2.0 us, and the full-scale anchor is `out` less 0.65 V, averaged from 2.2 to 2.3 us. Each "
        "sensitivity is multiplied by the group's one-sigma mismatch from the kit's own parameters, and the "
        "contributions are summed in quadrature. Every figure is from the schematic.")
    out.append("")

    out.append("## 1 Kit mismatch parameters")
    out.append("")
    out.append(
        "The one-sigma figures are taken from the kit's mismatch model files (sections `*_mismatch` of "
        "the corner libraries), which draw each instance on its own. W and L are in um, and a device with "
        "fingers takes its total width. The table gives the formula of each kind.")
    out.append("")
    out.append("| Kind | Kit parameters | One sigma |")
    out.append("|---|---|---|")
    out.append("| MOS threshold | `sg13g2_lv_{nmos,pmos}_delvto_mm` (V um) | delvto_mm / sqrt(W L) |")
    out.append("| MOS mobility and geometry | `factuo_mm` (um), `dw_mm`, `dl_mm` (absolute) | "
               "sqrt((factuo_mm / sqrt(W L))^2 + (dw_mm / W)^2 + (dl_mm / L)^2), relative |")
    out.append("| rppd | `smm_rsh` (% um), `smm_w`, `smm_l` (um^1.5) of r3_cmc | "
               "sqrt((smm_rsh / sqrt(W L))^2 + (smm_w / (W sqrt(L)))^2 + (smm_l / (L sqrt(W)))^2), relative |")
    out.append("| cap_cmim | `cap_carea_mm` = agauss(1, 0.01) | 0.01 / sqrt(W L), relative |")
    out.append("")
    out.append(
        "The kit draws the rppd terms as gauss(1, 1), with a mean of one sigma. That mean is common to "
        "every resistor of one size, so it cancels between the matched detectors and is left out. A "
        "threshold step is applied to the device's `delvto`, a mobility step to its `factuo`, a resistor "
        "step to its body length (the sheet-resistance part alone) and a capacitor step to its `scale`. "
        "For an amplifier, only the inverting input device (XM2) and the output side of the mirror (XM4) "
        "are shifted. Their partners give the same shift with the opposite sign, so the group counts two "
        "devices.")
    out.append("")

    out.append("## 2 Contributions")
    out.append("")
    out.append(
        f"The nominal run reads {zero0:.3f} mV at the zero anchor and {full0:.3f} mV at the full-scale "
        "anchor. Sensitivity is the anchor's shift per mV of threshold or per percent of value, and the "
        "contribution is its magnitude times the group's one sigma (times sqrt(2) for a pair).")
    out.append("")
    out.append("| Block | Device | W x L (um) | One sigma | Zero sensitivity | Zero (mV) | "
               "Full-scale sensitivity | Full-scale (mV) |")
    out.append("|---|---|---|---|---|---|---|---|")
    for r in rows:
        unit = UNITS[r["kind"]]
        per = "mV/mV" if unit == "mV" else "mV/%"
        count = " (x2)" if r["count"] > 1 else ""
        out.append(f"| {r['block']} | {r['device']}{count} | {r['size']} | {r['sigma']:.3f} {unit} | "
                   f"{r['zero_s']:+.3f} {per} | {r['zero_c']:.3f} | {r['full_s']:+.3f} {per} | {r['full_c']:.3f} |")
    out.append(f"| **sum in quadrature** | | | | | **{zero_total:.2f}** | | **{full_total:.2f}** |")
    out.append("")

    out.append("The table groups the contributions by block, each summed in quadrature.")
    out.append("")
    out.append("| Block | Zero (mV) | Full-scale (mV) |")
    out.append("|---|---|---|")
    blocks = []
    for r in rows:
        if r["block"] not in blocks:
            blocks.append(r["block"])
    for block in blocks:
        zero = math.sqrt(sum(r["zero_c"] ** 2 for r in rows if r["block"] == block))
        full = math.sqrt(sum(r["full_c"] ** 2 for r in rows if r["block"] == block))
        out.append(f"| {block} | {zero:.2f} | {full:.2f} |")
    out.append("")

    out.append("## 3 Sampled draws")
    out.append("")
    out.append(
        "The estimate is compared with 20-sample runs of the `sweep` testbench at tt "
        "(`signoff sim signoff/moudet.toml sweep --corner tt --samples 20`, with `--seed` for another "
        "draw), which draw every device of the macro. The 3-sigma figure is the larger magnitude of the "
        "mean plus or less three sigma, as the specification's rows read it. The estimate from 20 samples "
        "carries about a sixth of its own value as spread.")
    out.append("")
    out.append(f"The draws of the present sizes, with the estimate of this table ({zero_total:.2f} mV "
               f"and {full_total:.2f} mV), are listed below.")
    out.append("")
    out.extend(draw_table(current))
    if current:
        zero_ratio = [zero_total / float(d["zero_sigma_mv"]) for d in current]
        full_ratio = [full_total / float(d["full_sigma_mv"]) for d in current]
        out.append("")
        sigmas = "sampled sigma" if len(current) == 1 else "sampled sigmas, in the order of the table,"
        out.append(f"The sum in quadrature is {ratio_text(zero_ratio)} the {sigmas} at the zero anchor and "
                   f"{ratio_text(full_ratio)} at the full-scale anchor.")
    if earlier:
        out.append("")
        out.append("Draws of earlier sizes are kept for reference.")
        out.append("")
        out.extend(draw_table(earlier, with_sizes=True))
    out.append("")
    TABLE.write_text("\n".join(out))


def ratio_text(ratios):
    words = [f"{r:.2f}" for r in ratios]
    return (words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]) + " times"


def draw_table(draws, with_sizes=False):
    if not draws:
        return ["No sampled draw of these sizes has been recorded."]
    head = "| Seed | Samples | Zero mean (mV) | Zero sigma (mV) | Zero 3 sigma (mV) | " \
           "Full-scale mean (mV) | Full-scale sigma (mV) | Full-scale 3 sigma (mV) | Run |"
    rule = "|---|---|---|---|---|---|---|---|---|"
    if with_sizes:
        head += " Sizes |"
        rule += "---|"
    lines = [head, rule]
    for d in draws:
        zm, zs = float(d["zero_mean_mv"]), float(d["zero_sigma_mv"])
        fm, fs = float(d["full_mean_mv"]), float(d["full_sigma_mv"])
        line = (f"| {d['seed']} | {d['samples']} | {zm:.2f} | {zs:.2f} | {abs(zm) + 3 * zs:.2f} | "
                f"{fm:.2f} | {fs:.2f} | {abs(fm) + 3 * fs:.2f} | {d['run']} |")
        if with_sizes:
            line += f" {d['sizes']} |"
        lines.append(line)
    return lines


#----------------------------------------------------------------------
# Command
#----------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="doc/notes/mismatch.py",
                                     description="Run the perturbations of the mismatch testbench and "
                                                 "write the anchor mismatch table.")
    parser.add_argument("--runs", default="build/mismatch", help="folder for the runs")
    parser.add_argument("--reuse", action="store_true", help="read the logs of earlier runs in --runs")
    parser.add_argument("--add-draw", metavar="LOG", help="record a sampled sweep run's output first")
    parser.add_argument("--seed", help="seed of that run")
    parser.add_argument("--label", help="where that run is kept, for the table")
    args = parser.parse_args(argv)

    try:
        if args.add_draw:
            if not (args.seed and args.label):
                raise TableError("--add-draw needs --seed and --label")
            add_draw(args.add_draw, args.seed, args.label)
        kit = kit_parameters()
        runs = (ROOT / args.runs) if not Path(args.runs).is_absolute() else Path(args.runs)
        results = run_all(runs, args.reuse)
        rows = budget(results, kit)
        write_table(rows, results, read_draws(), "python3 doc/notes/mismatch.py")
    except (TableError, OSError, ValueError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
