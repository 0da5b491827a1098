# =============================================================================
# test_merge_fingers.py    known answers of the finger merger
# =============================================================================
import os
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import merge_fingers  # noqa: E402


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and "sg13_hv" in line:
            found[fields[0]] = (fields[1:5], dict(f.split("=") for f in fields[6:]))
    return found


def test_swapped_fingers_keep_each_nets_junction():
    text = open(os.path.join(CASES, "merge_fingers_pair.spice")).read()
    merged, before, after = merge_fingers.merge(text)
    assert (before, after) == (4, 3)
    found = devices(merged)
    nets, parameters = found["X1"]
    assert nets == ["a", "g", "b", "vdd"] and parameters["m"] == "2"
    # net a carries 2p and 8p, net b 4p and 6p: the means on each net
    assert float(parameters["ad"]) == pytest.approx(5e-12)
    assert float(parameters["as"]) == pytest.approx(5e-12)
    assert float(parameters["pd"]) == pytest.approx(25e-6)
    assert float(parameters["ps"]) == pytest.approx(25e-6)
    assert "X2" not in found


def test_other_length_dummy_and_passives_stay():
    text = open(os.path.join(CASES, "merge_fingers_pair.spice")).read()
    merged, _, _ = merge_fingers.merge(text)
    found = devices(merged)
    assert found["X4"][1]["l"] == "2u" and found["X4"][1]["m"] == "1"
    assert found["X3"][0] == ["b", "b", "b", "vdd"]
    assert "X5 a b vdd cap_cmim w=8u l=8u" in merged and "C1 a vdd 1.5f" in merged


def test_unequal_fingers_in_both_orders():
    line_a = "X1 a g b vdd sg13_hv_nmos ad=1p pd=1u as=9p ps=9u w=1u l=1u"
    line_b = "X2 a g b vdd sg13_hv_nmos ad=3p pd=3u as=3p ps=3u w=1u l=1u"
    for first, second in ((line_a, line_b), (line_b, line_a)):
        merged, _, _ = merge_fingers.merge(f".subckt t a g b vdd\n{first}\n{second}\n.ends t\n")
        parameters = next(iter(devices(merged).values()))[1]
        assert float(parameters["ad"]) == pytest.approx(2e-12)
        assert float(parameters["as"]) == pytest.approx(6e-12)


def test_garbled_width_fails(tmp_path):
    out = tmp_path / "merged.spice"
    done = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "merge_fingers.py"),
                           os.path.join(CASES, "merge_fingers_garbled.spice"), str(out)],
                          capture_output=True, text=True)
    assert done.returncode != 0 and not out.exists()


def test_missing_input_fails(tmp_path):
    out = tmp_path / "merged.spice"
    done = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "merge_fingers.py"),
                           str(tmp_path / "none.spice"), str(out)], capture_output=True, text=True)
    assert done.returncode != 0 and not out.exists()


def test_text_without_subcircuit_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge("X1 a g b vdd sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u\n")
