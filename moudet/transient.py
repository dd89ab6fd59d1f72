#======================================================================
# transient.py    step overshoot and start-up settling
#======================================================================

from pathlib import Path

import numpy as np

from moudet.records import MeasureError, read_values, read_wrdata

RF_PERIOD_S     = 1 / 2.4e9
RIPPLE_PERIODS  = 16
LONGEST_STEP_S  = RF_PERIOD_S / 2
BEFORE_STEP_S   = 100e-9
FINAL_FRACTION  = 0.2
FINAL_WINDOW_S  = 0.5e-6
BAND_V          = 2e-3
ANCHOR_BAND_V   = 8e-3
TARGETS_V       = {"zero": 0.85, "full": 0.65}
SMALLEST_STEP_V = 1e-3


#----------------------------------------------------------------------
# Ripple
#----------------------------------------------------------------------

def _integral(time, value):
    return np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))


def remove_ripple(time, value):
    """Centred sliding mean over a whole number of RF periods, on the simulator's own time points.

    A boxcar of whole periods nulls the 2.4 GHz ripple and all its harmonics without the delay of a
    low-pass, which would move the settling instant."""
    if np.any(np.diff(time) > LONGEST_STEP_S):
        gap = np.max(np.diff(time))
        raise MeasureError(f"time step of {gap * 1e12:.0f} ps is too coarse to remove the 2.4 GHz ripple "
                           f"(at most {LONGEST_STEP_S * 1e12:.0f} ps)")
    width = RIPPLE_PERIODS * RF_PERIOD_S
    inside = (time >= time[0] + width / 2) & (time <= time[-1] - width / 2)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("record is shorter than the ripple filter")
    integral = _integral(time, value)
    centre = time[inside]
    upper = np.interp(centre + width / 2, time, integral)
    lower = np.interp(centre - width / 2, time, integral)
    return centre, (upper - lower) / width


def mean_between(time, value, start, stop):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"record of {time[0] * 1e6:.4g} to {time[-1] * 1e6:.4g} us does not cover "
                           f"{start * 1e6:.4g} to {stop * 1e6:.4g} us")
    integral = _integral(time, value)
    return float(np.diff(np.interp([start, stop], time, integral))[0] / (stop - start))


#----------------------------------------------------------------------
# Step overshoot
#----------------------------------------------------------------------

def overshoot_pct(time, value, step_s, window_s):
    time, value = remove_ripple(time, value)
    initial = mean_between(time, value, step_s - BEFORE_STEP_S, step_s)
    final = mean_between(time, value, step_s + (1 - FINAL_FRACTION) * window_s, step_s + window_s)
    if abs(final - initial) < SMALLEST_STEP_V:
        raise MeasureError(f"output moved by {(final - initial) * 1e3:.3g} mV, too little for an overshoot")

    direction = np.sign(final - initial)
    after = (time > step_s) & (time <= step_s + window_s)
    peak = np.max(direction * (value[after] - final))
    return max(0.0, 100.0 * peak / abs(final - initial))


def check_windows(steps):
    """Step windows must not overlap, because each loop's step moves the other loop."""
    spans = sorted((start - BEFORE_STEP_S, start + window) for start, window in steps)
    for (_, end), (start, _) in zip(spans, spans[1:]):
        if start < end:
            raise MeasureError("the two step windows overlap")


def measure_steps(folder):
    folder = Path(folder)
    times = read_values(folder / "steps_times.txt", ("zero_step_s", "full_step_s", "window_s"))
    time, (out_zero, out_full) = read_wrdata(folder / "steps.txt", 2)
    window = times["window_s"]
    if not window > 0:
        raise MeasureError("window_s must be positive")
    check_windows([(times["zero_step_s"], window), (times["full_step_s"], window)])

    figures = {}
    for name, value in (("zero", out_zero), ("full", out_full)):
        try:
            figures[f"{name}_overshoot_pct"] = overshoot_pct(time, value, times[f"{name}_step_s"], window)
        except MeasureError as error:
            raise MeasureError(f"{name} step: {error}") from None
    return figures


#----------------------------------------------------------------------
# Settling from enable
#----------------------------------------------------------------------

def settle_time(time, value, en_s, end_s, target=None):
    """Time from en_s to the last exit from final +/- 2 mV, final being the mean of the 0.5 us before end_s.

    Points after end_s are left out, because a testbench may go on to other stimuli there."""
    if end_s - en_s <= FINAL_WINDOW_S:
        raise MeasureError(f"record ends {(end_s - en_s) * 1e6:.3g} us after enable, too short for the final window")
    if time[0] > en_s or time[-1] < end_s - RIPPLE_PERIODS * RF_PERIOD_S:
        raise MeasureError(f"record of {time[0] * 1e6:.4g} to {time[-1] * 1e6:.4g} us does not span "
                           f"enable to end ({en_s * 1e6:.4g} to {end_s * 1e6:.4g} us)")

    time, value = remove_ripple(time, value)
    final_start = end_s - FINAL_WINDOW_S
    final = mean_between(time, value, final_start, min(end_s, time[-1]))
    if target is not None and abs(final - target) > ANCHOR_BAND_V:
        raise MeasureError(f"final value {final:.4f} V is {(final - target) * 1e3:.1f} mV from {target:g} V, "
                           f"so the loop has not settled on its anchor")

    inside = (time >= en_s) & (time <= end_s)
    time, excess = time[inside], np.abs(value[inside] - final) - BAND_V
    outside = np.flatnonzero(excess > 0)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError("output never enters the 2 mV band around its final value")

    fraction = excess[last] / (excess[last] - excess[last + 1])
    settled = time[last] + fraction * (time[last + 1] - time[last])
    if settled > final_start:
        raise MeasureError(f"output leaves the band at {settled * 1e6:.4g} us, inside the final window")
    return settled - en_s


def measure_startup(folder):
    folder = Path(folder)
    times = read_values(folder / "startup_times.txt", ("en_s", "end_s"))
    time, (out_zero, out_full) = read_wrdata(folder / "startup.txt", 2)

    figures = {}
    for name, value in (("zero", out_zero), ("full", out_full)):
        try:
            figures[f"{name}_settle_us"] = 1e6 * settle_time(time, value, times["en_s"], times["end_s"],
                                                             TARGETS_V[name])
        except MeasureError as error:
            raise MeasureError(f"{name} output: {error}") from None
    return figures
