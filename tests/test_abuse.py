#======================================================================
# test_abuse.py    recovery figures of the abuse records
#======================================================================

import math

import numpy as np
import pytest

from moudet.abuse import logic_edges, measure_record, read_events, settling
from moudet.records import MeasureError

TAU_S = 100e-9


def write_record(folder, time, traces, events):
    columns = []
    for value in traces.values():
        columns += [time, value]
    np.savetxt(folder / "abuse.txt", np.column_stack(columns), fmt="%.9e")
    lines = ["signals " + " ".join(traces)] + events
    (folder / "abuse_events.txt").write_text("\n".join(lines) + "\n")


def kicked(time, target, start, size_v):
    """Target plus an exponential tail of size_v from start."""
    tail = np.where(time >= start, size_v * np.exp(-(time - start) / TAU_S), 0.0)
    return target + tail


@pytest.fixture
def time():
    return np.arange(0, 3e-6, 20e-12)


#----------------------------------------------------------------------
# Recovery
#----------------------------------------------------------------------

def test_recovery_of_exponential_tail(time):
    value = kicked(time, 0.85, 1e-6, 10e-3)
    settle = settling(time, value, 1e-6, 3e-6, 0.85)
    assert settle.recovery_us == pytest.approx(1e6 * TAU_S * math.log(5), rel=0.02)
    assert settle.peak_mv == pytest.approx(10, rel=0.01)
    assert settle.offset_mv == pytest.approx(0, abs=0.01)


def test_recovery_keeps_the_sign_of_a_dip(time):
    value = kicked(time, 0.65, 1e-6, -10e-3) + 1e-3
    settle = settling(time, value, 1e-6, 3e-6, 0.65)
    assert settle.peak_mv == pytest.approx(-10, rel=0.01)
    assert settle.offset_mv == pytest.approx(1, abs=0.01)


def test_slower_tail_reads_longer(time):
    fast = settling(time, kicked(time, 0.85, 1e-6, 10e-3), 1e-6, 3e-6, 0.85)
    slow_value = 0.85 + np.where(time >= 1e-6, 10e-3 * np.exp(-(time - 1e-6) / (2 * TAU_S)), 0.0)
    slow = settling(time, slow_value, 1e-6, 3e-6, 0.85)
    assert slow.recovery_us == pytest.approx(2 * fast.recovery_us, rel=0.03)


def test_output_outside_the_band_at_the_end_has_no_recovery(time):
    value = 0.85 + np.where(time >= 1e-6, 10e-3 * np.sin(2 * np.pi * 3e6 * time), 0.0)
    assert settling(time, value, 1e-6, 3e-6, 0.85).recovery_us is None


def test_window_beyond_the_record_fails(time):
    with pytest.raises(MeasureError):
        settling(time, np.full_like(time, 0.85), 1e-6, 4e-6, 0.85)


#----------------------------------------------------------------------
# Logic edges
#----------------------------------------------------------------------

def test_logic_edges_in_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 0.0, 1.2, 1.2, 0.0])
    assert logic_edges(time, value, 0.6) == [(1.5, 1), (3.5, 0)]


#----------------------------------------------------------------------
# Whole records
#----------------------------------------------------------------------

def test_ready_rising_off_target_is_flagged(tmp_path, time):
    zero = kicked(time, 0.85, 1e-6, 10e-3)
    full = np.full_like(time, 0.65)
    early = np.where(time > 1.05e-6, 1.2, 0.0)
    write_record(tmp_path, time, {"out_zero": zero, "out_full": full, "ready": early},
                 ["kick 1.0e-6 3.0e-6"])
    result = measure_record(tmp_path)[0]
    assert result.edges["ready"][0][1] == 1
    assert any("out_zero" in w and "from its target" in w for w in result.warnings)


def test_ready_rising_after_settling_is_not_flagged(tmp_path, time):
    zero = kicked(time, 0.85, 1e-6, 10e-3)
    full = np.full_like(time, 0.65)
    late = np.where(time > 2.0e-6, 1.2, 0.0)
    write_record(tmp_path, time, {"out_zero": zero, "out_full": full, "ready": late},
                 ["kick 1.0e-6 3.0e-6"])
    assert measure_record(tmp_path)[0].warnings == []


def test_test_pin_error_has_its_sign(tmp_path, time):
    node = np.full_like(time, 0.5)
    write_record(tmp_path, time, {"out_zero": np.full_like(time, 0.85), "out_full": np.full_like(time, 0.65),
                                  "test_pin": node - 3e-3, "vg": node}, ["select 1.0e-6 3.0e-6 vg"])
    assert measure_record(tmp_path)[0].pin_mv == pytest.approx(-3, abs=0.01)


#----------------------------------------------------------------------
# Bad input
#----------------------------------------------------------------------

def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure_record(tmp_path)


def test_garbled_event_fails(tmp_path):
    (tmp_path / "abuse_events.txt").write_text("signals out_zero out_full\nkick soon 3e-6\n")
    with pytest.raises(MeasureError):
        read_events(tmp_path / "abuse_events.txt")


def test_selected_node_missing_from_record_fails(tmp_path):
    (tmp_path / "abuse_events.txt").write_text("signals out_zero out_full\nselect 1e-6 3e-6 vp\n")
    with pytest.raises(MeasureError):
        read_events(tmp_path / "abuse_events.txt")


def test_record_without_an_anchor_fails(tmp_path, time):
    write_record(tmp_path, time, {"out_zero": np.full_like(time, 0.85)}, ["kick 1.0e-6 3.0e-6"])
    with pytest.raises(MeasureError):
        measure_record(tmp_path)
