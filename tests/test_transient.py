#======================================================================
# test_transient.py    step overshoot and start-up settling
#======================================================================

import shutil

import numpy as np
import pytest

from conftest import assert_failed, run_bench, write_wrdata
from moudet.records import MeasureError
from moudet.transient import overshoot_pct, remove_ripple, settle_time

ZETA        = 0.5
OVERSHOOT   = 100 * np.exp(-np.pi * ZETA / np.sqrt(1 - ZETA ** 2))
NATURAL_HZ  = 5e6
TAU_S       = 100e-9
STEP_V      = 5e-3
ZERO_STEP_S = 1.0e-6
FULL_STEP_S = 3.5e-6
WINDOW_S    = 2.0e-6


def simulator_time(stop, seed, shortest=8e-12, longest=25e-12):
    """Uneven steps, by default near the 17 ps that a transient run with the tone on takes."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(shortest, longest, int(stop / shortest))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def ripple(time, seed, amplitude=3e-3):
    rng = np.random.default_rng(seed)
    phase = rng.uniform(0, 2 * np.pi, 2)
    return (amplitude * np.sin(2 * np.pi * 2.4e9 * time + phase[0])
            + amplitude / 3 * np.sin(2 * np.pi * 4.8e9 * time + phase[1]))


def first_order(elapsed):
    return np.where(elapsed > 0, 1 - np.exp(-np.clip(elapsed, 0, None) / TAU_S), 0.0)


def second_order(elapsed):
    omega = 2 * np.pi * NATURAL_HZ
    damped = omega * np.sqrt(1 - ZETA ** 2)
    elapsed = np.clip(elapsed, 0, None)
    return 1 - np.exp(-ZETA * omega * elapsed) * (np.cos(damped * elapsed)
                                                  + ZETA / np.sqrt(1 - ZETA ** 2) * np.sin(damped * elapsed))


#----------------------------------------------------------------------
# Steps
#----------------------------------------------------------------------

def write_steps(folder, zero, full, step_v=STEP_V, seed=3, window_s=WINDOW_S, **steps):
    time = simulator_time(FULL_STEP_S + WINDOW_S + 0.1e-6, seed, **steps)
    out_zero = 0.85 + step_v * zero(time - ZERO_STEP_S) + 1e-3 * first_order(time - FULL_STEP_S) + ripple(time, seed)
    out_full = 0.65 + step_v * full(time - FULL_STEP_S) + ripple(time, seed + 1)
    write_wrdata(folder / "steps.txt", time, [out_zero, out_full])
    (folder / "steps_times.txt").write_text(
        f"zero_step_s {ZERO_STEP_S:g}\nfull_step_s {FULL_STEP_S:g}\nwindow_s {window_s:g}\n")


@pytest.fixture(scope="module")
def steps_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("steps")
    write_steps(folder, first_order, second_order)
    return folder


@pytest.fixture
def steps_copy(steps_folder, tmp_path):
    for name in ("steps.txt", "steps_times.txt"):
        shutil.copy(steps_folder / name, tmp_path / name)
    return tmp_path


def test_exact_overshoot_of_the_second_order_step():
    assert OVERSHOOT == pytest.approx(16.3, abs=0.05)


@pytest.mark.parametrize("zero, full", [(first_order, second_order), (second_order, first_order)])
def test_step_overshoot_known_answer(tmp_path, zero, full):
    write_steps(tmp_path, zero, full)
    run = run_bench("steps", tmp_path)
    assert run.code == 0, run.stderr
    expected = {first_order: 0.0, second_order: OVERSHOOT}
    assert run.figures == {"zero_overshoot_pct": pytest.approx(expected[zero], abs=0.5),
                           "full_overshoot_pct": pytest.approx(expected[full], abs=0.5)}


@pytest.mark.parametrize("zero, full", [(first_order, second_order), (second_order, first_order)])
def test_step_overshoot_on_coarse_steps(tmp_path, zero, full):
    write_steps(tmp_path, zero, full, shortest=10e-12, longest=60e-12)
    run = run_bench("steps", tmp_path)
    assert run.code == 0, run.stderr
    expected = {first_order: 0.0, second_order: OVERSHOOT}
    assert run.figures == {"zero_overshoot_pct": pytest.approx(expected[zero], abs=0.5),
                           "full_overshoot_pct": pytest.approx(expected[full], abs=0.5)}


def test_falling_step_overshoot():
    time = simulator_time(2.5e-6, 5)
    value = 0.65 - STEP_V * second_order(time - 0.3e-6) + ripple(time, 5)
    assert overshoot_pct(time, value, 0.3e-6, WINDOW_S) == pytest.approx(OVERSHOOT, abs=0.5)


@pytest.mark.parametrize("longest, residual", [(25e-12, 5e-6), (60e-12, 25e-6)])
def test_ripple_is_removed(longest, residual):
    time = simulator_time(0.5e-6, 7, longest=longest)
    centre, value = remove_ripple(time, 0.85 + ripple(time, 7))
    assert np.max(np.abs(value - 0.85)) < residual
    assert centre[0] > time[0] and centre[-1] < time[-1]


def test_step_that_does_not_move_fails(tmp_path):
    write_steps(tmp_path, first_order, second_order, step_v=0.2e-3)
    assert_failed(run_bench("steps", tmp_path))


def test_overlapping_windows_fail(steps_copy):
    (steps_copy / "steps_times.txt").write_text("zero_step_s 1e-6\nfull_step_s 3.5e-6\nwindow_s 2.6e-6\n")
    assert_failed(run_bench("steps", steps_copy))


def test_coarse_record_fails():
    time = np.arange(0, 3e-6, 1e-9)
    with pytest.raises(MeasureError):
        overshoot_pct(time, 0.85 + STEP_V * first_order(time - 0.5e-6), 0.5e-6, 2e-6)


def test_window_past_record_fails():
    time = simulator_time(2e-6, 9)
    with pytest.raises(MeasureError):
        overshoot_pct(time, 0.85 + STEP_V * first_order(time - 0.5e-6), 0.5e-6, 2e-6)


@pytest.mark.parametrize("name", ["steps.txt", "steps_times.txt"])
def test_steps_missing_file_fails(steps_copy, name):
    (steps_copy / name).unlink()
    assert_failed(run_bench("steps", steps_copy))


@pytest.mark.parametrize("times", [
    "zero_step_s 1e-6\nfull_step_s 3.5e-6\n",
    "zero_step_s 1e-6\nfull_step_s 3.5 us\nwindow_s 2e-6\n",
    "zero_step_s 1e-6\nfull_step_s 3.5e-6\nwindow_s 2e-6\nwindow_s 1e-6\n",
    "zero_step_s 1e-6\nfull_step_s 3.5e-6\nwindow_s -2e-6\n",
    "",
])
def test_steps_garbled_times_fail(steps_copy, times):
    (steps_copy / "steps_times.txt").write_text(times)
    assert_failed(run_bench("steps", steps_copy))


def test_steps_garbled_record_fails(steps_copy):
    path = steps_copy / "steps.txt"
    lines = path.read_text().splitlines()
    lines[1000] = lines[1000].replace("e-01", "e-O1")
    path.write_text("\n".join(lines) + "\n")
    assert_failed(run_bench("steps", steps_copy))


#----------------------------------------------------------------------
# Start-up settling
#----------------------------------------------------------------------

EN_S    = 0.2e-6
END_S   = 3.0e-6
DELAY_S = 0.3e-6
SLOW_S  = 150e-9


def approach(time):
    """0.80 V pre-charge, then an exponential approach to 0.85 V; leaves the 2 mV band at tau ln 25."""
    elapsed = np.clip(time - EN_S - DELAY_S, 0, None)
    return 0.85 - 0.05 * np.exp(-elapsed / SLOW_S)


def ringing(time):
    elapsed = np.clip(time - EN_S, 0, None)
    return 0.65 + 0.04 * np.exp(-elapsed / 250e-9) * np.cos(2 * np.pi * 4e6 * elapsed)


def last_exit(signal, final):
    """Last time outside the band, on a fine grid of the noiseless signal."""
    time = np.arange(EN_S, END_S, 10e-12)
    outside = np.flatnonzero(np.abs(signal(time) - final) > 2e-3)
    return time[outside[-1]] - EN_S


def write_startup(folder, zero, full, seed=11, end_s=END_S):
    time = simulator_time(end_s, seed)
    write_wrdata(folder / "startup.txt", time, [zero(time) + ripple(time, seed), full(time) + ripple(time, seed + 1)])
    (folder / "startup_times.txt").write_text(f"en_s {EN_S:g}\nend_s {end_s:g}\n")


def test_exact_settling_instants():
    assert last_exit(approach, 0.85) == pytest.approx(DELAY_S + SLOW_S * np.log(25), abs=20e-12)
    assert 0.5e-6 < last_exit(ringing, 0.65) < 1.5e-6


def ringing_at_zero(time):
    return ringing(time) + 0.2


def approach_at_full(time):
    return approach(time) - 0.2


@pytest.mark.parametrize("zero, full", [(approach, ringing), (ringing_at_zero, approach_at_full)])
def test_settling_known_answer(tmp_path, zero, full):
    write_startup(tmp_path, zero, full)
    run = run_bench("startup", tmp_path)
    assert run.code == 0, run.stderr
    assert run.figures == {"zero_settle_us": pytest.approx(last_exit(zero, 0.85) * 1e6, abs=0.01),
                           "full_settle_us": pytest.approx(last_exit(full, 0.65) * 1e6, abs=0.01)}


def test_output_already_in_band_settles_at_once():
    time = simulator_time(END_S, 13)
    assert settle_time(time, 0.85 + ripple(time, 13), EN_S, END_S) == 0.0


def test_output_that_never_settles_fails():
    time = simulator_time(END_S, 15)
    value = 0.85 + 5e-3 * np.sin(2 * np.pi * 1e6 * time) + ripple(time, 15)
    with pytest.raises(MeasureError):
        settle_time(time, value, EN_S, END_S)


def test_output_settling_inside_final_window_fails():
    time = simulator_time(END_S, 17)
    value = 0.85 - 0.05 * np.exp(-np.clip(time - 2.4e-6, 0, None) / 50e-9) + ripple(time, 17)
    with pytest.raises(MeasureError):
        settle_time(time, value, EN_S, END_S)


def test_record_past_end_is_left_out():
    time = simulator_time(END_S + 0.5e-6, 19)
    later = np.where(time > END_S + 0.1e-6, 20e-3, 0.0)
    value = 0.85 + 0.1 * (1 - first_order(time - EN_S)) + later + ripple(time, 19)
    expected = TAU_S * np.log(0.1 / 2e-3)
    assert settle_time(time, value, EN_S, END_S) == pytest.approx(expected, abs=5e-9)


@pytest.mark.parametrize("zero_offset, full_offset", [(0.0, 0.05), (0.05, 0.0)])
def test_loop_settled_off_its_anchor_fails(tmp_path, zero_offset, full_offset):
    write_startup(tmp_path, lambda time: approach(time) + zero_offset, lambda time: ringing(time) + full_offset)
    assert_failed(run_bench("startup", tmp_path))


def test_record_too_short_for_final_window_fails(tmp_path):
    write_startup(tmp_path, approach, ringing, end_s=0.6e-6)
    assert_failed(run_bench("startup", tmp_path))


def test_record_ending_before_end_fails(tmp_path):
    write_startup(tmp_path, approach, ringing)
    (tmp_path / "startup_times.txt").write_text(f"en_s {EN_S:g}\nend_s 4e-6\n")
    assert_failed(run_bench("startup", tmp_path))


@pytest.mark.parametrize("name", ["startup.txt", "startup_times.txt"])
def test_startup_missing_file_fails(tmp_path, name):
    write_startup(tmp_path, approach, ringing)
    (tmp_path / name).unlink()
    assert_failed(run_bench("startup", tmp_path))


@pytest.mark.parametrize("damage", [
    lambda lines: lines[:100] + [lines[100] + " 0.85"] + lines[101:],
    lambda lines: lines[:100] + lines[102:101:-1] + lines[101:102] + lines[103:],
    lambda lines: [" ".join(line.split()[:3]) for line in lines],
])
def test_startup_garbled_record_fails(tmp_path, damage):
    write_startup(tmp_path, approach, ringing)
    path = tmp_path / "startup.txt"
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    assert_failed(run_bench("startup", tmp_path))
