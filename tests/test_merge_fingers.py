#======================================================================
# test_merge_fingers.py    extracted netlist for the core benches
#======================================================================

import importlib.util

import pytest

from conftest import CASES, ROOT

spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


@pytest.fixture
def merged(tmp_path):
    out = tmp_path / "merged.spice"
    assert merge_fingers.main([str(CASES / "extracted_fingers.spice"), "-o", str(out)]) == 0
    return out.read_text().splitlines()


def parameters(line):
    return dict(word.split("=") for word in line.split() if "=" in word)


def test_fingers_merge_with_summed_width_and_junctions(merged):
    mos = [line for line in merged if "sg13_lv_nmos" in line]
    assert len(mos) == 1
    words = mos[0].split()
    assert words[1:5] == ["d", "g", "s", "vss"]
    found = parameters(mos[0])
    assert float(found["w"]) == pytest.approx(10e-6)
    assert found["ng"] == "2" and found["rfmode"] == "1" and found["l"] == "1u"
    # the second finger is reversed, so its source side adds to the drain
    assert float(found["ad"]) == pytest.approx(1.5e-12)
    assert float(found["as"]) == pytest.approx(5e-12)
    assert float(found["pd"]) == pytest.approx(6e-6)
    assert float(found["ps"]) == pytest.approx(14e-6)


def test_floating_island_becomes_its_series_coupling(merged):
    assert not any("island" in line for line in merged if not line.startswith("*"))
    caps = {tuple(sorted(line.split()[1:3])): float(line.split()[3]) for line in merged if line.startswith("C")}
    assert caps[("in", "out")] == pytest.approx(2e-15 * 6e-15 / 8e-15)
    assert caps[("d", "vss")] == pytest.approx(1e-15)
    assert len(caps) == 2


def test_devices_and_resistors_are_kept(merged):
    assert sum("rppd" in line for line in merged) == 3
    assert merged[-1] == ".ends pair"


def test_netlist_without_subcircuit_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert merge_fingers.main([str(empty), "-o", str(tmp_path / "out.spice")]) == 1
