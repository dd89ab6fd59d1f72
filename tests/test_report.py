#======================================================================
# test_report.py    transfer table of the main job
#======================================================================

import numpy as np

from moudet.readback import read_curve
from moudet.report import main


def write_points(folder, rows):
    lines = ["# amp_vp out_v"] + [f"{amp:.3f} {out:.6f}" for amp, out in rows]
    (folder / "sweep_points.txt").write_text("\n".join(lines) + "\n")


def test_points_on_the_curve_read_back_exactly(tmp_path, capsys):
    curve = read_curve()
    amps = [0.0, 0.2, 0.25, 0.3, 0.4]
    write_points(tmp_path, [(a, float(np.interp(a, curve.amp, curve.out))) for a in amps])
    assert main([str(tmp_path)]) == 0
    table = capsys.readouterr().out.splitlines()[1:]
    assert len(table) == len(amps)
    errors = [float(line.split()[3]) for line in table[1:]]
    assert errors == [0.0] * 4


def test_high_output_reads_low_amplitude(tmp_path, capsys):
    curve = read_curve()
    out = float(np.interp(0.2, curve.amp, curve.out)) + 0.005
    write_points(tmp_path, [(0.2, out)])
    assert main([str(tmp_path)]) == 0
    error = float(capsys.readouterr().out.splitlines()[1].split()[3])
    assert error < -2


def test_missing_and_garbled_sweeps_fail(tmp_path):
    assert main([str(tmp_path)]) == 1
    (tmp_path / "sweep_points.txt").write_text("0.2 zero\n")
    assert main([str(tmp_path)]) == 1
