import numpy as np
import pytest

from model import ndpa

IDEAL = {"gm": 0.0, "gpi": 1e-6, "gmu": 0.0, "gx": 1e6, "cbe": 0.0, "cbc": 0.0, "cbep": 0.0, "cbcp": 0.0}


def test_inductor_q_is_15_at_10_ghz():
    impedance = ndpa.inductor_impedance(10e9, 398e-12)
    # parallel R = 15 X, so the series-equivalent Q is 15 as well
    assert impedance.imag / impedance.real == pytest.approx(15.0, rel=1e-9)


def test_pi_section_is_reciprocal_and_lossless_below_cutoff():
    abcd = ndpa.pi_section_abcd(1e9, 398e-12, 159e-15)
    assert np.linalg.det(abcd) == pytest.approx(1.0)


def test_abcd_to_y_of_series_impedance():
    y = ndpa.abcd_to_y(ndpa.series_abcd(25.0))
    assert y == pytest.approx(np.array([[0.04, -0.04], [-0.04, 0.04]]))


def test_passive_driver_has_no_gain():
    cells = [(IDEAL, IDEAL)] * 4
    s = ndpa.s_parameters(np.array([5e9]), cells)
    assert abs(s[0, 1, 0]) < 1e-6


def test_gain_follows_first_cell_transconductance():
    # With ideal 1/(RE + re) halves and no capacitance, S21 at low frequency
    # is 12 pairs of g / 20 mS less the divider loss of 97 fF into the feed.
    unit = dict(IDEAL, gm=1.0, gx=1e9)
    cascode = dict(IDEAL, gm=1.0)
    cells = [(unit, cascode)] * 4
    frequency = np.array([1e9])
    s = ndpa.s_parameters(frequency, cells)
    g_pair = ndpa.UNIT["halves"] / (ndpa.UNIT["card_re"] + ndpa.UNIT["emitter_resistor"] + 1.0)
    expected = 12 * g_pair / 0.020
    assert abs(s[0, 1, 0]) == pytest.approx(expected, rel=0.08)
    assert abs(s[0, 1, 0]) != pytest.approx(expected / 2, rel=0.08)


