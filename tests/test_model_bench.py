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
    assert source.startswith("Venv env 0 pwl(0 0 2e-06 0 ")
    assert "2.201e-06 0.4 2.4e-06 0.4" in source
    control = mb.sweep_control((0.0, 0.1, 0.4), "model")
    assert "tran 30p 2.4e-06" in control
    assert "from=2.35e-06 to=2.4e-06" in control
    assert "from=1.95e-06 to=2e-06" in control
