import re

import numpy as np

Z0 = 50.0
Q_INDUCTOR = 15.0
F_Q = 10e9

# TYPICAL ELEMENT VALUES
# Tap capacitances are the line's MIM plus the drawn core's wiring, taken as
# the extracted core's loading at 10 GHz less the schematic core's (taps bench).
BASE_LINE = {
    "arms": [199e-12, 398e-12, 398e-12, 398e-12, 199e-12],
    "taps": [(56.4 + 36.7) * 1e-15, (127.3 + 13.7) * 1e-15, (134.9 + 11.3) * 1e-15, (143.0 + 8.5) * 1e-15],
    "dump": 50.0,
}
COLLECTOR_LINE = {
    "arms": [796e-12, 531e-12, 434e-12, 398e-12],
    "taps": [26.0e-15, (83.8 + 7.3) * 1e-15, (121.3 + 5.5) * 1e-15, (145.9 + 3.8) * 1e-15],
    "dump": 100.0,
    "dump_block": 10e-12,
    "output_block": 20e-12,
    "choke": 100e-9,
}
PAD = 80e-15
UNITS = [12, 3, 2, 1]
UNIT = {
    "series_cap": 97e-15,
    "feed": 60e3,
    "emitter_resistor": 85.0,
    "emitter_cap": 97.3e-15,
    "card_re": 28.52,
    "card_rbx": 26.7,
}
OP_FIELDS = ["gm", "gpi", "gmu", "gx", "cbe", "cbc", "cbep", "cbcp"]


# TWO-PORT PRIMITIVES
def inductor_impedance(frequency, inductance):
    omega = 2 * np.pi * frequency
    reactance = 1j * omega * inductance
    loss = Q_INDUCTOR * 2 * np.pi * F_Q * inductance
    return reactance * loss / (reactance + loss)


def series_abcd(impedance):
    return np.array([[1, impedance], [0, 1]], dtype=complex)


def shunt_abcd(admittance):
    return np.array([[1, 0], [admittance, 1]], dtype=complex)


def pi_section_abcd(frequency, inductance, capacitance):
    shunt = shunt_abcd(2j * np.pi * frequency * capacitance / 2)
    return shunt @ series_abcd(inductor_impedance(frequency, inductance)) @ shunt


def abcd_to_y(abcd):
    (a, b), (c, d) = abcd
    return np.array([[d / b, -(a * d - b * c) / b], [-1 / b, a / b]])


# CELL MODEL
def unit_admittances(frequency, common_emitter, common_base, unit=UNIT):
    """Input admittance, transadmittance and output admittance of one cascode unit.

    The common-emitter device is a hybrid-pi from its operating point, with the
    card's emitter and extrinsic base resistance and the unit's series cap and feed.
    The common-base device passes the collector current into the line.
    """
    omega = 2j * np.pi * frequency
    ce, cb = common_emitter, common_base
    base_conductance = 1 / (1 / ce["gx"] + unit["card_rbx"])
    y_pi = ce["gpi"] + omega * ce["cbe"]
    y_mu = ce["gmu"] + omega * ce["cbc"]
    y_cs = omega * unit["series_cap"]
    y_ep = omega * ce["cbep"]
    g_emitter = 1 / (unit["card_re"] + unit["emitter_resistor"] / (1 + omega * unit["emitter_resistor"] * unit["emitter_cap"]))
    y_cascode = cb["gm"] + cb["gpi"] + omega * cb["cbe"]

    # nodes: outer base, inner base, emitter, cascode emitter
    matrix = np.array([
        [y_cs + 1 / unit["feed"] + base_conductance + y_ep, -base_conductance, -y_ep, 0],
        [-base_conductance, base_conductance + y_pi + y_mu, -y_pi, -y_mu],
        [-y_ep, -y_pi - ce["gm"], y_pi + y_ep + ce["gm"] + g_emitter, 0],
        [0, ce["gm"] - y_mu, -ce["gm"], y_mu + omega * ce["cbcp"] + y_cascode],
    ], dtype=complex)
    drive = np.array([y_cs, 0, 0, 0], dtype=complex)
    outer, _, _, cascode_emitter = np.linalg.solve(matrix, drive)
    y_in = y_cs * (1 - outer)
    y_transfer = -cb["gm"] * cascode_emitter
    y_out = omega * (cb["cbc"] + cb["cbcp"])
    return y_in, y_transfer, y_out


