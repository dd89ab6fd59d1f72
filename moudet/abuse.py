#======================================================================
# abuse.py    recovery figures of the abuse records
#======================================================================

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from moudet.records import MeasureError, read_lines, read_wrdata
from moudet.transient import mean_between, remove_ripple

TARGETS_V     = {"out_zero": 0.85, "out_full": 0.65, "out": 0.85}
BAND_V        = 2e-3
FINAL_S       = 0.2e-6
GRID_S        = 25e-12
EDGE_S        = 5e-9      # the ripple filter trims half its width from each end
LOGIC_SIGNALS = ("ready", "lock")

# record, corner, what it does
RECORDS = (
    ("tone_late", "tt",      "whole macro, reference tone absent at enable and arriving 3 us late"),
    ("test_sel",  "tt",      "whole macro, test_sel cycled 1, 2, 3, 0 with the loops running. Each code is "
                             "held for 1.5 us, less than the 10 us in which the specification lets the test "
                             "pin settle, so the test-pin figure is the error left at the end of that window "
                             "and the testpin testbench gives the settled error"),
    ("en_toggle", "tt",      "whole macro, en dropped for 300 ns mid-settle and raised again"),
    ("tone_lost", "tt",      "core, reference tone lost for 1 us and returning"),
    ("tone_lost", "ss_cold", "core, reference tone lost for 1 us and returning"),
    ("overdrive", "tt",      "core, 1 Vp on rf_in for 0.5 us, integrated by Gear at reltol 1e-4"),
    ("overdrive", "ss_cold", "core, 1 Vp on rf_in for 0.5 us, integrated by Gear at reltol 1e-4"),
)


@dataclass
class Event:
    name:  str
    start: float
    end:   float
    node:  str = ""


@dataclass
class Settling:
    final_v:     float
    offset_mv:   float
    peak_mv:     float
    recovery_us: float | None


@dataclass
class EventResult:
    event:    Event
    outputs:  dict = field(default_factory=dict)
    edges:    dict = field(default_factory=dict)
    pin_mv:   float | None = None
    warnings: list = field(default_factory=list)


#----------------------------------------------------------------------
# Records
#----------------------------------------------------------------------

def read_events(path):
    """Signal names and events of a record: 'signals A B ...', then 'name start end [node]' lines."""
    lines = read_lines(path)
    head = lines[0].split()
    if head[0] != "signals" or len(head) < 2:
        raise MeasureError(f"{path}: first line must name the signals")
    signals = head[1:]

    events = []
    for line in lines[1:]:
        fields = line.split()
        if len(fields) not in (3, 4):
            raise MeasureError(f"{path}: line {line!r} is not 'name start end [node]'")
        try:
            start, end = float(fields[1]), float(fields[2])
        except ValueError:
            raise MeasureError(f"{path}: line {line!r} has a time that is not a number") from None
        if not end > start:
            raise MeasureError(f"{path}: event {fields[0]} ends before it starts")
        node = fields[3] if len(fields) == 4 else ""
        if node and node not in signals:
            raise MeasureError(f"{path}: event {fields[0]} selects {node}, which the record lacks")
        events.append(Event(fields[0], start, end, node))
    if not events:
        raise MeasureError(f"{path}: no events")
    return signals, events


def resample(time, value):
    """Uniform grid fine enough for the ripple filter, because steps grow long while no tone runs."""
    grid = np.arange(time[0], time[-1], GRID_S)
    return grid, np.interp(grid, time, value)


#----------------------------------------------------------------------
# Measures
#----------------------------------------------------------------------

def logic_edges(time, value, threshold):
    """(time, new level) at each crossing of threshold, linearly interpolated."""
    high = value > threshold
    edges = []
    for index in np.flatnonzero(high[1:] != high[:-1]):
        left, right = value[index], value[index + 1]
        fraction = (threshold - left) / (right - left)
        edges.append((float(time[index] + fraction * (time[index + 1] - time[index])), int(high[index + 1])))
    return edges


def settling(time, value, start, end, target):
    """Final value, its offset from target, the largest excursion and the recovery time after start.

    Recovery is the time from start to the last exit from final +/- 2 mV, where final is the mean of
    the event's last 0.2 us. It is None when the output is still outside the band in that window."""
    if start < time[0] - EDGE_S or end > time[-1] + EDGE_S:
        raise MeasureError(f"record of {time[0] * 1e6:.4g} to {time[-1] * 1e6:.4g} us does not cover "
                           f"{start * 1e6:.4g} to {end * 1e6:.4g} us")
    end = min(end, time[-1]) - EDGE_S
    final = mean_between(time, value, end - FINAL_S, end)

    inside = (time >= start) & (time <= end)
    t, error = time[inside], value[inside] - final
    if len(t) < 2:
        raise MeasureError(f"no samples between {start * 1e6:.4g} and {end * 1e6:.4g} us")
    peak = float(error[np.argmax(np.abs(error))])

    outside = np.flatnonzero(np.abs(error) > BAND_V)
    if len(outside) == 0:
        recovery = 0.0
    elif t[outside[-1]] >= end - FINAL_S:
        recovery = None
    else:
        recovery = float(t[outside[-1] + 1] - start)
    return Settling(final, 1e3 * (final - target), 1e3 * peak, None if recovery is None else 1e6 * recovery)


