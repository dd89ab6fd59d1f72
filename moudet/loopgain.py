#======================================================================
# loopgain.py    replica loop gain from injected tones
#======================================================================

from pathlib import Path

import numpy as np

from moudet.records import MeasureError, read_lines, read_wrdata

LOOPS = ("zero", "full")

# A negative-feedback loop lags at its lowest tone. A lead of more than 30 degrees there means that
# the injection's sign or the x and y columns are wrong.
LOWEST_PHASE_MIN = -180.0
LOWEST_PHASE_MAX = 30.0


#----------------------------------------------------------------------
# Tone list
#----------------------------------------------------------------------

def read_tones(path):
    """({loop: bins}, fundamental in Hz) from lines 'zero k1 k2 ...', 'full ...', 'fundamental_hz f'."""
    tones, fundamental = {}, None
    for line in read_lines(path):
        name, *fields = line.split()
        if name == "fundamental_hz":
            if len(fields) != 1:
                raise MeasureError(f"{path}: fundamental_hz takes one value")
            try:
                fundamental = float(fields[0])
            except ValueError:
                raise MeasureError(f"{path}: fundamental_hz {fields[0]!r} is not a number") from None
            if not fundamental > 0:
                raise MeasureError(f"{path}: fundamental_hz must be positive")
        elif name in LOOPS:
            if name in tones:
                raise MeasureError(f"{path}: {name} given twice")
            try:
                bins = np.array([int(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}: {name} bins must be integers: {line!r}") from None
            if len(bins) < 2 or np.any(bins < 1) or len(set(bins)) != len(bins):
                raise MeasureError(f"{path}: {name} needs two or more distinct positive bins")
            tones[name] = np.sort(bins)
        else:
            raise MeasureError(f"{path}: unknown line {line!r}")

    if fundamental is None:
        raise MeasureError(f"{path}: no fundamental_hz")
    for name in LOOPS:
        if name not in tones:
            raise MeasureError(f"{path}: no {name} tones")
    shared = set(tones["zero"]) & set(tones["full"])
    if shared:
        raise MeasureError(f"{path}: bins {sorted(shared)} are injected in both loops")
    return tones, fundamental


#----------------------------------------------------------------------
# Projection
#----------------------------------------------------------------------

def whole_periods(time, period):
    """Samples that make up whole periods of a uniform record; a closing sample at t0 + M*period is dropped."""
    step = np.diff(time)
    dt = np.median(step)
    if not dt > 0 or np.any(np.abs(step - dt) > 1e-3 * dt):
        raise MeasureError("record is not uniformly sampled (linearize it before wrdata)")

    span = time[-1] - time[0]
    for count, periods in ((len(time) - 1, span / period), (len(time), (span + dt) / period)):
        whole = round(periods)
        if whole >= 1 and abs(periods - whole) * period < 0.01 * dt:
            return count, whole
    raise MeasureError(f"record of {span * 1e6:.6g} us is not a whole number of {period * 1e6:g} us periods")


def project(time, signal, frequencies):
    """Complex amplitude of each frequency over whole periods of a uniform grid, mean removed."""
    signal = signal - np.mean(signal)
    phase = np.outer(frequencies, 2 * np.pi * time)
    return 2.0 / len(signal) * (np.exp(-1j * phase) @ signal)


def loop_gain(time, x, y, bins, fundamental):
    """Loop gain T = -Y/X at each bin, with x the amplifier side and y the return side of the injection."""
    count, periods = whole_periods(time, 1.0 / fundamental)
    grid = np.arange(count) * (periods / fundamental / count)
    frequencies = bins * fundamental
    if frequencies[-1] >= 0.5 * count * fundamental / periods:
        raise MeasureError(f"tone at {frequencies[-1] / 1e6:g} MHz is above the record's Nyquist frequency")
    x_tone = project(grid, x[:count], frequencies)
    y_tone = project(grid, y[:count], frequencies)
    if np.any(np.abs(x_tone) == 0):
        raise MeasureError("no injected tone at the amplifier side")
    return frequencies, -y_tone / x_tone


#----------------------------------------------------------------------
# Crossover
#----------------------------------------------------------------------

def crossings(frequencies, gain):
    """[(frequency, phase margin in degrees)] at every crossing of |T| = 1, interpolated in log f."""
    magnitude = np.log(np.abs(gain))
    phase = np.unwrap(np.angle(gain))
    lowest = np.degrees(phase[0])
    if not LOWEST_PHASE_MIN < lowest < LOWEST_PHASE_MAX:
        raise MeasureError(f"loop gain has a phase of {lowest:.1f} deg at the lowest tone, not that of negative "
                           "feedback (check the sign of the injection and the order of x and y)")
    if magnitude[0] < 0:
        raise MeasureError(f"|T| is {np.exp(magnitude[0]):.3g} at the lowest tone, so the crossover is below the band")
    if magnitude[-1] >= 0:
        raise MeasureError(f"|T| is {np.exp(magnitude[-1]):.3g} at the highest tone, so the crossover is above the band")

    found = []
    log_f = np.log(frequencies)
    for i in np.flatnonzero((magnitude[:-1] >= 0) != (magnitude[1:] >= 0)):
        fraction = -magnitude[i] / (magnitude[i + 1] - magnitude[i])
        crossover = np.exp(log_f[i] + fraction * (log_f[i + 1] - log_f[i]))
        angle = phase[i] + fraction * (phase[i + 1] - phase[i])
        found.append((float(crossover), float(180.0 + np.degrees(angle))))
    if any(margin > 180 for _, margin in found):
        raise MeasureError("loop gain leads at a crossover (check the sign of the injection and the order of x and y)")
    return found


def crossover(frequencies, gain):
    """(first crossover frequency, worst phase margin over every crossing)."""
    found = crossings(frequencies, gain)
    return found[0][0], min(margin for _, margin in found)


#----------------------------------------------------------------------
# Injection at a finite impedance ratio
#----------------------------------------------------------------------

def middlebrook(tv, ti):
    """Loop gain from the voltage- and current-injection ratios at the same tones."""
    tv, ti = np.asarray(tv), np.asarray(ti)
    return (tv * ti - 1) / (tv + ti + 2)


def impedance_ratio(current, v_load, v_source):
    """Smallest |Z_load|/|Z_source| over the band, each Z the driving-point voltage over the injected current.

    The source-side voltage must hold no loop response, so it cannot be taken from the voltage-injection run
    itself. In a closed loop use impedance_ratio_from_injections."""
    current, v_load, v_source = map(np.asarray, (current, v_load, v_source))
    if np.any(np.abs(current) == 0) or np.any(np.abs(v_source) == 0):
        raise MeasureError("zero current or source-side voltage at a tone")
    return float(np.min(np.abs(v_load / current) / np.abs(v_source / current)))


def impedance_ratio_from_injections(tv, ti):
    """Smallest |Z_load|/|Z_source| over the band from both injections, since Z_source/Z_load = (1 + Tv)/(1 + Ti)."""
    tv, ti = np.asarray(tv), np.asarray(ti)
    return float(np.min(np.abs(1 + ti) / np.abs(1 + tv)))


#----------------------------------------------------------------------
# Bench
#----------------------------------------------------------------------

def measure_loops(folder):
    """Crossover, phase margin and impedance ratio of each loop from the voltage and current records.

    loops.txt holds v(sense), v(out) of each loop under voltage injection, loops_current.txt the
    currents on both sides of the injection point under current injection on the same tones. The
    loop gain is Middlebrook's combination of the two ratios, because the impedance ratio at the
    injection point is too small for either alone."""
    folder = Path(folder)
    tones, fundamental = read_tones(folder / "loops_tones.txt")
    v_time, voltages = read_wrdata(folder / "loops.txt", 4)
    i_time, currents = read_wrdata(folder / "loops_current.txt", 4)

    figures = {}
    for index, name in enumerate(LOOPS):
        pair = slice(2 * index, 2 * index + 2)
        try:
            frequencies, tv = loop_gain(v_time, *voltages[pair], tones[name], fundamental)
            _, ti = loop_gain(i_time, *currents[pair], tones[name], fundamental)
            fc, pm = crossover(frequencies, middlebrook(tv, ti))
        except MeasureError as error:
            raise MeasureError(f"{name} loop: {error}") from None
        figures[f"{name}_pm_deg"] = pm
        figures[f"{name}_fc_mhz"] = fc / 1e6
        figures[f"{name}_impedance_ratio"] = impedance_ratio_from_injections(tv, ti)
    return figures