# AMPLIFIER
def s_parameters(frequencies, cells, base=BASE_LINE, collector=COLLECTOR_LINE, pad=PAD):
    """Two-port S-parameters of the driver; cells[i] = (common_emitter, common_base) op values."""
    if len(cells) != len(UNITS):
        raise ValueError(f"expected {len(UNITS)} cells, got {len(cells)}")
    result = np.zeros((len(frequencies), 2, 2), dtype=complex)
    for index, frequency in enumerate(frequencies):
        result[index] = _s_at(frequency, cells, base, collector, pad)
    return result


def _s_at(frequency, cells, base, collector, pad):
    omega = 2j * np.pi * frequency
    # nodes: rf_in, b1..b4, base dump, c1..c4, line end, rf_out
    rf_in, base_dump, line_end, rf_out = 0, 5, 10, 11
    base_taps = [1, 2, 3, 4]
    collector_taps = [6, 7, 8, 9]
    y = np.zeros((12, 12), dtype=complex)

    def stamp_two_port(first, second, abcd):
        block = abcd_to_y(abcd)
        for row, node_row in enumerate((first, second)):
            for column, node_column in enumerate((first, second)):
                y[node_row, node_column] += block[row, column]

    def stamp_shunt(node, admittance):
        y[node, node] += admittance

    # base line
    base_nodes = [rf_in] + base_taps + [base_dump]
    for arm, inductance in enumerate(base["arms"]):
        stamp_two_port(base_nodes[arm], base_nodes[arm + 1], series_abcd(inductor_impedance(frequency, inductance)))
    for node, capacitance in zip(base_taps, base["taps"]):
        stamp_shunt(node, omega * capacitance)
    stamp_shunt(base_dump, 1 / base["dump"])

    # collector line
    collector_nodes = collector_taps + [line_end]
    for arm, inductance in enumerate(collector["arms"]):
        stamp_two_port(collector_nodes[arm], collector_nodes[arm + 1], series_abcd(inductor_impedance(frequency, inductance)))
    for node, capacitance in zip(collector_taps, collector["taps"]):
        stamp_shunt(node, omega * capacitance)
    stamp_shunt(collector_taps[0], 1 / (collector["dump"] + 1 / (omega * collector["dump_block"])))
    stamp_shunt(line_end, 1 / inductor_impedance(frequency, collector["choke"]))
    stamp_two_port(line_end, rf_out, series_abcd(1 / (omega * collector["output_block"])))
    stamp_shunt(rf_out, omega * pad)

    # cells
    for units, base_node, collector_node, (common_emitter, common_base) in zip(UNITS, base_taps, collector_taps, cells):
        y_in, y_transfer, y_out = unit_admittances(frequency, common_emitter, common_base)
        y[base_node, base_node] += units * y_in
        y[collector_node, base_node] += units * y_transfer
        y[collector_node, collector_node] += units * y_out

    # ports
    ports = [rf_in, rf_out]
    impedance = np.linalg.inv(y)[np.ix_(ports, ports)]
    identity = np.eye(2)
    return (impedance - Z0 * identity) @ np.linalg.inv(impedance + Z0 * identity)


# OPERATING-POINT FILE
def read_op_file(path):
    """Reads ngspice prints of '@q.<path>.x<role><cell>_<unit>.qnpn13g2[<field>] = value'.

    Every field of one common-emitter and one common-base unit of every cell must be present.
    """
    pattern = re.compile(r"^@q\.(?:\S+\.)?x(ce|cb)(\d)_\d+\.qnpn13g2\[(\w+)\]\s*=\s*(\S+)$", re.IGNORECASE)
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            match = pattern.match(line.strip())
            if not match:
                raise ValueError(f"{path}:{number}: cannot read '{line.strip()}'")
            role, cell, field, value = match.groups()
            values.setdefault(f"{role.lower()}{cell}", {})[field.lower()] = float(value)
    cells = []
    for cell in range(1, len(UNITS) + 1):
        pair = []
        for role in ("ce", "cb"):
            device = f"{role}{cell}"
            if device not in values:
                raise ValueError(f"{path}: no operating point for {device}")
            missing = [field for field in OP_FIELDS if field not in values[device]]
            if missing:
                raise ValueError(f"{path}: {device} lacks {', '.join(missing)}")
            pair.append(values[device])
        cells.append(tuple(pair))
    return cells
