import re

import numpy as np

from measure.compression import amplitude_from_dbm, power_dbm

Z0 = 50.0
Q_INDUCTOR = 15.0
F_Q = 10e9

# TYPICAL ELEMENT VALUES
# Tap capacitances are the line's MIM plus the drawn core's wiring, taken as
# the extracted core's loading at 10 GHz less the schematic core's (taps bench).
BASE_LINE = {
    "arms": [199e-12, 398e-12, 398e-12, 398e-12, 199e-12],
    "taps": [(17.7 + 39.2) * 1e-15, (117.8 + 14.1) * 1e-15, (128.9 + 11.4) * 1e-15, (140.3 + 8.3) * 1e-15],
    "dump": 50.0,
}
COLLECTOR_LINE = {
    "arms": [796e-12, 531e-12, 434e-12, 398e-12],
    "taps": [26.5e-15, (83.8 + 7.3) * 1e-15, (121.3 + 5.4) * 1e-15, (145.9 + 3.5) * 1e-15],
    "dump": 100.0,
    "dump_block": 10e-12,
    "output_block": 20e-12,
    "choke": 100e-9,
}
PAD = 80e-15
UNITS = [12, 3, 2, 1]   # pairs a cell
UNIT = {
    "halves": 2,   # common-emitter halves a pair, into one common-base device
    "series_cap": 97e-15,   # a pair
    "feed": 60e3,   # a pair
    "emitter_resistor": 170.0,   # a half
    "emitter_cap": 25.0e-15,   # a half
    "card_re": 28.52,
    "card_rbx": 26.7,
    "card_cbco": 0.59e-15,   # base-collector overlap, constant in the card
    "card_cbeo": 0.21e-15,   # base-emitter overlap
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
    """Input admittance, transadmittance and output admittance of one cascode pair.

    A common-emitter half is a hybrid-pi from its operating point, with the
    card's emitter and extrinsic base resistance and its overlap capacitances,
    and the pair's halves are alike in parallel. The extrinsic base-collector
    junction (cbep, the parasitic pnp's emitter junction in the card) and the
    base-collector overlap hang from the outer base to the collector, where the
    Miller effect of the cascode's emitter acts on them. The pair has one series
    cap and feed, and its common-base device passes the collector current into
    the line.
    """
    omega = 2j * np.pi * frequency
    n = unit["halves"]
    ce = {field: n * value for field, value in common_emitter.items()}
    cb = common_base
    base_conductance = n / (1 / common_emitter["gx"] + unit["card_rbx"])
    y_pi = ce["gpi"] + omega * ce["cbe"]
    y_mu = ce["gmu"] + omega * ce["cbc"]
    y_cs = omega * unit["series_cap"]
    y_bc = omega * (ce["cbep"] + n * unit["card_cbco"])
    y_be = omega * n * unit["card_cbeo"]
    resistor = unit["emitter_resistor"]
    g_emitter = n / (unit["card_re"] + resistor / (1 + omega * resistor * unit["emitter_cap"]))
    y_cascode = cb["gm"] + cb["gpi"] + omega * cb["cbe"]

    # nodes: outer base, inner base, emitter, cascode emitter
    matrix = np.array([
        [y_cs + 1 / unit["feed"] + base_conductance + y_be + y_bc, -base_conductance, -y_be, -y_bc],
        [-base_conductance, base_conductance + y_pi + y_mu, -y_pi, -y_mu],
        [-y_be, -y_pi - ce["gm"], y_pi + y_be + ce["gm"] + g_emitter, 0],
        [-y_bc, ce["gm"] - y_mu, -ce["gm"], y_mu + y_bc + omega * ce["cbcp"] + y_cascode],
    ], dtype=complex)
    drive = np.array([y_cs, 0, 0, 0], dtype=complex)
    outer, _, _, cascode_emitter = np.linalg.solve(matrix, drive)
    y_in = y_cs * (1 - outer)
    y_transfer = -cb["gm"] * cascode_emitter
    y_out = omega * (cb["cbc"] + cb["cbcp"])
    return y_in, y_transfer, y_out


# AMPLIFIER
def s_parameters(frequencies, cells, base=BASE_LINE, collector=COLLECTOR_LINE, pad=PAD):
    """Hand calculation: S-parameters with cells[i] = (common_emitter, common_base) op values."""
    if len(cells) != len(UNITS):
        raise ValueError(f"expected {len(UNITS)} cells, got {len(cells)}")
    cell_y = np.array([hand_cell_admittances(frequency, cells) for frequency in frequencies])
    return model_s_parameters(frequencies, cell_y, base, collector, pad)


def hand_cell_admittances(frequency, cells):
    """Admittance matrix of every cell, from one pair's op values times its pair count."""
    result = np.zeros((len(UNITS), 2, 2), dtype=complex)
    for index, (units, (common_emitter, common_base)) in enumerate(zip(UNITS, cells)):
        y_in, y_transfer, y_out = unit_admittances(frequency, common_emitter, common_base)
        result[index] = units * np.array([[y_in, 0], [y_transfer, y_out]])
    return result


def model_s_parameters(frequencies, cell_y, base, collector, pad=PAD):
    """S-parameters of the driver; cell_y[f, i] is cell i's admittance matrix.

    Each cell is the two-port [[y_in, y_reverse], [y_transfer, y_out]] from
    its base tap to its collector tap.
    """
    cell_y = np.asarray(cell_y, dtype=complex)
    if cell_y.shape != (len(frequencies), len(UNITS), 2, 2):
        raise ValueError(f"cell admittances of shape {cell_y.shape}, expected ({len(frequencies)}, {len(UNITS)}, 2, 2)")
    result = np.zeros((len(frequencies), 2, 2), dtype=complex)
    for index, frequency in enumerate(frequencies):
        y = nodal_admittance(frequency, cell_y[index], base, collector, pad)
        impedance = np.linalg.inv(y)[np.ix_(PORTS, PORTS)]
        identity = np.eye(2)
        result[index] = (impedance - Z0 * identity) @ np.linalg.inv(impedance + Z0 * identity)
    return result


# nodes: rf_in, b1..b4, base dump, c1..c4, line end, rf_out
RF_IN, BASE_DUMP, LINE_END, RF_OUT = 0, 5, 10, 11
BASE_TAPS = [1, 2, 3, 4]
COLLECTOR_TAPS = [6, 7, 8, 9]
PORTS = [RF_IN, RF_OUT]


def nodal_admittance(frequency, cell_y, base, collector, pad):
    """Nodal admittance matrix of lines, cells and pad, with the ports open."""
    omega = 2j * np.pi * frequency
    y = np.zeros((12, 12), dtype=complex)

    def stamp_two_port(first, second, abcd):
        block = abcd_to_y(abcd)
        for row, node_row in enumerate((first, second)):
            for column, node_column in enumerate((first, second)):
                y[node_row, node_column] += block[row, column]

    def stamp_shunt(node, admittance):
        y[node, node] += admittance

    # base line
    base_nodes = [RF_IN] + BASE_TAPS + [BASE_DUMP]
    for arm, inductance in enumerate(base["arms"]):
        stamp_two_port(base_nodes[arm], base_nodes[arm + 1], series_abcd(inductor_impedance(frequency, inductance)))
    for node, capacitance in zip(BASE_TAPS, base["taps"]):
        stamp_shunt(node, omega * capacitance)
    stamp_shunt(BASE_DUMP, 1 / base["dump"])

    # collector line
    collector_nodes = COLLECTOR_TAPS + [LINE_END]
    for arm, inductance in enumerate(collector["arms"]):
        stamp_two_port(collector_nodes[arm], collector_nodes[arm + 1], series_abcd(inductor_impedance(frequency, inductance)))
    for node, capacitance in zip(COLLECTOR_TAPS, collector["taps"]):
        stamp_shunt(node, omega * capacitance)
    stamp_shunt(COLLECTOR_TAPS[0], 1 / (collector["dump"] + 1 / (omega * collector["dump_block"])))
    stamp_shunt(LINE_END, 1 / inductor_impedance(frequency, collector["choke"]))
    stamp_two_port(LINE_END, RF_OUT, series_abcd(1 / (omega * collector["output_block"])))
    stamp_shunt(RF_OUT, omega * pad)

    # cells
    for cell, (base_node, collector_node) in enumerate(zip(BASE_TAPS, COLLECTOR_TAPS)):
        nodes = (base_node, collector_node)
        for row in range(2):
            for column in range(2):
                y[nodes[row], nodes[column]] += cell_y[cell, row, column]
    return y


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


# ELEMENT VALUES FROM BLOCK SIMULATION
# Every line element is simulated alone at the corner, from its first pin with
# the others grounded, and its admittance at F_Q gives its value.
BASE_ELEMENTS = {
    "arms": ["base_line.xl0", "base_line.xl1", "base_line.xl2", "base_line.xl3", "base_line.xl4"],
    "taps": ["base_line.xc1", "base_line.xc2", "base_line.xc3", "base_line.xc4"],
    "dump": "base_line.xrdump",
}
COLLECTOR_ELEMENTS = {
    "arms": ["collector_line.xl1", "collector_line.xl2", "collector_line.xl3", "collector_line.xl4"],
    "taps": [None, "collector_line.xc2", "collector_line.xc3", "collector_line.xc4"],
    "dump": "collector_line.xrdump",
    "dump_block": "collector_line.xcdump",
    "output_block": "collector_line.xcblock",
    "choke": "choke.xl",
}


def inductance(admittance, frequency=F_Q):
    return float(-1 / (2 * np.pi * frequency * np.imag(admittance)))


def capacitance(admittance, frequency=F_Q):
    return float(np.imag(admittance) / (2 * np.pi * frequency))


def resistance(admittance):
    return float(1 / np.real(admittance))


def lines_from_elements(admittances, frequency=F_Q):
    """Base and collector line values from each element's admittance at frequency."""
    missing = [name for group in (BASE_ELEMENTS, COLLECTOR_ELEMENTS) for name in _names(group) if name not in admittances]
    if missing:
        raise ValueError(f"no simulated admittance for {', '.join(missing)}")

    def value(name, kind):
        if name is None:
            return 0.0
        return kind(admittances[name], frequency) if kind is not resistance else kind(admittances[name])

    base = {
        "arms": [value(name, inductance) for name in BASE_ELEMENTS["arms"]],
        "taps": [value(name, capacitance) for name in BASE_ELEMENTS["taps"]],
        "dump": value(BASE_ELEMENTS["dump"], resistance),
    }
    collector = {
        "arms": [value(name, inductance) for name in COLLECTOR_ELEMENTS["arms"]],
        "taps": [value(name, capacitance) for name in COLLECTOR_ELEMENTS["taps"]],
        "dump": value(COLLECTOR_ELEMENTS["dump"], resistance),
        "dump_block": value(COLLECTOR_ELEMENTS["dump_block"], capacitance),
        "output_block": value(COLLECTOR_ELEMENTS["output_block"], capacitance),
        "choke": value(COLLECTOR_ELEMENTS["choke"], inductance),
    }
    for line in (base, collector):
        for key, values in line.items():
            if np.any(np.asarray(values) < 0):
                raise ValueError(f"negative {key} in the line values: {values}")
    return base, collector


def _names(group):
    for entry in group.values():
        for name in entry if isinstance(entry, list) else [entry]:
            if name is not None:
                yield name


# COMPRESSION
class CompressionCurve:
    """Memoryless compression of a cell's transconductance against its base-tap amplitude.

    ratio[k] is the fundamental transconductance at amplitude[k] over the
    small-signal one. Below the first amplitude the cell is linear, and above
    the last the curve is unknown, so it raises.
    """

    def __init__(self, amplitude, ratio):
        amplitude = np.asarray(amplitude, dtype=float)
        ratio = np.asarray(ratio, dtype=float)
        if amplitude.ndim != 1 or amplitude.shape != ratio.shape or len(amplitude) < 3:
            raise ValueError("compression curve needs at least three amplitude and ratio pairs")
        if not (np.all(np.isfinite(amplitude)) and np.all(np.isfinite(ratio))):
            raise ValueError("non-finite point in the compression curve")
        if np.any(np.diff(amplitude) <= 0) or amplitude[0] <= 0:
            raise ValueError("compression amplitudes must be positive and increasing")
        self.amplitude = amplitude
        self.ratio = ratio

    def __call__(self, amplitude):
        amplitude = np.asarray(amplitude, dtype=float)
        if np.any(amplitude > self.amplitude[-1] * (1 + 1e-9)):
            raise ValueError(f"amplitude {np.max(amplitude):.4g} V beyond the curve's {self.amplitude[-1]:.4g} V")
        return np.interp(amplitude, self.amplitude, self.ratio, left=self.ratio[0])

    def instantaneous(self):
        """Rapp curve y = x / (1 + |x / v|^(2p))^(1 / 2p) whose describing function fits the curve.

        The fit is a grid search over the knee v and the sharpness p. A fit
        that misses a measured ratio by more than 0.03 raises.
        """
        knees = np.geomspace(0.02, 5.0, 400)
        sharpness = np.arange(0.5, 8.01, 0.1)
        error = np.array([[np.max(np.abs(rapp_describing(self.amplitude, knee, power) - self.ratio)) for knee in knees]
                          for power in sharpness])
        row, column = np.unravel_index(np.argmin(error), error.shape)
        if error[row, column] > 0.03:
            raise ValueError(f"no Rapp curve within 0.03 of the compression curve (best {error[row, column]:.3f})")
        knee, power = knees[column], sharpness[row]
        peak = self.amplitude[-1]

        def transfer(x):
            x = np.asarray(x, dtype=float)
            if np.any(np.abs(x) > peak * (1 + 1e-9)):
                raise ValueError(f"instantaneous input {np.max(np.abs(x)):.4g} V beyond the curve's {peak:.4g} V")
            return rapp(x, knee, power)

        transfer.knee, transfer.sharpness, transfer.error = knee, power, error[row, column]
        return transfer


def rapp(x, knee, power):
    return x / (1 + np.abs(x / knee) ** (2 * power)) ** (1 / (2 * power))


def rapp_describing(amplitude, knee, power, points=64):
    """Fundamental of the Rapp curve's output over the tone's peak amplitude."""
    angle = (np.arange(points) + 0.5) * np.pi / points
    amplitude = np.asarray(amplitude, dtype=float)
    output = rapp(amplitude[:, None] * np.sin(angle), knee, power)
    return 2 * np.mean(output * np.sin(angle), axis=1) / amplitude


def terminated_admittance(frequency, cell_y, base, collector, pad=PAD):
    """Nodal admittance with the 50 ohm source and load in place at the ports."""
    y = nodal_admittance(frequency, cell_y, base, collector, pad)
    y[RF_IN, RF_IN] += 1 / Z0
    y[RF_OUT, RF_OUT] += 1 / Z0
    return y


def source_current(incident):
    """Norton current of a 50 ohm source whose incident wave has the given peak."""
    current = np.zeros(12, dtype=complex)
    current[RF_IN] = 2 * incident / Z0
    return current


def large_signal_output_dbm(frequency, cell_y, base, collector, curve, input_dbm, pad=PAD, iterations=8):
    """Output power in dBm for each available input power, every cell compressed by its own tap amplitude."""
    y_small = terminated_admittance(frequency, cell_y, base, collector, pad)
    output = []
    for power in np.atleast_1d(input_dbm):
        current = source_current(amplitude_from_dbm(power))
        ratio = np.ones(len(UNITS))
        for _ in range(iterations):
            y = y_small.copy()
            for cell, (base_node, collector_node) in enumerate(zip(BASE_TAPS, COLLECTOR_TAPS)):
                y[collector_node, base_node] += (ratio[cell] - 1) * cell_y[cell, 1, 0]
            voltage = np.linalg.solve(y, current)
            ratio = curve(np.abs(voltage[BASE_TAPS]))
        output.append(power_dbm(np.abs(voltage[RF_OUT])))
    return np.array(output)


# EYE
def s21_on_grid(frequencies, s21, grid, cutoff):
    """S21 interpolated onto grid by magnitude and unwrapped phase, zero at DC and above cutoff."""
    frequencies = np.asarray(frequencies, dtype=float)
    if np.any(np.diff(frequencies) <= 0):
        raise ValueError("model frequencies must increase")
    if grid[grid <= cutoff].max() > frequencies[-1]:
        raise ValueError(f"model stops at {frequencies[-1]:.4g} Hz, below the cutoff {cutoff:.4g} Hz")
    magnitude = np.interp(grid, np.r_[0.0, frequencies], np.r_[0.0, np.abs(s21)])
    phase = np.unwrap(np.angle(s21))
    phase = np.interp(grid, frequencies, phase, left=phase[0])
    result = magnitude * np.exp(1j * phase)
    result[grid > cutoff] = 0
    return result


def driver_waveform(bits, samples_per_ui, bit_rate, incident, frequencies, s21, transfer, edge_20_80, cutoff=100e9):
    """Output voltage at the 50 ohm load for a periodic NRZ record of +/- incident volts.

    The source's edges are Gaussian with the given 20 to 80% time. Each cell's
    compression acts on the base-tap voltage, which the matched base line makes
    the incident wave, so the memoryless transfer comes before the linear S21
    (a Hammerstein model).
    """
    bits = np.asarray(bits)
    samples = len(bits) * samples_per_ui
    step = 1 / (bit_rate * samples_per_ui)
    grid = np.fft.rfftfreq(samples, step)

    sigma = edge_20_80 / (2 * 0.8416)
    levels = np.repeat(np.where(bits > 0, incident, -incident), samples_per_ui).astype(float)
    source = np.fft.irfft(np.fft.rfft(levels) * np.exp(-2 * (np.pi * sigma * grid) ** 2), samples)
    drive = transfer(source)
    response = s21_on_grid(frequencies, s21, grid, cutoff)
    return np.fft.irfft(np.fft.rfft(drive) * response, samples)


def phase_line(frequencies, s21, f_low, f_high):
    """Slope and offset of the straight line through the unwrapped phase over the band.

    A real response has a phase of 0 or pi at DC, so the offset is rounded to
    a multiple of pi, and its cosine is the response's polarity.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    band = (frequencies >= f_low) & (frequencies <= f_high)
    phase = np.unwrap(np.angle(s21))
    slope, offset = np.polyfit(frequencies[band], phase[band], 1)
    return slope, np.pi * np.round(offset / np.pi)


def without_delay_ripple(frequencies, s21, f_low, f_high, taper=1e9):
    """S21 with its phase's departure from the band's straight line removed inside the band.

    The removal fades out over taper beyond each band edge, so the response
    outside the band, the low-frequency corners among it, stays as it is.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    slope, offset = phase_line(frequencies, s21, f_low, f_high)
    phase = np.unwrap(np.angle(s21))
    line = slope * frequencies + offset
    # the line is moved by whole turns onto the unwrapped phase in the band
    band = (frequencies >= f_low) & (frequencies <= f_high)
    line += 2 * np.pi * np.round(np.mean(phase[band] - line[band]) / (2 * np.pi))
    outside = np.maximum(f_low - frequencies, frequencies - f_high)
    weight = np.where(outside <= 0, 1.0, 0.5 * (1 + np.cos(np.pi * np.clip(outside / taper, 0, 1))))
    return np.abs(s21) * np.exp(1j * (phase - weight * (phase - line)))
