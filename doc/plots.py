import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import eye  # noqa: E402
from measure.sparam import group_delay_s  # noqa: E402
from measure.touchstone import load_touchstone  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
DOC = Path(__file__).resolve().parent
FIGURE_SIZE = (9, 3.4)
DPI = 100
PALETTE_COLOURS = 64
MAX_BYTES = 100e3

COMPRESSION_LIMITS_DBM = {6.0: "-", 8.0: "--"}  # limit, stretch

CURRENT_WINDOW_MA = (20.9, 23.1)

# EYE RECORD
EYE_CORNER = "tt"
EYE_ORDER = 15
EYE_SAMPLES_PER_UI = 16
EYE_RATES = {"25g": 25e9, "32g": 32e9}
EYE_SUBSTEPS = 8
EYE_VOLTAGE_BINS = 240


class PlotError(Exception):
    pass


# INPUTS
def run_folder(folder, bench, corner):
    path = Path(folder) / "spec" / bench / corner
    if not path.is_dir():
        raise PlotError(f"no run folder {path}")
    return path


def sample_folders(folder, bench, corner):
    """Run folders of every mismatch sample of one corner (CORNER_sample_N), in sample order."""
    bench_folder = Path(folder) / "spec" / bench
    if not bench_folder.is_dir():
        raise PlotError(f"no bench folder {bench_folder}")
    samples = {}
    for path in bench_folder.iterdir():
        match = re.fullmatch(rf"{corner}_sample_(\d+)", path.name)
        if match and path.is_dir():
            samples[int(match.group(1))] = path
    if not samples:
        raise PlotError(f"no {corner}_sample_N folders in {bench_folder}")
    if sorted(samples) != list(range(1, len(samples) + 1)):
        raise PlotError(f"{corner} samples in {bench_folder} are not numbered 1 to {len(samples)}: {sorted(samples)}")
    return [samples[number] for number in sorted(samples)]


def printed_figure(log, name):
    if not log.is_file():
        raise PlotError(f"no log {log}")
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", log.read_text(), re.MULTILINE)
    if not found:
        raise PlotError(f"no '{name} =' line in {log}")
    try:
        value = float(found[-1])
    except ValueError:
        value = np.nan
    if not np.isfinite(value):
        raise PlotError(f"{log}: '{name} = {found[-1]}' is not a number")
    return value


def save(figure, name):
    figure.tight_layout()
    figure.canvas.draw()
    pixels = np.asarray(figure.canvas.buffer_rgba())[:, :, :3]
    plt.close(figure)

    # a 64-colour palette keeps a dense eye under 100 kB
    Image.fromarray(pixels).quantize(colors=PALETTE_COLOURS).save(DOC / name, optimize=True)
    size = (DOC / name).stat().st_size
    print(f"wrote {DOC / name}, {size / 1e3:.0f} kB")
    if size > MAX_BYTES:
        print(f"warning: {DOC / name} is above {MAX_BYTES / 1e3:.0f} kB", file=sys.stderr)


# S-PARAMETERS
def plot_sparam(folder):
    networks = {}
    for corner in CORNERS:
        path = run_folder(folder, "sparam", corner) / "sparam.s2p"
        if not path.is_file():
            raise PlotError(f"no Touchstone file {path}")
        networks[corner] = load_touchstone(path)

    figure, (gain_axes, delay_axes) = plt.subplots(1, 2, figsize=FIGURE_SIZE, dpi=DPI)
    for corner, network in networks.items():
        band = (network.f >= 1e9) & (network.f <= 20e9)
        frequency = network.f[band] / 1e9
        decibels = 20 * np.log10(np.abs(network.s[band]))
        line, = gain_axes.plot(frequency, decibels[:, 1, 0], label=f"S21 {corner}")
        gain_axes.plot(frequency, decibels[:, 0, 0], color=line.get_color(), linestyle=":")
        gain_axes.plot(frequency, decibels[:, 1, 1], color=line.get_color(), linestyle="--")
        delay_axes.plot(frequency, group_delay_s(network)[band] * 1e12, label=corner)

    # LIMITS
    for axes in (gain_axes, delay_axes):
        axes.axvspan(2, 18, color="0.92", zorder=0)
        axes.set_xlabel("frequency (GHz)")
        axes.grid(True, linewidth=0.3)
    gain_axes.axhline(9, color="k", linewidth=0.8)
    gain_axes.axhline(-7, color="k", linewidth=0.8)
    gain_axes.set_ylabel("S21, S11 (dotted), S22 (dashed) (dB)")
    gain_axes.set_ylim(-35, 20)
    delay_axes.set_ylabel("group delay (ps)")
    delay_axes.legend(fontsize=7)
    save(figure, "sparam.png")


