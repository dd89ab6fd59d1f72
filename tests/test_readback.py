#======================================================================
# test_readback.py    readback curve and its generator
#======================================================================

import numpy as np
import pytest

from conftest import CASES
from moudet import make_curve
from moudet.readback import TYPICAL_CURVE, amplitude, error_pct, read_curve
from moudet.records import MeasureError


def square_out(amp):
    return 0.85 - 0.2 * (amp / 0.4) ** 2


#----------------------------------------------------------------------
# Committed table
#----------------------------------------------------------------------

def test_committed_table_says_how_it_was_made():
    header = TYPICAL_CURVE.read_text().splitlines()[0]
    assert header.startswith("#")
    assert "python3 -m moudet.make_curve" in header


def test_committed_table_passes_its_checks():
    curve = read_curve()
    assert curve.amp[0] == 0 and curve.amp[-1] >= 0.5
    assert np.all(np.diff(curve.out) < 0)


def test_generator_writes_sorted_table_from_a_sweep(tmp_path):
    table = tmp_path / "curve.csv"
    assert make_curve.main([str(CASES / "curve_points_unordered.txt"), "-o", str(table)]) == 0
    lines = table.read_text().splitlines()
    assert lines[0].startswith("# generated from the typical-corner sweep by python3 -m moudet.make_curve")
    assert lines[1] == "amp_vp,out_v"
    written = np.array([[float(cell) for cell in line.split(",")] for line in lines[2:]])
    np.testing.assert_array_equal(written[:, 0], [0, 0.1, 0.2, 0.3, 0.4, 0.5])
    np.testing.assert_allclose(written[:, 1], 0.85 - 0.2 * (written[:, 0] / 0.4) ** 2, atol=1e-12)


def test_generator_square_law_is_marked_provisional(tmp_path):
    table = tmp_path / "curve.csv"
    assert make_curve.main(["--square-law", "-o", str(table)]) == 0
    lines = table.read_text().splitlines()
    assert "provisional" in lines[0]
    curve = read_curve(table)
    np.testing.assert_allclose(curve.out, square_out(curve.amp), atol=1e-12)
    assert curve.amp[-1] == pytest.approx(0.5)


def test_generator_refuses_a_garbled_sweep(tmp_path, capsys):
    table = tmp_path / "curve.csv"
    assert make_curve.main([str(CASES / "sweep_text.txt"), "-o", str(table)]) == 1
    assert "make_curve:" in capsys.readouterr().err
    assert not table.exists()


#----------------------------------------------------------------------
# Extended span (DR-8)
#----------------------------------------------------------------------

def test_output_below_full_anchor_reads_above_full_scale(square_curve):
    # 0.64 V lies between the 0.4 and 0.45 Vp rows
    expected = 0.4 + 0.05 * (0.65 - 0.64) / (0.65 - 0.596875)
    assert amplitude(0.64, square_curve) == pytest.approx(expected, abs=1e-12)
    assert amplitude(0.64, square_curve) > 0.4


def test_output_above_zero_anchor_reads_negative(square_curve):
    # extrapolated on the first segment, whose slope is -0.0625 V/Vp
    assert amplitude(0.86, square_curve) == pytest.approx(-0.01 / 0.0625, abs=1e-12)


def test_committed_table_reads_past_both_anchors():
    curve = read_curve()
    assert amplitude(0.64, curve) > 0.4
    assert amplitude(0.86, curve) < 0


def test_output_past_the_last_row_extrapolates(square_curve):
    slope = (0.5375 - 0.596875) / 0.05
    assert amplitude(0.52, square_curve) == pytest.approx(0.5 + (0.52 - 0.5375) / slope, abs=1e-12)


@pytest.mark.parametrize("out_v", [0.8701, 0.9, 0.4154, 0.3])
def test_output_beyond_extended_span_raises(square_curve, out_v):
    # the span runs from 0.87 V down to 0.5375 - 1.1875 * 0.1 = 0.41875 V
    with pytest.raises(MeasureError):
        amplitude(out_v, square_curve)