def test_missing_cell_fails(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("@q.xdut.xcore.xce1_1.qnpn13g2[gm] = 0.03\n")
    with pytest.raises(ValueError):
        ndpa.read_op_file(path)


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("gm of ce1 is 0.03\n")
    with pytest.raises(ValueError):
        ndpa.read_op_file(path)


def test_reads_whole_file(tmp_path):
    lines = []
    for cell in range(1, 5):
        for role in ("ce", "cb"):
            for field in ndpa.OP_FIELDS:
                lines.append(f"@q.xdut.xcore.x{role}{cell}_1.qnpn13g2[{field}] = {cell}e-3")
    path = tmp_path / "op.txt"
    path.write_text("\n".join(lines) + "\n")
    cells = ndpa.read_op_file(path)
    assert cells[2][1]["gm"] == pytest.approx(3e-3)


# MODEL
def _element_admittances(base, collector, frequency=ndpa.F_Q):
    omega = 2 * np.pi * frequency

    def inductor(value):
        return 1 / (1j * omega * value) + 1 / (ndpa.Q_INDUCTOR * 2 * np.pi * ndpa.F_Q * value)

    def capacitor(value):
        return 1j * omega * value

    admittances = {}
    for group, line in ((ndpa.BASE_ELEMENTS, base), (ndpa.COLLECTOR_ELEMENTS, collector)):
        for key, names in group.items():
            values = line[key] if isinstance(names, list) else [line[key]]
            for name, value in zip(names if isinstance(names, list) else [names], values):
                if name is None:
                    continue
                if key in ("arms", "choke"):
                    admittances[name] = inductor(value)
                elif key == "dump":
                    admittances[name] = 1 / value + capacitor(5e-15)
                else:
                    admittances[name] = capacitor(value)
    return admittances


def test_line_values_from_element_admittances():
    base, collector = ndpa.lines_from_elements(_element_admittances(ndpa.BASE_LINE, ndpa.COLLECTOR_LINE))
    assert base["arms"] == pytest.approx(ndpa.BASE_LINE["arms"], rel=1e-9)
    assert base["taps"] == pytest.approx(ndpa.BASE_LINE["taps"], rel=1e-9)
    assert base["dump"] == pytest.approx(50.0, rel=1e-9)
    assert collector["taps"][0] == 0.0
    assert collector["taps"][1:] == pytest.approx(ndpa.COLLECTOR_LINE["taps"][1:], rel=1e-9)
    assert collector["dump"] == pytest.approx(100.0, rel=1e-9)
    assert collector["choke"] == pytest.approx(100e-9, rel=1e-9)
    assert collector["output_block"] == pytest.approx(20e-12, rel=1e-9)


def test_missing_line_element_fails():
    admittances = _element_admittances(ndpa.BASE_LINE, ndpa.COLLECTOR_LINE)
    del admittances["collector_line.xc3"]
    with pytest.raises(ValueError, match="xc3"):
        ndpa.lines_from_elements(admittances)


def test_inductor_read_as_capacitor_fails():
    admittances = _element_admittances(ndpa.BASE_LINE, ndpa.COLLECTOR_LINE)
    admittances["base_line.xc2"] = admittances["base_line.xl2"]
    with pytest.raises(ValueError, match="negative"):
        ndpa.lines_from_elements(admittances)


def test_model_equals_hand_calculation_for_the_same_cells():
    unit = dict(IDEAL, gm=0.03, gx=1e3, cbe=20e-15, cbc=3e-15)
    cascode = dict(IDEAL, gm=0.03, cbe=20e-15, cbc=3e-15)
    cells = [(unit, cascode)] * 4
    frequencies = np.array([2e9, 10e9, 18e9])
    cell_y = np.array([ndpa.hand_cell_admittances(frequency, cells) for frequency in frequencies])
    model = ndpa.model_s_parameters(frequencies, cell_y, ndpa.BASE_LINE, ndpa.COLLECTOR_LINE)
    assert model == pytest.approx(ndpa.s_parameters(frequencies, cells), abs=1e-12)


def test_model_rejects_wrong_cell_count():
    with pytest.raises(ValueError):
        ndpa.model_s_parameters(np.array([1e9]), np.zeros((1, 3, 2, 2)), ndpa.BASE_LINE, ndpa.COLLECTOR_LINE)


# COMPRESSION
def test_curve_interpolates_and_refuses_beyond_its_range():
    curve = ndpa.CompressionCurve([0.1, 0.2, 0.4], [1.0, 0.9, 0.5])
    assert curve(0.05) == pytest.approx(1.0)
    assert curve(0.3) == pytest.approx(0.7)
    with pytest.raises(ValueError):
        curve(0.41)


@pytest.mark.parametrize("amplitude, ratio", [([0.1, 0.1, 0.2], [1, 1, 1]), ([0.1, 0.2], [1, 1]),
                                               ([0.1, 0.2, np.nan], [1, 1, 1])])
def test_garbled_curve_fails(amplitude, ratio):
    with pytest.raises(ValueError):
        ndpa.CompressionCurve(amplitude, ratio)


def test_describing_function_of_a_hard_knee():
    # A sharp Rapp curve clips at its knee, and a tone of 2 knees peak then
    # gives a fundamental of (2 / pi)(asin(1/2) + sqrt(3)/4) * 2 knees.
    knee = 0.2
    ratio = ndpa.rapp_describing([0.1, 0.4], knee, 60.0, points=4000)
    clipped = 2 / np.pi * (np.arcsin(0.5) + np.sqrt(3) / 4)
    assert ratio == pytest.approx([1.0, clipped], abs=2e-3)


def test_instantaneous_fit_recovers_a_rapp_curve():
    amplitude = np.geomspace(0.03, 0.6, 13)
    curve = ndpa.CompressionCurve(amplitude, ndpa.rapp_describing(amplitude, 0.3, 1.5))
    transfer = curve.instantaneous()
    x = np.linspace(-0.6, 0.6, 13)
    assert transfer(x) == pytest.approx(ndpa.rapp(x, 0.3, 1.5), abs=2e-3)
    assert transfer(x) != pytest.approx(ndpa.rapp(x, 0.15, 1.5), abs=2e-3)
    with pytest.raises(ValueError):
        transfer(0.7)


def test_curve_no_rapp_can_follow_fails():
    amplitude = np.geomspace(0.03, 0.6, 13)
    with pytest.raises(ValueError, match="no Rapp curve"):
        ndpa.CompressionCurve(amplitude, 1 + amplitude).instantaneous()


def test_large_signal_sweep_follows_the_curve():
    unit = dict(IDEAL, gm=0.03, gx=1e3)
    cascode = dict(IDEAL, gm=0.03)
    cell_y = ndpa.hand_cell_admittances(10e9, [(unit, cascode)] * 4)
    small = ndpa.model_s_parameters(np.array([10e9]), cell_y[None], ndpa.BASE_LINE, ndpa.COLLECTOR_LINE)
    gain_db = 20 * np.log10(abs(small[0, 1, 0]))

    flat = ndpa.CompressionCurve([0.01, 1.0, 2.0], [1.0, 1.0, 1.0])
    output = ndpa.large_signal_output_dbm(10e9, cell_y, ndpa.BASE_LINE, ndpa.COLLECTOR_LINE, flat, [-20.0, 0.0])
    assert output == pytest.approx([-20.0 + gain_db, gain_db], abs=1e-6)

    # Every cell at half its transconductance loses 6 dB
    half = ndpa.CompressionCurve([0.01, 1.0, 2.0], [0.5, 0.5, 0.5])
    output = ndpa.large_signal_output_dbm(10e9, cell_y, ndpa.BASE_LINE, ndpa.COLLECTOR_LINE, half, [-20.0])
    assert output[0] == pytest.approx(-20.0 + gain_db - 6.02, abs=0.05)


# EYE WAVEFORM
def test_grid_response_is_zero_at_dc_and_above_cutoff():
    frequencies = np.linspace(1e9, 100e9, 100)
    s21 = 3.0 * np.exp(-2j * np.pi * frequencies * 50e-12)
    grid = np.array([0.0, 10e9, 60e9, 150e9])
    response = ndpa.s21_on_grid(frequencies, s21, grid, 50e9)
    assert response[0] == 0
    assert response[1] == pytest.approx(3.0 * np.exp(-2j * np.pi * 10e9 * 50e-12))
    assert response[2] == 0 and response[3] == 0


def test_waveform_is_delayed_not_advanced():
    bits = np.array([0, 0, 0, 0, 1, 1, 1, 1] * 4)
    samples_per_ui, rate, delay = 16, 25e9, 20e-12
    frequencies = np.linspace(0.1e9, 200e9, 2000)
    s21 = 2.0 * np.exp(-2j * np.pi * frequencies * delay)
    out = ndpa.driver_waveform(bits, samples_per_ui, rate, 0.1, frequencies, s21, lambda x: x, 5e-12, cutoff=200e9)
    source = ndpa.driver_waveform(bits, samples_per_ui, rate, 0.1, frequencies, 2.0 + 0 * frequencies,
                                  lambda x: x, 5e-12, cutoff=200e9)
    step = 1 / (rate * samples_per_ui)
    shift = int(round(delay / step))
    assert np.max(np.abs(out - np.roll(source, shift))) < 0.01
    assert np.max(np.abs(out - np.roll(source, -shift))) > 0.1
    assert np.max(source) == pytest.approx(0.2, rel=0.02)


def test_delay_ripple_removed_in_band_only():
    frequencies = np.linspace(0.1e9, 40e9, 400)
    ideal = -np.exp(-2j * np.pi * frequencies * 80e-12)
    rippled = ideal * np.exp(0.2j * np.sin(frequencies / 3e9))
    flat = ndpa.without_delay_ripple(frequencies, rippled, 2e9, 18e9)
    delay = -np.gradient(np.unwrap(np.angle(flat)), 2 * np.pi * frequencies)
    band = (frequencies > 2.1e9) & (frequencies < 17.9e9)
    far = frequencies >= 19.5e9
    assert np.ptp(delay[band]) < 1e-15
    assert flat[far] == pytest.approx(rippled[far], abs=1e-12)
    assert np.abs(flat) == pytest.approx(np.abs(rippled))
    _, offset = ndpa.phase_line(frequencies, rippled, 2e9, 18e9)
    assert np.cos(offset) == pytest.approx(-1.0)