# COMPRESSION
# The post prints each step's available input power as its run's deck sets it
def step_powers(log, label):
    if not log.is_file():
        raise PlotError(f"no post log {log}")
    found = re.findall(rf"^step {label} dBm:(.*)$", log.read_text(), re.MULTILINE)
    if not found:
        raise PlotError(f"no 'step {label} dBm:' line in {log}")
    try:
        powers = np.array([float(token) for token in found[-1].split()])
    except ValueError:
        raise PlotError(f"{log}: garbled step {label} line") from None
    if len(powers) == 0 or not np.all(np.isfinite(powers)):
        raise PlotError(f"{log}: empty or non-finite step {label} power")
    return powers


def plot_compression(folder):
    sweeps = {}
    for corner in CORNERS:
        run = run_folder(folder, "compression", corner)
        log = run / "post.log"
        input_dbm, output_dbm = step_powers(log, "input"), step_powers(log, "output")
        if len(input_dbm) != len(output_dbm):
            raise PlotError(f"{log}: {len(output_dbm)} step output powers for {len(input_dbm)} steps")
        sweeps[corner] = (input_dbm, output_dbm, printed_figure(log, "ip1db_dbm"), printed_figure(log, "op1db_dbm"))

    figure, (power_axes, gain_axes) = plt.subplots(1, 2, figsize=FIGURE_SIZE, dpi=DPI)
    for corner, (input_dbm, output, ip1db, op1db) in sweeps.items():
        line, = power_axes.plot(input_dbm, output, marker=".", markersize=4,
                                label=f"{corner}, P1dB {op1db:.2f} dBm")
        power_axes.plot(ip1db, op1db, marker="x", markersize=7, color=line.get_color())
        gain_axes.plot(input_dbm, output - input_dbm, marker=".", markersize=4,
                       color=line.get_color(), label=corner)

    for level, style in COMPRESSION_LIMITS_DBM.items():
        power_axes.axhline(level, color="k", linewidth=0.8, linestyle=style)
    power_axes.set_ylabel("output power at 10 GHz (dBm)")
    power_axes.legend(fontsize=7)
    gain_axes.set_ylabel("gain at 10 GHz (dB)")
    for axes in (power_axes, gain_axes):
        axes.set_xlabel("available input power (dBm)")
        axes.grid(True, linewidth=0.3)
    save(figure, "compression.png")


# CALIBRATION
def plot_calibration(folder):
    currents = {}
    for corner in CORNERS:
        rows = []
        for sample in sample_folders(folder, "calibrate", corner):
            log = sample / "run.log"
            rows.append((printed_figure(log, "precal_current_ma"), printed_figure(log, "cell_current_ma")))
        currents[corner] = np.array(rows)

    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    low, high = CURRENT_WINDOW_MA
    axes.axhspan(low, high, color="0.9", zorder=0, label=f"{low} to {high} mA")
    for position, (corner, values) in enumerate(currents.items()):
        offsets = position + np.linspace(-0.3, 0.3, len(values)) if len(values) > 1 else np.array([position])
        axes.vlines(offsets, values[:, 0], values[:, 1], color="0.6", linewidth=0.6)
        axes.plot(offsets, values[:, 0], "o", markersize=4, markerfacecolor="none", color="tab:red",
                  label="at the reset code" if position == 0 else None)
        axes.plot(offsets, values[:, 1], "o", markersize=4, color="tab:blue",
                  label="after calibration" if position == 0 else None)
    axes.set_xticks(range(len(currents)))
    axes.set_xticklabels([f"{corner} ({len(values)} samples)" for corner, values in currents.items()])
    axes.set_ylabel("cell current (mA)")
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left")
    save(figure, "calibration.png")


