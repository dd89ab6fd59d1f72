#======================================================================
# test_loopgain.py    loop gain, crossover and phase margin
#======================================================================

import numpy as np
import pytest

from conftest import assert_failed, run_bench, write_wrdata
from moudet.loopgain import (crossings, crossover, impedance_ratio, impedance_ratio_from_injections,
                             loop_gain, middlebrook, read_tones)
from moudet.records import MeasureError, read_wrdata

FUNDAMENTAL = 250e3
ZERO_BINS   = [1, 2, 3, 4, 6, 8, 12, 16, 24, 32, 48, 64, 96, 128]
FULL_BINS   = [5, 7, 10, 14, 20, 28, 40, 56, 80, 112]


def two_pole(gain, p1_hz, p2_hz):
    return lambda f: gain / ((1 + 1j * f / p1_hz) * (1 + 1j * f / p2_hz))


ZERO_LOOP = two_pole(1000, 10e3, 5e6)
FULL_LOOP = two_pole(300, 30e3, 40e6)


def exact(loop):
    """(crossover in Hz, phase margin) by bisection on |T| = 1."""
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return low, 180 + np.degrees(np.angle(loop(low)))


#----------------------------------------------------------------------
# Synthetic records
#----------------------------------------------------------------------

def source_over_load(f):
    """Z_source/Z_load at the injection point: 10 kOhm into a 1 pF gate, plus 5%."""
    return 1e4 * 2j * np.pi * f * 1e-12 + 0.05


def injection_ratios(loop, ratio):
    """(Tv, Ti): the voltage- and current-injection ratios of a loop gain at Z_source/Z_load = ratio."""
    return loop * (1 + ratio) + ratio, loop * (1 + 1 / ratio) + 1 / ratio


def record(time, loop, bins, other_bins, level, amplitude, rng):
    """Amplifier-side and return-side records of one loop whose injection ratio is loop(f) = -Y/X."""
    x = np.full_like(time, level)
    y = np.full_like(time, level)
    for k in bins:
        f = k * FUNDAMENTAL
        injected = amplitude * np.exp(1j * rng.uniform(0, 2 * np.pi))
        x_tone = injected / (1 + loop(f))
        y_tone = -loop(f) * x_tone
        x += np.real(x_tone * np.exp(2j * np.pi * f * time))
        y += np.real(y_tone * np.exp(2j * np.pi * f * time))
    for k in other_bins:
        coupled = 0.25 * amplitude * np.exp(1j * rng.uniform(0, 2 * np.pi, 2))
        x += np.real(coupled[0] * np.exp(2j * np.pi * k * FUNDAMENTAL * time))
        y += np.real(coupled[1] * np.exp(2j * np.pi * k * FUNDAMENTAL * time))
    for node in (x, y):
        node += 10 * amplitude * np.sin(2 * np.pi * 2.4013e9 * time + rng.uniform(0, 2 * np.pi))
        node += rng.normal(0, 0.1 * amplitude, len(time))
    return x, y


def synthesise(folder, zero=ZERO_LOOP, full=FULL_LOOP, zero_bins=ZERO_BINS, full_bins=FULL_BINS,
               periods=2, step=0.1e-9, swap=False, invert=False, seed=1, ratio=source_over_load,
               damage_current=False):
    """Voltage and current injection in both loops on their own bins, at a finite impedance ratio, with a
    2.4 GHz interferer, noise and coupling. damage_current swaps and inverts the current record alone."""
    rng = np.random.default_rng(seed)
    count = round(periods / FUNDAMENTAL / step)
    time = np.arange(count + 1) * step
    voltages, currents = [], []
    for loop, bins, other_bins, level in ((zero, zero_bins, full_bins, 0.85), (full, full_bins, zero_bins, 0.65)):
        tv = lambda f, loop=loop: injection_ratios(loop(f), ratio(f))[0]
        ti = lambda f, loop=loop: injection_ratios(loop(f), ratio(f))[1]
        x, y = record(time, tv, bins, other_bins, level, 2e-3, rng)
        xi, yi = record(time, ti, bins, other_bins, 0.0, 100e-9, rng)
        if invert:
            y = 2 * level - y
            yi = -yi
        if damage_current:
            xi, yi = -yi, xi
        voltages += [y, x] if swap else [x, y]
        currents += [yi, xi] if swap else [xi, yi]

    write_wrdata(folder / "loops.txt", time, voltages)
    write_wrdata(folder / "loops_current.txt", time, currents)
    (folder / "loops_tones.txt").write_text(
        f"zero {' '.join(map(str, zero_bins))}\nfull {' '.join(map(str, full_bins))}\nfundamental_hz 250000\n")
    return time, voltages


#----------------------------------------------------------------------
# Known answers
#----------------------------------------------------------------------

