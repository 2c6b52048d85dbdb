import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "merge" / "fingers.spice"

spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            found[words[0]] = (words[1:5], dict(word.split("=", 1) for word in words[5:] if "=" in word))
    return found


def test_fingers_with_swapped_drain_and_source_become_one_device():
    merged = devices(merge_fingers.merge(CASE.read_text()))
    nets, params = merged["X0"]
    assert "X1" not in merged
    assert nets == ["out", "in", "tail", "gnd"]
    assert float(params["w"]) == pytest.approx(2e-6)
    assert float(params["as"]) == pytest.approx(0.64e-12)
    assert float(params["pd"]) == pytest.approx(5.28e-6)
    assert params["ng"] == "2"
    assert params["l"] == "4u"


def test_other_length_and_other_devices_are_kept():
    merged = devices(merge_fingers.merge(CASE.read_text()))
    assert float(merged["X2"][1]["w"]) == pytest.approx(2e-6)
    assert float(merged["X3"][1]["w"]) == pytest.approx(3e-6)
    assert "X4" in merged
    text = merge_fingers.merge(CASE.read_text())
    assert "C0 out gnd 1.5f" in text
    assert text.count(".ends pair") == 1


def test_unreadable_value_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(CASE.read_text().replace("w=2u l=2u", "w=2q l=2u"))


def test_missing_width_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(CASE.read_text().replace("w=2u l=2u", "l=2u"))


def test_unterminated_subcircuit_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(CASE.read_text().replace(".ends pair", ""))
