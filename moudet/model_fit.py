#======================================================================
# model_fit.py    detector model parameters from DC and AC points
#======================================================================

import math
from dataclasses import dataclass

import numpy as np

from moudet.records import MeasureError

K_OVER_Q = 8.617333262e-5
CELSIUS0 = 273.15
TNOM     = 27.0
TONE_HZ  = 2.4e9

# design values kept by the model
RS_DRAWN = 10e3
RB_DRAWN = 7e3
RF_DRAWN = 10e3
CS_DRAWN = 2.4e-12
CC_DRAWN = 0.6e-12

# fit windows
MIN_CURRENT     = 0.3e-6
MIN_RES_CURRENT = 2e-6
MIN_VDS         = 0.3
GM_SPAN         = 0.15
GM_WEIGHT       = 3.0
NMOS_TOL        = 0.06
PMOS_TOL        = 0.05


#----------------------------------------------------------------------
# Device equations
#----------------------------------------------------------------------

def softplus(x):
    x = np.asarray(x, dtype=float)
    return np.where(x > 40.0, x, np.log1p(np.exp(np.minimum(x, 40.0))))


def thermal_voltage(temp_c):
    return K_OVER_Q * (np.asarray(temp_c, dtype=float) + CELSIUS0)


def temp_ratio(temp_c):
    return (np.asarray(temp_c, dtype=float) + CELSIUS0) / (TNOM + CELSIUS0)


def nmos_current(p, vg, vs, vd, temp_c):
    """EKV drain current of the rectifying NMOS, bulk at 0 V."""
    ut = thermal_voltage(temp_c)
    dt = np.asarray(temp_c, dtype=float) - TNOM
    vt0 = p["vt0"] + p["kvt"] * dt
    ispec = p["ispec"] * temp_ratio(temp_c) ** p["bex"]
    vpinch = (np.asarray(vg) - vt0) / p["n"]
    qf = softplus((vpinch - vs) / (2 * ut))
    qr = softplus((vpinch - vd) / (2 * ut))
    return ispec * (qf**2 - qr**2) * (1 + p["lambda"] * (np.asarray(vd) - vs)) / (1 + p["theta"] * ut * (qf + qr))


def pmos_current(p, vsg, vsd, temp_c):
    """EKV current of the triode load, source and bulk at vdd."""
    ut = thermal_voltage(temp_c)
    dt = np.asarray(temp_c, dtype=float) - TNOM
    vt0 = p["vt0_p"] + p["kvt_p"] * dt
    ispec = p["ispec_p"] * temp_ratio(temp_c) ** p["bex_p"]
    vpinch = (np.asarray(vsg) - vt0) / p["n_p"]
    qf = softplus(vpinch / (2 * ut))
    qr = softplus((vpinch - vsd) / (2 * ut))
    return ispec * (qf**2 - qr**2)


def resistor_scale(p, temp_c):
    dt = np.asarray(temp_c, dtype=float) - TNOM
    return 1 + p["tc1"] * dt + p["tc2"] * dt**2


#----------------------------------------------------------------------
# Least squares
#----------------------------------------------------------------------

def levenberg_marquardt(residual, start, iterations=200):
    """Minimise sum(residual(x)**2) from start; a fixed iteration count."""
    x = np.array(start, dtype=float)
    r = residual(x)
    cost = float(r @ r)
    damping = 1e-3
    for _ in range(iterations):
        jac = np.empty((len(r), len(x)))
        for k in range(len(x)):
            step = 1e-6 * max(1.0, abs(x[k]))
            shifted = x.copy()
            shifted[k] += step
            jac[:, k] = (residual(shifted) - r) / step
        normal = jac.T @ jac
        gradient = jac.T @ r
        while True:
            trial = x - np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), gradient)
            r_trial = residual(trial)
            cost_trial = float(r_trial @ r_trial) if np.all(np.isfinite(r_trial)) else math.inf
            if cost_trial < cost:
                x, r, cost = trial, r_trial, cost_trial
                damping = max(damping / 3, 1e-9)
                break
            damping *= 4
            if damping > 1e9:
                return x, cost
    return x, cost