def test_two_pole_loops_recovered(tmp_path):
    synthesise(tmp_path)
    run = run_bench("loops", tmp_path)
    assert run.code == 0, run.stderr
    assert set(run.figures) == {f"{name}_{figure}" for name in ("zero", "full")
                                for figure in ("pm_deg", "fc_mhz", "impedance_ratio")}
    for name, loop, bins in (("zero", ZERO_LOOP, ZERO_BINS), ("full", FULL_LOOP, FULL_BINS)):
        fc, pm = exact(loop)
        assert run.figures[f"{name}_pm_deg"] == pytest.approx(pm, abs=1.0)
        assert run.figures[f"{name}_fc_mhz"] == pytest.approx(fc / 1e6, rel=0.02)
        smallest = np.min(np.abs(1 / source_over_load(np.array(bins) * FUNDAMENTAL)))
        assert run.figures[f"{name}_impedance_ratio"] == pytest.approx(smallest, rel=0.02)


def test_voltage_injection_alone_would_read_the_margin_high():
    # 3 kOhm into 1 pF: the voltage ratio alone reads each margin more than 3 deg high, and at the
    # 10 kOhm of source_over_load its capacitive floor holds |Tv| above 1 at the top tone
    for loop, bins in ((ZERO_LOOP, ZERO_BINS), (FULL_LOOP, FULL_BINS)):
        f = np.array(bins) * FUNDAMENTAL
        ratio = 3e3 * 2j * np.pi * f * 1e-12 + 0.05
        tv, _ = injection_ratios(loop(f), ratio)
        assert crossover(f, tv)[1] - exact(loop)[1] > 3
        tv, _ = injection_ratios(loop(f), source_over_load(f))
        with pytest.raises(MeasureError):
            crossover(f, tv)


def test_damaged_current_record_fails(tmp_path):
    synthesise(tmp_path, damage_current=True)
    assert_failed(run_bench("loops", tmp_path))


def test_exact_answer_of_the_zero_loop():
    # GBW of 10 MHz against a second pole at 5 MHz
    fc, pm = exact(ZERO_LOOP)
    assert fc == pytest.approx(6.248e6, rel=1e-3)
    assert pm == pytest.approx(38.76, abs=0.01)


def test_record_without_closing_sample(tmp_path):
    time, nodes = synthesise(tmp_path)
    write_wrdata(tmp_path / "loops.txt", time[:-1], [node[:-1] for node in nodes])
    run = run_bench("loops", tmp_path)
    assert run.code == 0, run.stderr
    assert run.figures["zero_pm_deg"] == pytest.approx(exact(ZERO_LOOP)[1], abs=1.0)


def test_names_header_is_read_and_single_scale_refused(tmp_path):
    time, nodes = synthesise(tmp_path, periods=1, step=0.5e-9)
    pairs = read_wrdata(tmp_path / "loops.txt", 4)
    names = "time v(x_zero) time v(y_zero) time v(x_full) time v(y_full)"
    columns = np.column_stack([column for node in nodes for column in (time, node)])
    np.savetxt(tmp_path / "named.txt", columns, fmt="% .8e", header=names, comments="")
    named = read_wrdata(tmp_path / "named.txt", 4)
    assert np.array_equal(named[0], pairs[0])
    assert all(np.array_equal(a, b) for a, b in zip(named[1], pairs[1]))

    np.savetxt(tmp_path / "single.txt", np.column_stack([time, *nodes]), fmt="% .8e")
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "single.txt", 4)


#----------------------------------------------------------------------
# Crossover outside the band, and the sign convention
#----------------------------------------------------------------------

def test_crossover_above_band_raises(tmp_path):
    synthesise(tmp_path, zero_bins=[1, 2, 3, 4, 6, 8, 12, 16])
    assert_failed(run_bench("loops", tmp_path))


def test_crossover_below_band_raises(tmp_path):
    synthesise(tmp_path, zero=two_pole(0.8, 10e3, 5e6))
    assert_failed(run_bench("loops", tmp_path))


def test_swapped_nodes_fail(tmp_path):
    synthesise(tmp_path, swap=True)
    assert_failed(run_bench("loops", tmp_path))


def test_inverted_return_fails(tmp_path):
    synthesise(tmp_path, invert=True)
    assert_failed(run_bench("loops", tmp_path))


def test_sign_convention_matters():
    frequencies = np.array(ZERO_BINS) * FUNDAMENTAL
    gain = ZERO_LOOP(frequencies)
    assert crossover(frequencies, gain)[1] == pytest.approx(exact(ZERO_LOOP)[1], abs=0.2)
    for wrong in (-gain, 1 / gain):
        with pytest.raises(MeasureError):
            crossover(frequencies, wrong)


#----------------------------------------------------------------------
# Several crossings
#----------------------------------------------------------------------

def gain_of(magnitude, phase_deg):
    return np.array(magnitude) * np.exp(1j * np.radians(phase_deg))


def test_worst_margin_over_crossings_either_order():
    frequencies = np.array([1e6, 2e6, 4e6, 8e6, 16e6])
    magnitude = [4, 0.5, 2, 0.25, 0.1]
    first_worse = gain_of(magnitude, [-90, -150, -100, -120, -170])
    last_worse = gain_of(magnitude, [-90, -100, -140, -160, -170])
    first = crossings(frequencies, first_worse)
    last = crossings(frequencies, last_worse)
    assert len(first) == len(last) == 3
    assert crossover(frequencies, first_worse) == (pytest.approx(first[0][0]), pytest.approx(min(m for _, m in first)))
    assert min(m for _, m in first) == pytest.approx(180 - 90 - 60 * 2 / 3, abs=1e-9)
    assert min(m for _, m in last) == pytest.approx(180 - 140 - 20 / 3, abs=1e-9)
    assert crossover(frequencies, last_worse)[1] == pytest.approx(180 - 140 - 20 / 3, abs=1e-9)


