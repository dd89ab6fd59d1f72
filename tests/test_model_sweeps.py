#======================================================================
# test_model_sweeps.py    readback and settings of the model records
#======================================================================

from pathlib import Path

import numpy as np
import pytest

from moudet import model_sweeps as ms
from moudet.readback import read_curve
from moudet.records import MeasureError

CASES = Path(__file__).parent / "cases" / "model_bench"


def test_readback_on_the_curve_is_exact():
    curve = read_curve()
    amp = np.array([0.1, 0.2, 0.3])
    out = np.interp(amp, curve.amp, curve.out)
    back, error_mvp, error_pct = ms.readback(amp, out, curve)
    assert back == pytest.approx(amp, abs=1e-9)
    assert np.all(np.abs(error_pct) < 1e-6)


def test_readback_error_sign_and_size():
    curve = read_curve()
    amp = np.array([0.0, 0.2, 0.3])
    # outputs read as 0.22 and 0.27 Vp: +10% and -10%
    out = np.interp([0.0, 0.22, 0.27], curve.amp, curve.out)
    back, error_mvp, error_pct = ms.readback(amp, out, curve)
    assert np.isnan(error_pct[0])
    assert error_pct[1] == pytest.approx(10.0, abs=1e-6)
    assert error_pct[2] == pytest.approx(-10.0, abs=1e-6)
    assert error_mvp[1:] == pytest.approx([20.0, -30.0], abs=1e-6)


def test_corner_setting_from_header():
    assert ms.corner_setting(CASES / "header.spice") == (1.08, 125.0)
    with pytest.raises(MeasureError):
        ms.corner_setting(CASES / "header_no_supply.spice")
