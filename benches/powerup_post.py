import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.wrdata import read_wrdata  # noqa: E402

THIN_OXIDE = ("sg13_lv_nmos", "sg13_lv_pmos")
PAIRS = (("gate", "source"), ("gate", "drain"), ("gate", "bulk"), ("drain", "source"))
GROUNDS = ("0", "gnd!")


def logical_lines(path):
    """Lines of a SPICE file with continuations joined and comments cut."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_netlist(paths):
    """Subcircuits (ports, instances) and the top-level instances of the run."""
    subcircuits, top, current = {}, [], None
    for path in paths:
        for line in logical_lines(path):
            tokens = line.lower().split()
            if tokens[0] == ".control":
                break
            if tokens[0] == ".subckt":
                current = tokens[1]
                ports = [token for token in tokens[2:] if "=" not in token]
                subcircuits[current] = (ports, [])
            elif tokens[0] == ".ends":
                current = None
            elif tokens[0].startswith("x"):
                positional = [token for token in tokens[1:] if "=" not in token]
                instance = (tokens[0], positional[:-1], positional[-1])
                (subcircuits[current][1] if current else top).append(instance)
    return subcircuits, top


def thin_oxide_devices(subcircuits, instances, prefix="", nets=None):
    """Every thin-oxide MOS below instances, with its terminals as flat net names."""
    nets = nets or {}
    for name, nodes, model in instances:
        flat = [nets.get(node, prefix + node) for node in nodes]
        if model in THIN_OXIDE:
            yield prefix + name, dict(zip(("drain", "gate", "source", "bulk"), flat))
        elif model in subcircuits:
            ports, inner = subcircuits[model]
            yield from thin_oxide_devices(subcircuits, inner, f"{prefix}{name}.", dict(zip(ports, flat)))


run = Path(os.environ.get("SIGNOFF_DIR", "."))
subcircuits, top = read_netlist([run / "cells.spice", run / "run.sp"])
devices = list(thin_oxide_devices(subcircuits, top))
if not devices:
    raise SystemExit("no thin-oxide device in the run's netlist")

# WAVEFORMS
path = run / "powerup.txt"
header = path.read_text().split("\n", 1)[0].lower().split()
names = [re.sub(r"^v\((.*)\)$", r"\1", name) for name in header]
data = read_wrdata(path, columns=len(names))
waves = dict(zip(names, data.T))
time = waves["time"]


def wave(net):
    if net in GROUNDS:
        return np.zeros_like(time)
    if net not in waves:
        raise SystemExit(f"net {net} is not saved by the deck")
    return waves[net]


# LARGEST VOLTAGE ACROSS A THIN-OXIDE DEVICE
# A device whose bulk is neither vddd nor ground sits in the vcc domain
worst = {"all": (0.0, None, None, 0.0), "vcc": (0.0, None, None, 0.0)}
for device, terminals in devices:
    domains = ["all"] if terminals["bulk"] in ("vddd",) + GROUNDS else ["all", "vcc"]
    for first, second in PAIRS:
        across = np.abs(wave(terminals[first]) - wave(terminals[second]))
        peak = int(np.argmax(across))
        for domain in domains:
            if across[peak] > worst[domain][0]:
                worst[domain] = (float(across[peak]), device, f"{first} to {second}", float(time[peak]))

# The sense drop follows the replica current, so its drift shows whether the bias settled before the step
sense = wave("vcc") - wave("xdut.rep")
before, settled = np.interp([900e-9, 1000e-9], time, sense)
print(f"replica current moves {100 * (settled / before - 1):+.4f} % from 900 to 1000 ns")

print(f"{len(devices)} thin-oxide devices")
for domain, label in (("all", "any"), ("vcc", "vcc domain")):
    value, device, pair, when = worst[domain]
    print(f"largest, {label}: {value:.4f} V, {pair} of {device} at {when * 1e9:.1f} ns")
print(f"thin_oxide_max_v = {worst['all'][0]:.4f}")
print(f"thin_oxide_vcc_max_v = {worst['vcc'][0]:.4f}")