#----------------------------------------------------------------------
# DC points
#----------------------------------------------------------------------

@dataclass
class DcPoints:
    """One detector's node voltages and current; every array of equal length."""
    temp: np.ndarray
    vdd: np.ndarray
    vg: np.ndarray
    vp: np.ndarray
    vs: np.ndarray
    vd: np.ndarray
    vl: np.ndarray
    id: np.ndarray

    def check(self):
        arrays = [np.asarray(getattr(self, name), dtype=float) for name in self.__dataclass_fields__]
        if len({len(a) for a in arrays}) != 1:
            raise MeasureError("DC points: columns of unequal length")
        if not all(np.all(np.isfinite(a)) for a in arrays):
            raise MeasureError("DC points: a value is not finite")
        if len(np.unique(self.temp)) < 3:
            raise MeasureError(f"DC points: {len(np.unique(self.temp))} temperatures, three needed for the laws")
        if np.count_nonzero(self.id > MIN_RES_CURRENT) < 10:
            raise MeasureError("DC points: fewer than ten points above 2 uA")
        if np.any(self.id < -1e-9):
            raise MeasureError("DC points: a detector current runs backwards")


def fit_resistors(dc):
    """Rs, Rl at the nominal temperature and their shared law."""
    use = dc.id > MIN_RES_CURRENT
    temps = np.unique(dc.temp)
    rs, rl = [], []
    for t in temps:
        sel = use & (dc.temp == t)
        if not np.any(sel):
            raise MeasureError(f"DC points: no point above 2 uA at {t:g} C")
        rs.append(np.median(dc.vs[sel] / dc.id[sel]))
        rl.append(np.median((dc.vl[sel] - dc.vd[sel]) / dc.id[sel]))
    rs, rl = np.array(rs), np.array(rl)
    if np.any(rs <= 0) or np.any(rl <= 0):
        raise MeasureError("DC points: a resistor reads negative, the data's sign is wrong")

    # quadratic law through both resistors, relative to the nominal temperature
    dt = temps - TNOM
    basis = np.column_stack([np.ones_like(dt), dt, dt**2])
    law_s = np.linalg.lstsq(basis, rs, rcond=None)[0]
    law_l = np.linalg.lstsq(basis, rl, rcond=None)[0]
    tc1 = 0.5 * (law_s[1] / law_s[0] + law_l[1] / law_l[0])
    tc2 = 0.5 * (law_s[2] / law_s[0] + law_l[2] / law_l[0])
    return {"rs": law_s[0], "rl": law_l[0], "tc1": tc1, "tc2": tc2}


def fit_nmos(dc, res, gm):
    # The source resistor gives the current down to a few nanoamperes, where
    # the supply current also carries the simulator's node shunts.
    current = dc.vs / (res["rs"] * resistor_scale(res, dc.temp))
    use = (current > MIN_CURRENT) & (dc.vd - dc.vs > MIN_VDS)
    vg, vs, vd, temp, current = dc.vg[use], dc.vs[use], dc.vd[use], dc.temp[use], current[use]
    names = ("ispec", "vt0", "n", "theta", "lambda", "kvt", "bex")

    def unpack(x):
        return {"ispec": math.exp(x[0]), "vt0": x[1], "n": x[2], "theta": abs(x[3]),
                "lambda": abs(x[4]), "kvt": x[5], "bex": x[6]}

    def residual(x):
        p = unpack(x)
        model = nmos_current(p, vg, vs, vd, temp)
        gate = (nmos_current(p, gm["vg"] + 1e-4, gm["vs"], gm["vd"], gm["temp"])
                - nmos_current(p, gm["vg"] - 1e-4, gm["vs"], gm["vd"], gm["temp"])) / 2e-4
        source = (nmos_current(p, gm["vg"], gm["vs"] - 1e-4, gm["vd"], gm["temp"])
                  - nmos_current(p, gm["vg"], gm["vs"] + 1e-4, gm["vd"], gm["temp"])) / 2e-4
        return np.concatenate([np.log(np.maximum(model, 1e-30) / current),
                               GM_WEIGHT * np.log(np.maximum(gate, 1e-30) / gm["gm"]),
                               GM_WEIGHT * np.log(np.maximum(source, 1e-30) / gm["gms"])])

    best = None
    for ispec_start, vt_start in ((1e-5, 0.2), (1e-4, 0.3), (1e-3, 0.35), (1e-3, 0.45)):
        x, cost = levenberg_marquardt(residual, [math.log(ispec_start), vt_start, 1.2, 0.5, 0.3, -1e-3, 1.0])
        if best is None or cost < best[1]:
            best = (x, cost)
    params = unpack(best[0])
    spread = float(np.sqrt(best[1] / (len(current) + 2 * len(gm['gm']))))
    return {name: params[name] for name in names}, spread


