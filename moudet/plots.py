#======================================================================
# plots.py    datasheet curves from the benches' run folders
#======================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

from moudet.loopgain import LOOPS, loop_gain, middlebrook, read_tones
from moudet.readback import error_pct, read_curve
from moudet.records import MeasureError, read_points, read_values, read_wrdata
from moudet.transient import remove_ripple

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE    = (6.0, 3.6)
DPI     = 110


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _folder(root, bench, run):
    folder = Path(root) / "spec" / bench / run
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no run folder")
    return folder


def _samples(root, bench):
    found = sorted((Path(root) / "spec" / bench).glob("tt_sample_*"))
    if not found:
        raise MeasureError(f"{root}: no mismatch samples of {bench}")
    return found


def _save(figure, path, note):
    figure.text(0.99, 0.01, note, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)


#----------------------------------------------------------------------
# Curves
#----------------------------------------------------------------------

def transfer(plt, root, path, note):
    curve = read_curve()
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(curve.amp, curve.out, color="0.6", lw=1, label="readback curve (tt)")
    for corner in CORNERS:
        amp, out = read_points(_folder(root, "sweep", corner) / "sweep_points.txt")
        axis.plot(amp, out, "o-", color=COLOURS[corner], label=corner)
    axis.set_xlabel("input amplitude (Vp)")
    axis.set_ylabel("out (V)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    _save(figure, path, note)


def calibrated_error(plt, root, path, note):
    curve = read_curve()
    figure, axis = plt.subplots(figsize=SIZE)

    spread = []
    for folder in _samples(root, "sweep"):
        amp, out = read_points(folder / "sweep_points.txt")
        keep = amp >= 0.2 - 1e-9
        spread.append([error_pct(a, o, curve) for a, o in zip(amp[keep], out[keep])])
    spread = np.array(spread)
    axis.fill_between(amp[keep], spread.min(axis=0), spread.max(axis=0), color="tab:blue", alpha=0.15,
                      label=f"tt, {len(spread)} mismatch samples")

    for corner in CORNERS:
        amp, out = read_points(_folder(root, "sweep", corner) / "sweep_points.txt")
        keep = amp >= 0.2 - 1e-9
        axis.plot(amp[keep], [error_pct(a, o, curve) for a, o in zip(amp[keep], out[keep])], "o-",
                  color=COLOURS[corner], label=corner)
    for limit in (15, -15):
        axis.axhline(limit, color="k", lw=0.8, ls="--")
    axis.set_xlabel("input amplitude (Vp)")
    axis.set_ylabel("readback error (%)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    _save(figure, path, note)


def startup(plt, root, path, note):
    figure, axes = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1]))
    for corner in CORNERS:
        folder = _folder(root, "startup", corner)
        en_s = read_values(folder / "startup_times.txt", ("en_s",))["en_s"]
        time, (zero, full) = read_wrdata(folder / "startup.txt", 2)
        for axis, value in zip(axes, (zero, full)):
            t, v = remove_ripple(time, value)
            axis.plot(1e6 * (t - en_s), v, color=COLOURS[corner], label=corner)
    for axis, title, target in zip(axes, ("zero replica", "full-scale replica"), (0.85, 0.65)):
        axis.axhspan(target - 2e-3, target + 2e-3, color="0.8")
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("time from en (us)")
        axis.set_xlim(left=-0.2)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("replica output (V)")
    axes[0].legend(fontsize=8)
    _save(figure, path, note)


def loops(plt, root, path, note):
    figure, axes = plt.subplots(2, 2, figsize=(SIZE[0] * 1.4, SIZE[1] * 1.5), sharex=True)
    for corner in CORNERS:
        folder = _folder(root, "loops", corner)
        tones, fundamental = read_tones(folder / "loops_tones.txt")
        v_time, voltages = read_wrdata(folder / "loops.txt", 4)
        i_time, currents = read_wrdata(folder / "loops_current.txt", 4)
        for index, name in enumerate(LOOPS):
            pair = slice(2 * index, 2 * index + 2)
            frequencies, tv = loop_gain(v_time, *voltages[pair], tones[name], fundamental)
            _, ti = loop_gain(i_time, *currents[pair], tones[name], fundamental)
            gain = middlebrook(tv, ti)
            axes[0][index].semilogx(frequencies / 1e6, 20 * np.log10(np.abs(gain)), "o-",
                                    color=COLOURS[corner], ms=3, label=corner)
            axes[1][index].semilogx(frequencies / 1e6, np.degrees(np.unwrap(np.angle(gain))), "o-",
                                    color=COLOURS[corner], ms=3)
            axes[0][index].set_title(f"{name} loop", fontsize=9)
    for index in range(2):
        axes[0][index].axhline(0, color="k", lw=0.8)
        axes[1][index].axhline(-180 + 55, color="k", lw=0.8, ls="--")
        axes[1][index].set_xlabel("frequency (MHz)")
        for row in range(2):
            axes[row][index].grid(alpha=0.3, which="both")
    axes[0][0].set_ylabel("loop gain (dB)")
    axes[1][0].set_ylabel("loop phase (deg)")
    axes[0][0].legend(fontsize=8)
    _save(figure, path, note)


def test_pin(plt, root, path, note):
    figure, axis = plt.subplots(figsize=SIZE)
    time, (pin, out, vg, vp) = read_wrdata(_folder(root, "testpin", "tt") / "testpin.txt", 4)
    axis.plot(1e6 * time, pin, color="k", lw=1.2, label="test_pin")
    for value, name, colour in ((out, "out", "tab:blue"), (vg, "vg", "tab:green"), (vp, "vp", "tab:red")):
        axis.plot(1e6 * time, value, ls="--", lw=0.8, color=colour, label=name)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("voltage (V)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, ncol=4)
    _save(figure, path, note)


PLOTS = {
    "transfer.png":  transfer,
    "error.png":     calibrated_error,
    "startup.png":   startup,
    "loops.png":     loops,
    "testpin.png":   test_pin,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m moudet.plots")
    parser.add_argument("root", help="run folder of signoff run signoff/moudet.toml")
    parser.add_argument("--run", required=True, help="what made the run folders, printed on each plot")
    parser.add_argument("-o", "--output", default="doc/plots")
    args = parser.parse_args(argv)

    plt = _pyplot()
    Path(args.output).mkdir(parents=True, exist_ok=True)
    failed = 0
    for name, draw in PLOTS.items():
        try:
            draw(plt, args.root, Path(args.output) / name, args.run)
        except MeasureError as error:
            print(f"moudet.plots {name}: {error}", file=sys.stderr)
            failed += 1
        plt.close("all")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
