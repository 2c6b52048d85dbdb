import numpy as np
import pytest

from measure.thin_oxide import ThinOxideError, largest_across, read_netlist, thin_oxide_devices

CASE = "tests/cases/thin_oxide/nested.spice"


def devices_of(path=CASE):
    subcircuits, top = read_netlist([path])
    return list(thin_oxide_devices(subcircuits, top))


# NETLIST
def test_flattens_nested_thin_devices_only():
    devices = dict(devices_of())
    assert sorted(devices) == ["xdut.xfirst.xthin", "xdut.xsecond.xthin"]
    assert devices["xdut.xfirst.xthin"] == {"drain": "xdut.mid", "gate": "in", "source": "0", "bulk": "0"}
    assert devices["xdut.xsecond.xthin"] == {"drain": "out", "gate": "xdut.mid", "source": "0", "bulk": "0"}


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_netlist([tmp_path / "none.spice"])


def test_garbled_instance_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text("xbroken\n")
    with pytest.raises(ThinOxideError):
        read_netlist([path])


def test_thin_device_with_three_terminals_fails(tmp_path):
    path = tmp_path / "short.spice"
    path.write_text("xm d g s sg13_lv_nmos w=1u l=0.13u\n")
    with pytest.raises(ThinOxideError):
        devices_of(path)


# LARGEST VOLTAGE
def waves(**nets):
    return lambda net: nets[net]


def test_gate_to_drain_known_answer():
    device = [("m", {"drain": "d", "gate": "g", "source": "0", "bulk": "0"})]
    volts, name, pair, index = largest_across(device, waves(d=np.array([0.0, -0.3, 0.2]), g=np.array([0.2, 1.1, 0.3])))
    assert volts == pytest.approx(1.4)
    assert (name, pair, index) == ("m", "gate to drain", 1)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_device_in_both_orders(order):
    low = ("low", {"drain": "a", "gate": "a", "source": "0", "bulk": "0"})
    high = ("high", {"drain": "b", "gate": "b", "source": "0", "bulk": "0"})
    devices = [(low, high)[k] for k in order]
    volts, name, pair, _ = largest_across(devices, waves(a=np.array([0.9, 1.0]), b=np.array([1.3, -1.2])))
    assert (volts, name) == (pytest.approx(1.3), "high")
    assert pair == "gate to source"


def test_negative_excursion_counts():
    device = [("m", {"drain": "d", "gate": "g", "source": "s", "bulk": "0"})]
    volts, _, pair, _ = largest_across(device, waves(d=np.array([0.0]), g=np.array([0.0]), s=np.array([1.5])))
    assert volts == pytest.approx(1.5)
    assert pair == "gate to source"


def test_dummy_wholly_on_ground_reads_zero():
    dummy = ("dummy", {"drain": "0", "gate": "0", "source": "0", "bulk": "0"})
    live = ("live", {"drain": "d", "gate": "g", "source": "0", "bulk": "0"})
    assert largest_across([dummy], waves())[0] == 0.0
    volts, name, _, _ = largest_across([dummy, live], waves(d=np.array([0.1]), g=np.array([0.7])))
    assert (volts, name) == (pytest.approx(0.7), "live")


def test_no_device_fails():
    with pytest.raises(ThinOxideError):
        largest_across([], waves())


def test_unsaved_net_fails():
    device = [("m", {"drain": "d", "gate": "g", "source": "0", "bulk": "0"})]
    with pytest.raises(KeyError):
        largest_across(device, waves(d=np.array([0.0])))