@pytest.mark.parametrize("out_v", [0.8699, 0.4188])
def test_output_just_inside_extended_span_reads(square_curve, out_v):
    assert np.isfinite(amplitude(out_v, square_curve))


def test_table_past_farthest_point_ends_span_there():
    amp = np.arange(0, 0.701, 0.05)
    curve = make_curve.curve_from_points(amp, square_out(amp), "test")
    assert amplitude(square_out(0.59), curve) == pytest.approx(0.59, abs=2e-3)
    with pytest.raises(MeasureError):
        amplitude(square_out(0.61), curve)


def test_row_order_does_not_matter(square_curve):
    descending = read_curve(CASES / "curve_square_descending.csv")
    for out_v in (0.86, 0.845, 0.8, 0.7213, 0.66, 0.64, 0.55, 0.45):
        assert amplitude(out_v, descending) == amplitude(out_v, square_curve)


#----------------------------------------------------------------------
# Known answers
#----------------------------------------------------------------------

@pytest.mark.parametrize("amp", [0.3, 0.2237, 0.3871])
def test_square_law_reads_back(amp):
    curve = read_curve()
    if "provisional" not in TYPICAL_CURVE.read_text().splitlines()[0]:
        curve = make_curve.curve_from_points(*make_curve.square_law(), "square law")
    assert amplitude(square_out(amp), curve) == pytest.approx(amp, abs=0.5e-3)


def test_error_pct_has_sign_and_scale(square_curve):
    # 0.7375 V reads 0.3 Vp
    assert error_pct(0.25, 0.7375, square_curve) == pytest.approx(20.0, abs=1e-9)
    assert error_pct(0.375, 0.7375, square_curve) == pytest.approx(-20.0, abs=1e-9)


#----------------------------------------------------------------------
# Bad tables
#----------------------------------------------------------------------

@pytest.mark.parametrize("case", [
    "curve_text_cell.csv", "curve_missing_cell.csv", "curve_missing_column.csv", "curve_not_monotonic.csv",
    "curve_short.csv", "curve_nan.csv", "curve_empty.csv", "curve_absent.csv",
])
def test_bad_table_raises(case):
    with pytest.raises(MeasureError):
        read_curve(CASES / case)


def test_table_not_starting_at_zero_raises():
    with pytest.raises(MeasureError):
        make_curve.curve_from_points([0.1, 0.2, 0.3, 0.5], [0.84, 0.8, 0.74, 0.54], "test")


def test_table_of_three_points_raises():
    with pytest.raises(MeasureError):
        make_curve.curve_from_points([0, 0.25, 0.5], [0.85, 0.77, 0.54], "test")


#----------------------------------------------------------------------
# Generator
#----------------------------------------------------------------------

def test_generator_writes_table_from_sweep(tmp_path):
    amp = np.arange(0, 0.51, 0.05)
    sweep = tmp_path / "sweep.txt"
    np.savetxt(sweep, np.column_stack([amp[::-1], square_out(amp[::-1])]), header="amp_vp out_v")
    table = tmp_path / "curve.csv"
    assert make_curve.main([str(sweep), "-o", str(table)]) == 0

    header = table.read_text().splitlines()[0]
    assert header.startswith("# generated") and "python3 -m moudet.make_curve" in header
    assert "provisional" not in header
    curve = read_curve(table)
    assert amplitude(square_out(0.3), curve) == pytest.approx(0.3, abs=1e-9)


def test_generator_refuses_bad_sweep(tmp_path):
    sweep = tmp_path / "sweep.txt"
    sweep.write_text("0 0.85\n0.25 0.77\n0.4 0.65\n")
    table = tmp_path / "curve.csv"
    assert make_curve.main([str(sweep), "-o", str(table)]) != 0
    assert not table.exists()
