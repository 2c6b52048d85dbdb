from pathlib import Path

import numpy as np

THIN_OXIDE = ("sg13_lv_nmos", "sg13_lv_pmos")
PAIRS = (("gate", "source"), ("gate", "drain"), ("gate", "bulk"), ("drain", "source"))
GROUNDS = ("0", "gnd!")


class ThinOxideError(ValueError):
    pass


def logical_lines(path):
    """Lines of a SPICE file with continuations joined and comments cut."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no netlist {path}")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_netlist(paths):
    """Subcircuits (ports, instances) and the top-level instances, up to a .control block."""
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
                if len(positional) < 2:
                    raise ThinOxideError(f"{path}: cannot read '{line.strip()}'")
                instance = (tokens[0], positional[:-1], positional[-1])
                (subcircuits[current][1] if current else top).append(instance)
    return subcircuits, top


def thin_oxide_devices(subcircuits, instances, prefix="", nets=None):
    """Every thin-oxide MOS below instances, with its terminals as flat net names."""
    nets = nets or {}
    for name, nodes, model in instances:
        flat = [nets.get(node, prefix + node) for node in nodes]
        if model in THIN_OXIDE:
            if len(flat) != 4:
                raise ThinOxideError(f"{prefix}{name} has {len(flat)} terminals, not drain, gate, source and bulk")
            yield prefix + name, dict(zip(("drain", "gate", "source", "bulk"), flat))
        elif model in subcircuits:
            ports, inner = subcircuits[model]
            yield from thin_oxide_devices(subcircuits, inner, f"{prefix}{name}.", dict(zip(ports, flat)))


def largest_across(devices, wave):
    """Largest voltage across any terminal pair of any device: (volts, device, pair, sample index).

    wave(net) returns the net's samples; a ground net reads zero.
    """
    devices = list(devices)
    if not devices:
        raise ThinOxideError("no thin-oxide device")
    worst = (-1.0, None, None, None)
    for device, terminals in devices:
        for first, second in PAIRS:
            # a pair with both ends on ground (a tied-off dummy) reads 0 V
            across = np.atleast_1d(np.abs(_samples(wave, terminals[first]) - _samples(wave, terminals[second])))
            peak = int(np.argmax(across))
            if across[peak] > worst[0]:
                worst = (float(across[peak]), device, f"{first} to {second}", peak)
    return worst


def _samples(wave, net):
    if net in GROUNDS:
        return 0.0
    return np.asarray(wave(net), dtype=float)
