#======================================================================
# test_model_fit.py    detector model fit on a synthetic detector
#======================================================================

import math

import numpy as np
import pytest

from moudet import model_fit as mf
from moudet.records import MeasureError

TRUE = {
    "ispec": 8e-4, "vt0": 0.33, "n": 1.2, "theta": 2.0, "lambda": 0.5, "kvt": -8e-4, "bex": 1.2,
    "ispec_p": 8e-7, "vt0_p": 0.33, "n_p": 1.16, "kvt_p": -6e-4, "bex_p": 1.0,
    "rs": 10.2e3, "rl": 7.1e3, "tc1": 1.6e-4, "tc2": 4e-7,
}
CC, CG, CGS, CD = 0.62e-12, 0.18e-12, 0.07e-12, 0.26e-12
CS = mf.CS_DRAWN * CC / mf.CC_DRAWN


#----------------------------------------------------------------------
# Synthetic detector
#----------------------------------------------------------------------

def bisect(function, low, high, steps=45):
    """Root of an increasing function between low and high, element by element."""
    low, high = np.array(low, dtype=float), np.array(high, dtype=float)
    for _ in range(steps):
        mid = 0.5 * (low + high)
        above = function(mid) > 0
        high = np.where(above, mid, high)
        low = np.where(above, low, mid)
    return 0.5 * (low + high)


def load_line(vg, vp, vdd, temp):
    vg = np.asarray(vg, dtype=float)
    scale = mf.resistor_scale(TRUE, temp)
    rs, rl = TRUE["rs"] * scale, TRUE["rl"] * scale

    def nodes(current):
        vsd = bisect(lambda v: mf.pmos_current(TRUE, vdd - vp, v, temp) - current, np.zeros_like(current), np.full_like(current, vdd))
        vs = current * rs
        vl = vdd - vsd
        return vs, vl - current * rl, vl

    def excess(current):
        vs, vd, _ = nodes(current)
        return current - mf.nmos_current(TRUE, vg, vs, vd, temp)

    top = 0.999 * mf.pmos_current(TRUE, vdd - vp, vdd, temp) * np.ones_like(vg)
    top = np.minimum(top, vdd / (rs + rl))
    current = bisect(excess, np.zeros_like(vg), top)
    vs, vd, vl = nodes(current)

    # Where the load runs out of current the bisection stops at its top; drop those points.
    solved = np.abs(excess(current)) < 1e-4 * current + 1e-12
    return current[solved], vs[solved], vd[solved], vl[solved], solved


def synthetic_dc():
    columns = {name: [] for name in mf.DcPoints.__dataclass_fields__}
    for temp in (-40.0, 27.0, 125.0):
        for vdd, vp, vg in ((1.2, 0.37, np.arange(0.1, 1.0, 0.02)), (2.0, 0.0, np.arange(0.1, 1.5, 0.03))):
            current, vs, vd, vl, solved = load_line(vg, vp, vdd, temp)
            for name, value in zip(("temp", "vdd", "vg", "vp", "vs", "vd", "vl", "id"),
                                   (temp, vdd, vg[solved], vp, vs, vd, vl, current)):
                columns[name].append(np.broadcast_to(value, current.shape).astype(float))
        for vg in (0.6, 0.75):
            vp = np.arange(0.0, 0.8, 0.02)
            current, vs, vd, vl, solved = load_line(np.full_like(vp, vg), vp, 1.2, temp)
            for name, value in zip(("temp", "vdd", "vg", "vp", "vs", "vd", "vl", "id"),
                                   (temp, 1.2, vg, vp[solved], vs, vd, vl, current)):
                columns[name].append(np.broadcast_to(value, current.shape).astype(float))
    return mf.DcPoints(**{name: np.concatenate(parts) for name, parts in columns.items()})