def fit_pmos(dc, res):
    current = (dc.vl - dc.vd) / (res["rl"] * resistor_scale(res, dc.temp))
    vsg = dc.vdd - dc.vp
    vsd = dc.vdd - dc.vl
    use = (current > MIN_CURRENT) & (dc.vdd < 1.5)
    vsg, vsd, temp, current = vsg[use], vsd[use], dc.temp[use], current[use]
    names = ("ispec_p", "vt0_p", "n_p", "kvt_p", "bex_p")

    def unpack(x):
        return {"ispec_p": math.exp(x[0]), "vt0_p": x[1], "n_p": x[2], "kvt_p": x[3], "bex_p": x[4]}

    def residual(x):
        model = pmos_current(unpack(x), vsg, vsd, temp)
        return np.log(np.maximum(model, 1e-30) / current)

    best = None
    for vt_start in (0.25, 0.4, 0.55):
        x, cost = levenberg_marquardt(residual, [math.log(1e-6), vt_start, 1.3, -1e-3, -1.5])
        if best is None or cost < best[1]:
            best = (x, cost)
    params = unpack(best[0])
    spread = float(np.sqrt(best[1] / len(current)))
    return {name: params[name] for name in names}, spread


#----------------------------------------------------------------------
# AC points
#----------------------------------------------------------------------

def coupling_caps(gain, admittance, hz=TONE_HZ):
    """Cc and the gate load from the tone's gate/rf ratio and the rf input admittance."""
    gain, admittance = complex(gain), complex(admittance)
    k = abs(gain)
    series = admittance.imag / (2 * math.pi * hz)
    if not 0.05 < k < 0.98:
        raise MeasureError(f"AC points: coupling ratio {k:.3f} outside 0.05 to 0.98")
    if series <= 0:
        raise MeasureError(f"AC points: input admittance {admittance:.3g} is not capacitive")
    cc = series / (1 - k)
    return cc, cc * (1 - k) / k


def small_signal(ratio, cs, cgs, rs, hz):
    """gm and the source conductance gms from the source/gate ratio below the tone.

    With the source held by Cs and loaded by Rs,
    Vs/Vg = (gm + jwCgs) / (gms + 1/Rs + jw(Cs + Cgs)).
    """
    w = 2 * math.pi * hz
    ratio = complex(ratio)
    if not 1e-3 < abs(ratio) < 1.0:
        raise MeasureError(f"AC points: source/gate ratio {abs(ratio):.3g} outside 1e-3 to 1")
    inverse = 1 / ratio
    a, b = inverse.real, inverse.imag
    if b <= 0:
        raise MeasureError(f"AC points: source/gate ratio {ratio:.3g} does not lag")
    gm = w * (cs + cgs - a * cgs) / b
    gms = a * gm - b * w * cgs - 1 / rs
    if gm <= 0 or gms <= 0:
        raise MeasureError(f"AC points: gm {gm:.3g} S and gms {gms:.3g} S, both must be positive")
    return gm, gms


