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


def test_capacitors_and_floating_nets_are_kept(merged):
    caps = [line for line in merged if line.startswith("C")]
    assert len(caps) == 3
    assert "Rfloat0 island 0 1e15" in merged


def test_devices_and_resistors_are_kept(merged):
    assert sum("rppd" in line for line in merged) == 3
    assert merged[-1] == ".ends pair"


def test_netlist_without_subcircuit_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert merge_fingers.main([str(empty), "-o", str(tmp_path / "out.spice")]) == 1