def synthetic_ac(temp=27.0, vdd=1.2):
    vg = np.arange(0.3, 0.9, 0.05)
    current, vs, vd, _, solved = load_line(vg, 0.37, vdd, temp)
    assert np.all(solved)
    rs = TRUE["rs"] * mf.resistor_scale(TRUE, temp)
    gm = (mf.nmos_current(TRUE, vg + 1e-4, vs, vd, temp) - mf.nmos_current(TRUE, vg - 1e-4, vs, vd, temp)) / 2e-4
    gms = (mf.nmos_current(TRUE, vg, vs - 1e-4, vd, temp) - mf.nmos_current(TRUE, vg, vs + 1e-4, vd, temp)) / 2e-4

    w_tone, w_low, w_filter = 2 * math.pi * mf.TONE_HZ, 2 * math.pi * 50e6, 2 * math.pi * 10e6
    k = CC / (CC + CG)
    ones = np.ones_like(vg)
    return {
        "vg_op": float(np.interp(0.85, vd[::-1], vg[::-1])),
        "vg": vg, "vs": vs, "vd": vd,
        "gate_gain": k * ones + 0j,
        "rf_admittance": 1j * w_tone * CC * CG / (CC + CG) * ones,
        "source_gain": CGS / (CGS + CS) + 0j * ones,
        "low_gain": (gm + 1j * w_low * CGS) / (gms + 1 / rs + 1j * w_low * (CS + CGS)),
        "filter_gain": 1 / (1 + 1j * w_filter * 15e-9) * ones,
        "drain_ratio": mf.RF_DRAWN * TRUE["rs"] / mf.RS_DRAWN * (1 / 9e3 + 1j * w_tone * CD) * ones,
        "filter_hz": 10e6, "low_hz": 50e6,
    }


@pytest.fixture(scope="module")
def synthetic():
    return synthetic_dc(), synthetic_ac()


#----------------------------------------------------------------------
# Fit back
#----------------------------------------------------------------------

def test_fit_returns_the_synthetic_detector(synthetic):
    dc, ac = synthetic
    params, quality = mf.fit_model(dc, ac, 27.0)
    assert quality["nmos_rms"] < 0.01
    assert params["rs"] == pytest.approx(TRUE["rs"], rel=0.01)
    assert params["rl"] == pytest.approx(TRUE["rl"], rel=0.01)
    assert params["tc1"] == pytest.approx(TRUE["tc1"], rel=0.05)
    assert params["vt0"] == pytest.approx(TRUE["vt0"], abs=0.01)
    assert params["n"] == pytest.approx(TRUE["n"], rel=0.03)
    assert params["ispec"] == pytest.approx(TRUE["ispec"], rel=0.15)
    assert params["kvt"] == pytest.approx(TRUE["kvt"], rel=0.1)
    assert params["vt0_p"] == pytest.approx(TRUE["vt0_p"], abs=0.02)
    assert params["cc"] == pytest.approx(CC, rel=0.01)
    assert params["cd"] == pytest.approx(CD, rel=0.01)
    assert params["cg"] + params["cgb"] == pytest.approx(CG, rel=0.01)
    assert params["cg"] == pytest.approx(CGS * params["cs"] / CS, rel=0.01)


def test_doubled_current_is_seen_in_the_resistors(synthetic):
    dc, _ = synthetic
    doubled = mf.DcPoints(**{**dc.__dict__, "id": 2 * dc.id})
    assert mf.fit_resistors(doubled)["rs"] == pytest.approx(TRUE["rs"] / 2, rel=0.01)


def test_reversed_current_fails(synthetic):
    dc, ac = synthetic
    reversed_dc = mf.DcPoints(**{**dc.__dict__, "id": -dc.id})
    with pytest.raises(MeasureError):
        mf.fit_model(reversed_dc, ac, 27.0)


def test_reversed_source_tone_fails(synthetic):
    dc, ac = synthetic
    with pytest.raises(MeasureError):
        mf.fit_model(dc, {**ac, "low_gain": -ac["low_gain"]}, 27.0)


def test_two_temperatures_fail(synthetic):
    dc, ac = synthetic
    keep = dc.temp != 125.0
    short = mf.DcPoints(**{name: value[keep] for name, value in dc.__dict__.items()})
    with pytest.raises(MeasureError, match="temperatures"):
        mf.fit_model(short, ac, 27.0)


def test_small_signal_known_answer():
    gm, gms, rs, hz = 5e-4, 6.5e-4, 10e3, 50e6
    w = 2 * math.pi * hz
    ratio = (gm + 1j * w * CGS) / (gms + 1 / rs + 1j * w * (CS + CGS))
    assert mf.small_signal(ratio, CS, CGS, rs, hz) == pytest.approx((gm, gms), rel=1e-9)
    with pytest.raises(MeasureError):
        mf.small_signal(ratio.conjugate(), CS, CGS, rs, hz)
