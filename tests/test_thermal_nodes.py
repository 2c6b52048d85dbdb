import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "thermal"

spec = importlib.util.spec_from_file_location("thermal_nodes", ROOT / "benches" / "thermal_nodes.py")
thermal_nodes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(thermal_nodes)


def test_nested_hbts_and_continued_lines():
    subcircuits = thermal_nodes.read_subcircuits([CASES / "two_levels.spice"])
    nodes = thermal_nodes.thermal_nodes(subcircuits, "top", "xdut")
    assert nodes == [
        "xdut.xa.xlow.t",
        "xdut.xa.xhigh.t",
        "xdut.xb.xlow.t",
        "xdut.xb.xhigh.t",
        "xdut.xdiode.t",
    ]


def test_rendered_file_holds_each_node_at_zero():
    text = thermal_nodes.render("xcore", ["xcore.xq1.t", "xcore.xq2.t"])
    lines = [line for line in text.splitlines() if not line.startswith("*")]
    assert lines == [".nodeset v(xcore.xq1.t)=0", ".nodeset v(xcore.xq2.t)=0"]


def test_unknown_cell_fails():
    subcircuits = thermal_nodes.read_subcircuits([CASES / "two_levels.spice"])
    with pytest.raises(ValueError):
        thermal_nodes.thermal_nodes(subcircuits, "nokit_top", "xdut")


def test_subcircuit_defined_twice_fails(tmp_path):
    twice = tmp_path / "twice.spice"
    twice.write_text((CASES / "two_levels.spice").read_text() * 2)
    with pytest.raises(ValueError):
        thermal_nodes.read_subcircuits([twice])


def test_instance_without_nodes_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt top a\nxbroken nx=1\n.ends top\n")
    with pytest.raises(ValueError):
        thermal_nodes.read_subcircuits([garbled])


def test_driver_count_matches_its_blocks():
    files = thermal_nodes.expected_files()
    count = {name: sum(line.startswith(".nodeset") for line in text.splitlines()) for name, text in files.items()}
    assert count["xdut.inc"] == count["xcore.inc"] + count["xbias.inc"] + count["xreplica.inc"]


def test_committed_files_are_current():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "thermal_nodes.py"), "--check"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
