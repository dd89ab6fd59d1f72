#======================================================================
# test_sweep.py    sweep and top-level error figures
#======================================================================

import numpy as np
import pytest

from conftest import CASES, assert_failed, place, run_bench
from moudet.bench import sweep_figures, top_figures
from moudet.readback import read_curve
from moudet.records import MeasureError
from test_transient import approach, last_exit, ringing, write_startup


#----------------------------------------------------------------------
# Known answers
#----------------------------------------------------------------------

def test_sweep_known_answer(square_curve):
    figures = sweep_figures(CASES / "sweep_known.txt", square_curve)
    assert figures["error_pct"] == pytest.approx(5.0, abs=1e-9)
    assert figures["error_stretch_pct"] == pytest.approx(4.0, abs=1e-9)
    assert figures["zero_offset_mv"] == pytest.approx(1.2, abs=1e-9)
    assert figures["full_offset_mv"] == pytest.approx(9.375, abs=1e-9)


def test_sweep_worst_is_largest_magnitude_in_either_order(square_curve):
    low = sweep_figures(CASES / "sweep_worst_low.txt", square_curve)
    high = sweep_figures(CASES / "sweep_worst_high.txt", square_curve)
    assert low["error_pct"] == pytest.approx(7.0, abs=1e-9)
    assert low["error_stretch_pct"] == pytest.approx(7.0, abs=1e-9)
    assert high["error_pct"] == pytest.approx(7.0, abs=1e-9)
    assert high["error_stretch_pct"] == pytest.approx(5.0, abs=1e-9)


def test_output_held_above_zero_anchor_reads_gross_error(square_curve):
    # 0.86 V reads -0.16 Vp, so -180% at 0.2 Vp
    figures = sweep_figures(CASES / "sweep_stuck.txt", square_curve)
    assert figures["error_pct"] == pytest.approx(180.0, abs=1e-9)
    assert figures["zero_offset_mv"] == pytest.approx(10.0, abs=1e-9)


def test_output_below_full_anchor_is_not_clamped(square_curve):
    figures = sweep_figures(CASES / "sweep_below_full.txt", square_curve)
    assert figures["error_pct"] == pytest.approx(100 * 0.05 * 0.01 / 0.053125 / 0.4, abs=1e-9)
    assert figures["full_offset_mv"] == pytest.approx(-10.0, abs=1e-9)


def test_top_worst_in_either_order(square_curve):
    assert top_figures(CASES / "top_worst_full.txt", square_curve)["error_pct"] == pytest.approx(6.0, abs=1e-9)
    assert top_figures(CASES / "top_worst_low.txt", square_curve)["error_pct"] == pytest.approx(6.0, abs=1e-9)


#----------------------------------------------------------------------
# Command, through the committed table
#----------------------------------------------------------------------

def committed_points(path, reading):
    """Points whose outputs read back as reading[amp] through the committed table."""
    curve = read_curve()
    rows = [(amp, np.interp(read, curve.amp, curve.out)) for amp, read in reading.items()]
    np.savetxt(path, rows, header="amp_vp out_v", fmt="%.12g")


def test_sweep_command(tmp_path):
    committed_points(tmp_path / "sweep_points.txt", {0: 0, 0.2: 0.209, 0.25: 0.25, 0.3: 0.276, 0.4: 0.4})
    run = run_bench("sweep", tmp_path)
    assert run.code == 0, run.stderr
    assert set(run.figures) == {"error_pct", "error_stretch_pct", "zero_offset_mv", "full_offset_mv"}
    assert run.figures["error_pct"] == pytest.approx(8.0, abs=1e-4)
    assert run.figures["error_stretch_pct"] == pytest.approx(8.0, abs=1e-4)


def test_top_command(tmp_path):
    committed_points(tmp_path / "top_points.txt", {0: 0, 0.2: 0.191, 0.4: 0.416})
    write_startup(tmp_path, approach, ringing)
    run = run_bench("top", tmp_path)
    assert run.code == 0, run.stderr
    assert run.figures == {"error_pct": pytest.approx(4.5, abs=1e-4),
                           "zero_settle_us": pytest.approx(last_exit(approach, 0.85) * 1e6, abs=0.01),
                           "full_settle_us": pytest.approx(last_exit(ringing, 0.65) * 1e6, abs=0.01)}


#----------------------------------------------------------------------
# Bad input
#----------------------------------------------------------------------

@pytest.mark.parametrize("case", [
    "sweep_no_zero.txt", "sweep_no_full.txt", "sweep_no_low.txt", "sweep_text.txt", "sweep_three_columns.txt",
    "sweep_twice.txt", "sweep_railed.txt", "sweep_empty.txt",
])
def test_sweep_command_fails_on_bad_file(tmp_path, case):
    place(case, tmp_path, "sweep_points.txt")
    assert_failed(run_bench("sweep", tmp_path))


def test_sweep_command_fails_without_file(tmp_path):
    assert_failed(run_bench("sweep", tmp_path))


def test_sweep_command_fails_without_run_folder(tmp_path):
    assert_failed(run_bench("sweep", tmp_path, SIGNOFF_DIR=""))


@pytest.mark.parametrize("case", ["top_no_low.txt", "sweep_text.txt", "sweep_empty.txt"])
def test_top_command_fails_on_bad_file(tmp_path, case):
    place(case, tmp_path, "top_points.txt")
    assert_failed(run_bench("top", tmp_path))


def test_top_command_fails_without_file(tmp_path):
    assert_failed(run_bench("top", tmp_path))


def test_top_command_fails_without_settling_record(tmp_path):
    committed_points(tmp_path / "top_points.txt", {0: 0, 0.2: 0.191, 0.4: 0.416})
    assert_failed(run_bench("top", tmp_path))


def test_unknown_command_fails(tmp_path):
    assert run_bench("sweeps", tmp_path).code != 0


def test_railed_row_raises_rather_than_clamps(square_curve):
    with pytest.raises(MeasureError):
        sweep_figures(CASES / "sweep_railed.txt", square_curve)
