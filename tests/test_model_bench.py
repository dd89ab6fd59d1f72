#======================================================================
# test_model_bench.py    model against transistor comparison
#======================================================================

from pathlib import Path

import pytest

from moudet import model_bench as mb
from moudet.records import MeasureError

CASES = Path(__file__).parent / "cases" / "model_bench"


def test_worst_difference_in_both_orders():
    error, at, diff = mb.compare(CASES / "model_points.txt", CASES / "transistor_points.txt")
    assert error == pytest.approx(6.0, abs=1e-6)
    assert at == pytest.approx(0.2)
    assert diff[3] == pytest.approx(2.5, abs=1e-6)

    error, at, diff = mb.compare(CASES / "transistor_points.txt", CASES / "model_points.txt")
    assert error == pytest.approx(6.0, abs=1e-6)
    assert at == pytest.approx(0.2)
    assert diff[2] == pytest.approx(6.0, abs=1e-6)


def test_same_points_give_zero():
    error, _, _ = mb.compare(CASES / "transistor_points.txt", CASES / "transistor_points.txt")
    assert error == 0


@pytest.mark.parametrize("name", ["model_points_garbled.txt", "model_points_short.txt", "no_such_file.txt"])
def test_bad_records_fail(name):
    with pytest.raises(MeasureError):
        mb.compare(CASES / name, CASES / "transistor_points.txt")


def test_short_parameter_file_fails():
    with pytest.raises(MeasureError, match="no"):
        mb.read_params(CASES / "model_params_short.txt")


def test_step_source_and_windows_agree():
    source = mb.step_source((0.0, 0.1, 0.4))
    assert source.startswith("Vdelay delay 0 dc 0\nBenv env 0 v = pwl(time - 1u*v(delay), 0, 0, 1.4e-06, 0, ")
    assert "1.601e-06, 0.4, 1.8e-06, 0.4)" in source
    control = mb.sweep_control((0.0, 0.1, 0.4), "model")
    assert "let tstop = last_settle + 4e-07" in control
    assert "let w0 = settle + 3.5e-07" in control and "let w1 = settle + 4e-07" in control
    assert "let w0 = settle - 5e-08" in control and "let w1 = settle + 0" in control
    assert "alter vdelay dc = $&shift_us" in control

def test_pause_lines_are_not_errors():
    log = "4 : condition met: stop  when time > 1.5999e-06\ndoAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\n"
    assert "doAnalyses" not in mb.without_pauses(log)
    log = "5 : condition met: stop  when time > 2.4e-06\ndoAnalyses: pause requested\n"
    assert "doAnalyses" not in mb.without_pauses(log)


def test_failed_analysis_without_a_pause_stays():
    log = "vsup#branch -1e-4\n\ndoAnalyses: Too many iterations without convergence\n"
    assert "doAnalyses" in mb.without_pauses(log)