def test_interpolation_in_log_frequency():
    # |T| falls from 2 to 0.5 over one octave, so it crosses at the geometric mean
    frequencies = np.array([1e6, 2e6, 4e6])
    found = crossings(frequencies, gain_of([4, 2, 0.5], [-90, -100, -140]))
    assert found == [(pytest.approx(2e6 * np.sqrt(2)), pytest.approx(180 - 120))]


#----------------------------------------------------------------------
# Finite impedance ratio
#----------------------------------------------------------------------

def test_middlebrook_recovers_loop_gain():
    f = np.array(ZERO_BINS) * FUNDAMENTAL
    loop = ZERO_LOOP(f)
    ratio = 2e3 * 2j * np.pi * f * 1e-12 + 0.05  # Z_source/Z_load: 2 kOhm into a 1 pF gate, plus 5%
    tv, ti = injection_ratios(loop, ratio)
    assert np.allclose(middlebrook(tv, ti), loop, rtol=1e-9)
    assert np.max(np.abs(tv / loop - 1)) > 0.05
    assert impedance_ratio_from_injections(tv, ti) == pytest.approx(np.min(np.abs(1 / ratio)), rel=1e-9)


def test_impedance_ratio_picks_smallest():
    f = np.array([1e6, 4e6, 16e6])
    current = 1e-6 * np.exp(1j * np.array([0.3, -1.0, 2.0]))
    z_load = 1 / (2j * np.pi * f * 1e-12)
    z_source = np.array([1e3, 2e3, 1e3]) + 0j
    ratio = impedance_ratio(current, current * z_load, -current * z_source)
    assert ratio == pytest.approx(abs(z_load[2]) / 1e3, rel=1e-12)
    assert impedance_ratio(current[::-1], (current * z_load)[::-1], (-current * z_source)[::-1]) == ratio


def test_impedance_ratio_rejects_zero_current():
    with pytest.raises(MeasureError):
        impedance_ratio([0, 1e-6], [1e-3, 1e-3], [1e-4, 1e-4])


#----------------------------------------------------------------------
# Bad input
#----------------------------------------------------------------------

@pytest.fixture
def loop_folder(tmp_path):
    synthesise(tmp_path, periods=1, step=0.5e-9)
    return tmp_path


def test_small_record_is_good(loop_folder):
    run = run_bench("loops", loop_folder)
    assert run.code == 0, run.stderr


@pytest.mark.parametrize("name", ["loops.txt", "loops_current.txt", "loops_tones.txt"])
def test_missing_file_fails(loop_folder, name):
    (loop_folder / name).unlink()
    assert_failed(run_bench("loops", loop_folder))


@pytest.mark.parametrize("damage", [
    lambda lines: lines[:5] + ["0.0 garbled"] + lines[6:],
    lambda lines: lines[:5] + [lines[5].replace("e-", "x-", 1)] + lines[6:],
    lambda lines: lines[:-200],
    lambda lines: lines[:3] + lines[4:],
    lambda lines: [" ".join(line.split()[:6]) for line in lines],
    lambda lines: [],
])
@pytest.mark.parametrize("name", ["loops.txt", "loops_current.txt"])
def test_garbled_record_fails(loop_folder, damage, name):
    path = loop_folder / name
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    assert_failed(run_bench("loops", loop_folder))


@pytest.mark.parametrize("tones", [
    "zero 1 2 4 8 16 32 64 128\nfull 3 6 12 24 48 96\n",
    "zero 1 2 4 8 16 32 64 128\nfull 3 6 12 24 48 96 128\nfundamental_hz 250000\n",
    "zero 1 2 4.5 8 16 32 64 128\nfull 3 6 12 24 48 96\nfundamental_hz 250000\n",
    "zero 1 2 4 8 16 32 64 128\nfundamental_hz 250000\n",
    "zero 1 2 4 8 16 32 64 128\nfull 3\nfundamental_hz 250000\n",
    "zero 1 2 4 8 16 32 64 128\nfull 3 6 12 24 48 96\nfundamental_hz 250 kHz\n",
    "zero 1 2 4 8 16 32 64 128\nfull 3 6 12 24 48 96\nfundamental_hz 250000\nfull_scale 3 6\n",
])
def test_garbled_tones_fail(tmp_path, tones):
    (tmp_path / "loops_tones.txt").write_text(tones)
    with pytest.raises(MeasureError):
        read_tones(tmp_path / "loops_tones.txt")


def test_tone_above_nyquist_raises():
    time = np.arange(4001) * 1e-9
    with pytest.raises(MeasureError):
        loop_gain(time, np.sin(time), np.cos(time), np.array([1, 2400]), FUNDAMENTAL)