def drain_cap(ratio, rfilt, hz=TONE_HZ):
    """Drain node capacitance from (Vout - Vd)/Vd with a current driven into out through Rf."""
    ratio = complex(ratio)
    cd = (ratio / rfilt).imag / (2 * math.pi * hz)
    if not 0 < cd < 2e-12:
        raise MeasureError(f"AC points: drain capacitance {cd:.3g} F outside 0 to 2 pF")
    return cd


def filter_tau(ratio, hz):
    """Time constant of out against drain from one AC ratio, 1/H = 1 + jw tau."""
    ratio = complex(ratio)
    if abs(ratio) < 1e-3 or abs(ratio) > 1.05:
        raise MeasureError(f"AC points: out/drain ratio {abs(ratio):.3g} outside 1e-3 to 1.05")
    tau = (1 / ratio).imag / (2 * math.pi * hz)
    if tau <= 0:
        raise MeasureError(f"AC points: out/drain time constant {tau:.3g} s is not positive")
    return tau


#----------------------------------------------------------------------
# Whole fit
#----------------------------------------------------------------------

def fit_model(dc, ac, temp_c):
    """Parameter set of the detector module from DC points and the AC ratios at temp_c."""
    dc.check()
    params = {}
    res = fit_resistors(dc)
    params.update(res)
    scale = float(resistor_scale(res, temp_c))
    rs_t = res["rs"] * scale

    # gate load at the operating point
    at = lambda values: complex(np.interp(ac["vg_op"], ac["vg"], values.real) + 1j * np.interp(ac["vg_op"], ac["vg"], values.imag))
    cc, cg = coupling_caps(at(ac["gate_gain"]), at(ac["rf_admittance"]))
    cs = CS_DRAWN * cc / CC_DRAWN

    # Cgs from the source's share of the tone, then gm and gms below it
    share = ac["source_gain"].real
    on = (np.abs(ac["vg"] - ac["vg_op"]) <= GM_SPAN) & (ac["vd"] - ac["vs"] > MIN_VDS)
    if np.count_nonzero(on) < 3:
        raise MeasureError(f"AC points: {np.count_nonzero(on)} points within {GM_SPAN} V of the operating gate line, three needed")
    if np.any(share[on] <= 0) or np.any(share[on] >= 0.5):
        raise MeasureError("AC points: the source carries a share of the gate tone outside 0 to 0.5")
    cgs = cs * share / (1 - share)
    small = [small_signal(r, cs, c, rs_t, ac["low_hz"]) for r, c in zip(ac["low_gain"][on], cgs[on])]
    gm = {"vg": ac["vg"][on], "vs": ac["vs"][on], "vd": ac["vd"][on], "temp": temp_c,
          "gm": np.array([g for g, _ in small]), "gms": np.array([g for _, g in small])}

    nmos, nmos_spread = fit_nmos(dc, res, gm)
    pmos, pmos_spread = fit_pmos(dc, res)
    if nmos_spread > NMOS_TOL:
        raise MeasureError(f"NMOS fit: {100 * nmos_spread:.1f}% rms, more than {100 * NMOS_TOL:.0f}%")
    if pmos_spread > PMOS_TOL:
        raise MeasureError(f"PMOS fit: {100 * pmos_spread:.1f}% rms, more than {100 * PMOS_TOL:.0f}%")
    params.update(nmos)
    params.update(pmos)

    cgs_op = min(float(np.interp(ac["vg_op"], ac["vg"][on], cgs[on])), cg)
    sheet = res["rs"] / RS_DRAWN
    rfilt = RF_DRAWN * sheet
    tau = filter_tau(at(ac["filter_gain"]), ac["filter_hz"])
    params.update({
        "cc": cc, "cg": cgs_op, "cgb": cg - cgs_op, "cs": cs,
        "rb": RB_DRAWN * sheet, "rfilt": rfilt, "cf": tau / (rfilt * scale),
        "cd": drain_cap(at(ac["drain_ratio"]), rfilt * scale),
    })
    gm_op = float(np.interp(ac["vg_op"], gm["vg"], gm["gm"]))
    quality = {"nmos_rms": nmos_spread, "pmos_rms": pmos_spread, "gm_op": gm_op}
    return params, quality