# EYE
def eye_density(axes, waveform, bits, rate):
    """Draw the eye as a density of every bit's trace, so rare patterns that close it are not lost."""
    figures = eye.eye_figures(waveform, bits, EYE_SAMPLES_PER_UI)
    time, traces = eye.eye_traces(waveform, bits, EYE_SAMPLES_PER_UI, figures)

    # linear between samples, so the density has no gaps
    steps = EYE_SUBSTEPS * (len(time) - 1)
    position = np.arange(steps + 1) / EYE_SUBSTEPS
    index = np.minimum(position.astype(int), len(time) - 2)
    fraction = position - index
    fine = traces[:, index] * (1 - fraction) + traces[:, index + 1] * fraction

    low, high = np.min(fine), np.max(fine)
    margin = 0.05 * (high - low)
    low, high = low - margin, high + margin
    row = np.clip(((fine - low) / (high - low) * EYE_VOLTAGE_BINS).astype(int), 0, EYE_VOLTAGE_BINS - 1)
    column = np.broadcast_to(np.arange(steps + 1), fine.shape)
    counts = np.bincount((row * (steps + 1) + column).ravel(), minlength=EYE_VOLTAGE_BINS * (steps + 1))
    counts = counts.reshape(EYE_VOLTAGE_BINS, steps + 1)

    span = time[-1] / rate * 1e12
    axes.imshow(np.ma.masked_equal(np.log10(1 + counts), 0), origin="lower", aspect="auto", cmap="Blues",
                extent=(-span, span, low * 1e3, high * 1e3), interpolation="nearest")
    axes.axhline(figures.threshold * 1e3, color="tab:red", linewidth=0.8)
    axes.set_xlabel("time (ps)")
    return figures


def plot_eye(folder):
    bits = eye.prbs(EYE_ORDER)
    records = {}
    for label, rate in EYE_RATES.items():
        path = run_folder(folder, "eye", EYE_CORNER) / f"eye_prbs{EYE_ORDER}_{label}.npy"
        if not path.is_file():
            raise PlotError(f"no eye record {path}")
        try:
            waveform = np.load(path)
        except (OSError, ValueError) as error:
            raise PlotError(f"{path} is not a NumPy record: {error}") from None
        if waveform.shape != (len(bits) * EYE_SAMPLES_PER_UI,):
            raise PlotError(f"{path} holds {waveform.shape} samples, not one PRBS{EYE_ORDER} period "
                            f"at {EYE_SAMPLES_PER_UI} samples a UI")
        records[label] = (rate, waveform)

    figure, panels = plt.subplots(1, 2, figsize=FIGURE_SIZE, dpi=DPI, sharey=True)
    for axes, (rate, waveform) in zip(panels, records.values()):
        try:
            figures = eye_density(axes, waveform, bits, rate)
        except eye.EyeError as error:
            raise PlotError(f"eye at {rate / 1e9:.0f} Gb/s: {error}") from None
        axes.set_title(f"{rate / 1e9:.0f} Gb/s, {EYE_CORNER}: height {figures.height * 1e3:.0f} mV, "
                       f"width {figures.width_ui / rate * 1e12:.1f} ps", fontsize=9)
        axes.grid(True, linewidth=0.3)
    panels[0].set_ylabel("output (mV)")
    save(figure, "eye.png")


def main(arguments):
    if len(arguments) not in (1, 2):
        sys.exit("usage: python3 doc/plots.py RUN_FOLDER [EYE_FOLDER]")
    plots = [(plot_sparam, arguments[0]), (plot_compression, arguments[0]), (plot_calibration, arguments[0])]
    if len(arguments) == 2:
        plots.append((plot_eye, arguments[1]))
    else:
        print("no eye folder given, so eye.png is not drawn")

    # A plot that fails leaves its old PNG in place and the others are still drawn
    failed = []
    for plot, folder in plots:
        try:
            plot(folder)
        except PlotError as error:
            print(f"{plot.__name__}: {error}", file=sys.stderr)
            failed.append(plot.__name__)
    if failed:
        sys.exit(f"not drawn: {', '.join(failed)}")


if __name__ == "__main__":
    main(sys.argv[1:])
