import argparse
import os
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

import matplotlib
import numpy as np
import skrf

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import eye, sparam  # noqa: E402
from measure.compression import ToneSteps, amplitude_from_dbm, p1db, tone_amplitude  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402
from model import ndpa  # noqa: E402

BAND = (2e9, 18e9)
AGREEMENT_FREQUENCY = 10e9
LINE_FILES = ("base_line", "collector_line", "choke")
LINE_DEVICES = ("inductor_q15", "cap_cmim", "rppd")

# SCHEDULE OF THE DRIVE DECK
DRIVE = ToneSteps(
    frequency=10e9,
    step_duration=6e-9,
    settle_time=4e-9,
    input_dbm=tuple(range(13)),
    start=2e-9,
)
SWEEP_DBM = np.arange(-20.0, 10.01, 0.25)

# EYE RECORD
# PRBS15 is the record. PRBS7's short runs leave out the baseline wander of the
# low-frequency corners, so the delay ripple's own jitter is taken there.
EYE_ORDERS = (15, 7)
RIPPLE_ORDER = 7
EYE_RATES = (25e9, 32e9)
EYE_SAMPLES_PER_UI = 16
EYE_EDGE_20_80 = 10e-12

# KLU halves the run time of the extracted core's decks and gave the same
# admittances and compression curve as the default solver at tt.
CONTROL_START = ".control\nset num_threads=1\noption klu"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--eye", action="store_true", help="also drive the PRBS eye record")
    arguments = parser.parse_args()

    run = Path(os.environ.get("SIGNOFF_DIR", ""))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (run.is_dir() and header and netlist):
        sys.exit("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set by signoff")
    includes = [header, netlist]

    # BLOCK SIMULATIONS
    # The whole driver's deck needs nothing from the block decks, so it runs
    # beside them, and the bench takes the time of the longest chain alone.
    driver = start(run, "driver", deck_with(ROOT / "benches/model/driver.sp", includes))
    try:
        elements = line_elements()
        simulate(run, "lines", lines_deck(elements, includes))
        admittances = read_element_admittances(run / "lines.txt", elements)
        base, collector = ndpa.lines_from_elements(admittances)

        log = simulate(run, "cells", deck_with(ROOT / "benches/model/cells.sp", includes))
        echo(log, "trim_code", "cells_trim_code")
        echo(log, "cells_ma", "cells_ma")
        frequencies, cell_y = read_cell_admittances(run / "cells_low.txt", run / "cells_band.txt",
                                                    run / "cells_high.txt")

        vbias = number(log, "vbias_v")
        print(f"vbias_v = {vbias:.6f}")
        simulate(run, "drive", deck_with(ROOT / "benches/model/drive.sp", includes, [f".param vbias_cal={vbias:.6f}"]))
        curve = compression_curve(run / "drive.txt")
    except BaseException:
        driver.process.kill()
        driver.process.wait()
        driver.log.close()
        raise

    log = finish(driver)
    echo(log, "trim_code", "driver_trim_code")
    driver_s21 = complex(number(log, "driver_s21_re"), number(log, "driver_s21_im"))

    # MODEL
    s = ndpa.model_s_parameters(frequencies, cell_y, base, collector)
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="Hz"), s=s, z0=50)
    # The band's figures take the sweep in 0.2 GHz steps up to 20 GHz alone
    network_band = network[(frequencies >= 0.2e9) & (frequencies <= 20e9)]
    at_agreement = np.argmin(np.abs(frequencies - AGREEMENT_FREQUENCY))
    if abs(frequencies[at_agreement] - AGREEMENT_FREQUENCY) > 1e6:
        sys.exit("the cells' sweep has no point at 10 GHz")
    model_db = 20 * np.log10(abs(s[at_agreement, 1, 0]))
    driver_db = 20 * np.log10(abs(driver_s21))

    inputs = sweep_inputs(cell_y[at_agreement], base, collector, curve)
    output = ndpa.large_signal_output_dbm(AGREEMENT_FREQUENCY, cell_y[at_agreement], base, collector, curve, inputs)
    input_p1db, output_p1db = p1db(inputs, output)

    print(f"line values: base taps {fmt(base['taps'], 1e15)} fF, collector taps {fmt(collector['taps'], 1e15)} fF, "
          f"dumps {base['dump']:.1f} and {collector['dump']:.1f} ohm")
    print("compression ratio: " + " ".join(f"{a:.3f}V:{r:.3f}" for a, r in zip(curve.amplitude, curve.ratio)))
    figures = {
        "driver_s21_db": driver_db,
        "s21_10g_db": model_db,
        "s21_error_db": abs(model_db - driver_db),
        "s21_min_db": sparam.s21_min_db(network_band, *BAND),
        "flatness_db": sparam.flatness_db(network_band, *BAND),
        "gd_variation_ps": sparam.gd_variation_ps(network_band, *BAND),
        "op1db_dbm": output_p1db,
        "ip1db_dbm": input_p1db,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    np.savez(run / "model.npz", frequencies=frequencies, s=s, cell_y=cell_y, amplitude=curve.amplitude,
             ratio=curve.ratio, inputs=inputs, output=output, base=repr(base), collector=repr(collector))

    if arguments.eye:
        eye_record(run, frequencies, s[:, 1, 0], curve, input_p1db)


# LINE ELEMENTS
def line_elements():
    """Every kit device or inductor of the line blocks, as (name, device, pin count, parameters)."""
    elements = []
    for block in LINE_FILES:
        for line in (ROOT / "circuits" / f"{block}.spice").read_text().splitlines():
            tokens = line.split(";")[0].split()
            if not tokens or not tokens[0].lower().startswith("x"):
                continue
            device = next((token for token in tokens if token in LINE_DEVICES), None)
            if device is None:
                sys.exit(f"circuits/{block}.spice: unknown instance '{line.strip()}'")
            position = tokens.index(device)
            elements.append((f"{block}.{tokens[0]}", device, position - 1, " ".join(tokens[position + 1:])))
    return elements


def lines_deck(elements, includes):
    lines = ["beitaperdriver model parameters, line elements alone"]
    lines += [f".include {path}" for path in includes]
    for index, (name, device, pins, parameters) in enumerate(elements):
        grounded = " ".join(["0"] * (pins - 1))
        lines.append(f"* {name}")
        lines.append(f"itest{index} 0 node{index} dc 0 ac 1")
        lines.append(f"xelement{index} node{index} {grounded} {device} {parameters}")
    lines += [CONTROL_START, "ac lin 1 10G 10G", "set wr_singlescale",
              "wrdata lines.txt " + " ".join(f"v(node{index})" for index in range(len(elements))),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_element_admittances(path, elements):
    data = read_wrdata(path, columns=1 + 2 * len(elements))
    if len(data) != 1:
        sys.exit(f"{path}: expected one frequency, found {len(data)}")
    impedance = data[0, 1::2] + 1j * data[0, 2::2]
    return {name: 1 / value for (name, *_), value in zip(elements, impedance)}


# CELLS
def read_cell_admittances(*paths):
    frequencies, tables = [], []
    for path in paths:
        data = read_wrdata(path, columns=1 + 2 * 16)
        frequencies.append(data[:, 0])
        tables.append(data[:, 1::2] + 1j * data[:, 2::2])
    frequencies = np.concatenate(frequencies)
    table = np.concatenate(tables)
    keep = np.r_[True, np.diff(frequencies) > 0]
    frequencies, table = frequencies[keep], table[keep]
    if np.any(np.diff(frequencies) <= 0):
        sys.exit("the cells' sweeps overlap out of order")
    cell_y = table.reshape(len(frequencies), len(ndpa.UNITS), 2, 2)
    return frequencies, cell_y


# COMPRESSION
def compression_curve(path):
    data = read_wrdata(path, columns=3)
    time, base, output = data[:, 0], data[:, 1], data[:, 2]
    amplitude, transfer = [], []
    for step in range(DRIVE.steps):
        start = DRIVE.start + step * DRIVE.step_duration + DRIVE.settle_time
        drive = tone_amplitude(time, base, DRIVE.frequency, start, DRIVE.periods)
        amplitude.append(drive)
        transfer.append(tone_amplitude(time, output, DRIVE.frequency, start, DRIVE.periods) / drive)
    transfer = np.array(transfer)
    if abs(transfer[1] / transfer[0] - 1) > 0.01:
        sys.exit(f"the first two drive steps differ by {100 * abs(transfer[1] / transfer[0] - 1):.2f}%, "
                 "so the sweep does not start small-signal")
    return ndpa.CompressionCurve(amplitude, transfer / np.mean(transfer[:2]))


def sweep_inputs(cell_y, base, collector, curve):
    """Available input powers whose every base tap stays within the curve."""
    y = ndpa.terminated_admittance(AGREEMENT_FREQUENCY, cell_y, base, collector)
    tap_per_incident = np.max(np.abs(np.linalg.solve(y, ndpa.source_current(1.0))[ndpa.BASE_TAPS]))
    return SWEEP_DBM[amplitude_from_dbm(SWEEP_DBM) * tap_per_incident * 1.05 <= curve.amplitude[-1]]


# EYE
def eye_record(run, frequencies, s21, curve, input_p1db):
    """Eye figures at each rate and pattern, the drive a tone's peak at the input 1 dB compression point."""
    incident = amplitude_from_dbm(input_p1db)
    transfer = curve.instantaneous()
    print(f"instantaneous curve: Rapp knee {transfer.knee:.4f} V, sharpness {transfer.sharpness:.1f}, "
          f"largest ratio error {transfer.error:.4f}")
    print(f"eye drive: NRZ of {incident * 1e3:.1f} mV incident, {EYE_EDGE_20_80 * 1e12:.0f} ps edges (20 to 80%)")
    _, offset = ndpa.phase_line(frequencies, s21, *BAND)
    polarity = round(np.cos(offset))
    without_ripple = ndpa.without_delay_ripple(frequencies, s21, *BAND)
    figure, panels = plt.subplots(len(EYE_ORDERS), len(EYE_RATES), figsize=(9, 6), squeeze=False)

    for column, rate in enumerate(EYE_RATES):
        unit_interval = 1 / rate
        for row, order in enumerate(EYE_ORDERS):
            bits = eye.prbs(order)
            label = f"prbs{order}_{rate / 1e9:.0f}g"
            waveform = polarity * ndpa.driver_waveform(bits, EYE_SAMPLES_PER_UI, rate, incident, frequencies, s21,
                                                       transfer, EYE_EDGE_20_80)
            figures = eye.plot_eye(panels[row, column], waveform, bits, EYE_SAMPLES_PER_UI,
                                   unit_interval=unit_interval)
            print(f"eye_height_{label}_mv = {figures.height * 1e3:.2f}")
            print(f"eye_width_{label}_ps = {figures.width_ui * unit_interval * 1e12:.2f}")
            print(f"jitter_pp_{label}_ps = {figures.jitter_pp_ui * unit_interval * 1e12:.3f}")
            np.save(run / f"eye_{label}.npy", waveform)
            panels[row, column].set_title(f"PRBS{order}, {rate / 1e9:.0f} Gb/s", fontsize=9)
            if order != RIPPLE_ORDER:
                continue
            reference = polarity * ndpa.driver_waveform(bits, EYE_SAMPLES_PER_UI, rate, incident, frequencies,
                                                        without_ripple, transfer, EYE_EDGE_20_80)
            flat = eye.eye_figures(reference, bits, EYE_SAMPLES_PER_UI)
            added = (figures.jitter_pp_ui - flat.jitter_pp_ui) * unit_interval * 1e12
            print(f"ripple_jitter_{rate / 1e9:.0f}g_ps = {added:.3f}")

    corner = os.environ.get("SIGNOFF_CORNER", "")
    figure.suptitle(f"beitaperdriver model, output eye at {corner}", fontsize=10)
    figure.tight_layout()
    figure.savefig(run / "eye.png", dpi=80)


# SIMULATION
def deck_with(path, includes, extra=()):
    """The deck with the corner's header, netlist and extra lines after its title, and its includes made absolute."""
    lines = path.read_text().splitlines()
    body = [re.sub(r"^\.include (?!/)(\S+)", lambda match: f".include {ROOT / match.group(1)}", line)
            for line in lines[1:]]
    body = [line.replace(".control", CONTROL_START, 1) if line == ".control" else line for line in body]
    return "\n".join([lines[0]] + [f".include {path}" for path in includes] + list(extra) + body) + "\n"


Simulation = namedtuple("Simulation", "run name process log")


def start(run, name, deck):
    (run / f"{name}.sp").write_text(deck)
    log = open(run / f"{name}.log", "w")
    # Without stdbuf a message on stderr can land inside a printed number
    process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", f"{name}.sp"], cwd=run, stdout=log,
                               stderr=subprocess.STDOUT)
    return Simulation(run, name, process, log)


def finish(simulation):
    run, name, process, log = simulation
    returncode = process.wait()
    log.close()
    text = (run / f"{name}.log").read_text()
    errors = re.findall(r"^(?:Error|.*\berror\b).*$", text, re.MULTILINE | re.IGNORECASE)
    if returncode != 0 or errors:
        sys.exit(f"ngspice failed on {name}.sp (exit {returncode}): {errors[:3]}, see {run / name}.log")
    return text


def simulate(run, name, deck):
    return finish(start(run, name, deck))


def number(text, name):
    found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if not found:
        sys.exit(f"no '{name} =' line in the simulation log")
    return float(found[-1])


def echo(text, name, label):
    print(f"{label} = {number(text, name):g}")


def fmt(values, scale):
    return " ".join(f"{value * scale:.1f}" for value in values)


if __name__ == "__main__":
    main()
