#======================================================================
# merge_fingers.py    one instance a device from Magic's fingers
#======================================================================
# Magic writes every drawn finger as its own MOS instance, and every
# shorted dummy as well. The rfmode=1 NMOS then runs as 24 non-quasi-static
# instances instead of three, which made the extracted core four times
# slower. Fingers that share all four nets, the model and the length are
# merged into one instance with ng fingers and the summed width and
# junctions, which is how the kit's model describes a multi-finger device.
# Instances with every terminal on one net carry no current and no charge,
# and are dropped.
#
# Metal that touches no device and no port floats, and signoff ties each
# such net to ground through 1e15 ohm. Those nodes made the solver six
# times slower. Each floating net is removed by node elimination of its
# capacitors (C_ij = C_i C_j / sum C), which is exact for an uncharged
# island, so every coupling it carried stays in the netlist.

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
PARAMETER  = re.compile(r"^(\w+)=(\S+)$")
SCALE      = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def split_instance(line):
    words = line.split()
    parameters = {}
    while words and PARAMETER.match(words[-1]):
        name, text = PARAMETER.match(words.pop()).groups()
        parameters[name] = text
    return words[0], words[1:-1], words[-1], dict(reversed(list(parameters.items())))


def merge(lines):
    kept, groups, dropped = [], {}, 0
    for line in lines:
        if not line.startswith("X"):
            kept.append(line)
            continue
        name, nets, model, parameters = split_instance(line)
        if len(set(nets)) == 1:
            dropped += 1
            continue
        if model not in MOS_MODELS:
            kept.append(line)
            continue
        drain, gate, source, bulk = nets
        key = (model, frozenset((drain, source)), gate, bulk, parameters["l"], parameters.get("rfmode"))
        groups.setdefault(key, []).append((name, nets, parameters))
        if len(groups[key]) == 1:
            kept.append(key)

    merged = []
    for item in kept:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        fingers = groups[item]
        name, (drain, gate, source, bulk), first = fingers[0]
        totals = {"w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for _, nets, parameters in fingers:
            same = nets[0] == drain
            totals["w"] += value(parameters["w"])
            totals["ad"] += value(parameters["ad" if same else "as"])
            totals["as"] += value(parameters["as" if same else "ad"])
            totals["pd"] += value(parameters["pd" if same else "ps"])
            totals["ps"] += value(parameters["ps" if same else "pd"])
        words = [name, drain, gate, source, bulk, item[0],
                 f"w={totals['w']:.6g}", f"l={first['l']}", f"ng={len(fingers)}",
                 f"ad={totals['ad']:.6g}", f"as={totals['as']:.6g}",
                 f"pd={totals['pd']:.6g}", f"ps={totals['ps']:.6g}"]
        words += [f"{key}={text}" for key, text in first.items()
                  if key not in ("w", "l", "ng", "ad", "as", "pd", "ps")]
        merged.append(" ".join(words))
    return merged, dropped


def eliminate_floating(lines):
    header = next(line for line in lines if line.startswith(".subckt"))
    ports = set(header.split()[2:])
    used = set()
    caps = {}
    others = []
    for line in lines:
        words = line.split()
        if line.startswith("C") and len(words) == 4:
            pair = tuple(sorted(words[1:3]))
            if pair[0] != pair[1]:
                caps[pair] = caps.get(pair, 0.0) + value(words[3])
            continue
        if line.startswith("R") and len(words) == 4 and words[2] == "0" and value(words[3]) >= 1e12:
            continue
        others.append(line)
        if line.startswith(("X", "R")):
            used.update(word for word in words[1:] if "=" not in word)
    nets = {net for pair in caps for net in pair}
    floating = sorted(nets - used - ports - {"0"})

    for net in floating:
        star = {}
        for pair in [pair for pair in caps if net in pair]:
            other = pair[1] if pair[0] == net else pair[0]
            star[other] = star.get(other, 0.0) + caps.pop(pair)
        total = sum(star.values())
        neighbours = sorted(star)
        for i, first in enumerate(neighbours):
            for second in neighbours[i + 1:]:
                pair = (first, second)
                caps[pair] = caps.get(pair, 0.0) + star[first] * star[second] / total

    ends = [index for index, line in enumerate(others) if line.startswith(".ends")]
    cap_lines = [f"Cw{index} {a} {b} {c:.6g}" for index, ((a, b), c) in enumerate(sorted(caps.items()))]
    return others[:ends[-1]] + cap_lines + others[ends[-1]:], len(floating)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="merge_fingers.py")
    parser.add_argument("netlist")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    lines = Path(args.netlist).read_text().splitlines()
    if not any(line.startswith(".subckt") for line in lines):
        print(f"merge_fingers: {args.netlist} holds no subcircuit", file=sys.stderr)
        return 1
    merged, dropped = merge(lines)
    merged, floating = eliminate_floating(merged)
    header = (f"* generated by layout/merge_fingers.py from {args.netlist}; fingers merged, "
              f"{dropped} shorted dummies dropped, {floating} floating nets eliminated")
    Path(args.output).write_text("\n".join([header, *merged]) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