def measure_record(folder):
    folder = Path(folder)
    signals, events = read_events(folder / "abuse_events.txt")
    raw_time, columns = read_wrdata(folder / "abuse.txt", len(signals))
    traces = dict(zip(signals, columns))
    for name in ("out_zero", "out_full"):
        if name not in traces:
            raise MeasureError(f"{folder}: record lacks {name}")

    logic = {}
    for name in LOGIC_SIGNALS:
        if name in traces:
            swing = np.max(traces[name]) if np.max(traces[name]) > 0.5 else 1.2
            logic[name] = logic_edges(raw_time, traces[name], swing / 2)

    smooth = {}
    for name, value in traces.items():
        if name in LOGIC_SIGNALS:
            continue
        grid, uniform = resample(raw_time, value)
        smooth[name] = remove_ripple(grid, uniform)

    results = []
    for event in events:
        result = EventResult(event)
        for name in ("out_zero", "out_full", "out"):
            if name in smooth:
                time, value = smooth[name]
                result.outputs[name] = settling(time, value, event.start, event.end, TARGETS_V[name])
        for name, edges in logic.items():
            result.edges[name] = [(t, level) for t, level in edges if event.start <= t < event.end]

        if event.node:
            if "test_pin" not in smooth:
                raise MeasureError(f"{folder}: event {event.name} selects a node, but the record has no test_pin")
            pin_time, pin = smooth["test_pin"]
            node_time, node = smooth[event.node]
            span = (event.end - FINAL_S, min(event.end, pin_time[-1]))
            result.pin_mv = 1e3 * (mean_between(pin_time, pin, *span) - mean_between(node_time, node, *span))

        result.warnings = ready_warnings(result, smooth)
        results.append(result)
    return results


def ready_warnings(result, smooth):
    """Each rise of ready while an anchor is off its target by more than 2 mV or still moving."""
    warnings = []
    for t, level in result.edges.get("ready", []):
        if level != 1:
            continue
        for name in ("out_zero", "out_full"):
            time, value = smooth[name]
            now = float(np.interp(t, time, value))
            off = 1e3 * (now - TARGETS_V[name])
            if abs(off) > 1e3 * BAND_V:
                warnings.append(f"ready rose at {t * 1e6:.3f} us with {name} {off:+.1f} mV from its target")
            settle = result.outputs[name].recovery_us
            if settle is None or result.event.start + 1e-6 * settle > t:
                warnings.append(f"ready rose at {t * 1e6:.3f} us while {name} was still settling")
    return warnings


#----------------------------------------------------------------------
# Report
#----------------------------------------------------------------------

def _edges_text(edges):
    if not edges:
        return "no change"
    return ", ".join(f"{'rises' if level else 'falls'} at {t * 1e6:.3f} us" for t, level in edges)


def _settling_text(name, settle):
    recovery = ("still outside 2 mV at the end" if settle.recovery_us is None
                else f"within 2 mV after {settle.recovery_us:.2f} us")
    return (f"{name} {recovery}, largest excursion {settle.peak_mv:+.1f} mV, "
            f"final {settle.offset_mv:+.2f} mV from its target")


def report_record(name, corner, what, results):
    lines = [f"### {name} at {corner}", "", f"The record runs the {what}.", "",
             "The table gives, for each event, the outputs' recovery, the edges of `ready` and `lock`, "
             "and the test pin less the selected node at the end of the event's window.", "",
             "| Event | From (us) | To (us) | Outputs | ready | lock | Test pin at the end |",
             "|---|---|---|---|---|---|---|"]
    for result in results:
        event = result.event
        outputs = "<br>".join(_settling_text(n, s) for n, s in result.outputs.items())
        ready = _edges_text(result.edges["ready"]) if "ready" in result.edges else "not in the record"
        lock = _edges_text(result.edges["lock"]) if "lock" in result.edges else "not in the record"
        pin = f"{result.pin_mv:+.2f} mV against {event.node}" if result.pin_mv is not None else ""
        lines.append(f"| {event.name} | {event.start * 1e6:.3f} | {event.end * 1e6:.3f} | {outputs} "
                     f"| {ready} | {lock} | {pin} |")
    warnings = [w for result in results for w in result.warnings]
    lines.append("")
    if warnings:
        lines.append("`ready` rose before the loops had settled in this record:")
        lines.append("")
        lines.extend(f"- {w}" for w in warnings)
    else:
        lines.append("`ready` did not rise while an anchor was off its target by more than 2 mV or still settling.")
    lines.append("")
    return lines, bool(warnings)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m moudet.abuse")
    parser.add_argument("root", help="folder holding one run folder a record (make abuse)")
    parser.add_argument("--run", required=True, help="what made the records, for the document")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    body, missing, flagged = [], [], []
    for name, corner, what in RECORDS:
        folder = Path(args.root) / name / "spec" / name / corner
        try:
            results = measure_record(folder)
        except MeasureError as error:
            missing.append(f"{name} at {corner}: {error}")
            body += [f"### {name} at {corner}", "", f"No figures: {error}", ""]
            continue
        lines, warned = report_record(name, corner, what, results)
        body += lines
        if warned:
            flagged.append(f"{name} at {corner}")

    head = ["# Abuse records", "",
            "<!-- generated by python3 -m moudet.abuse from the run folders of make abuse -->", "",
            f"The records below come from {args.run}. Each runs a case outside normal operation on the "
            "drawn core with every other block as a schematic, and times the recovery of the replica "
            "outputs to within 2 mV of their final value, the final value being the mean of the event's "
            "last 0.2 us. The 2.4 GHz ripple is removed by a sliding mean over 16 periods first.", ""]
    if flagged:
        head += ["`ready` rose while the loops were still settling or off target in: "
                 + ", ".join(flagged) + ". These cases stay on the pending list.", ""]
    if missing:
        head += ["Records without figures: " + "; ".join(missing) + ".", ""]
    Path(args.output).write_text("\n".join(head + body))
    for line in missing:
        print(f"moudet.abuse: {line}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
