import re
from dataclasses import dataclass

import numpy as np

from measure.thin_oxide import logical_lines

LOAD_OHM = 50.0
MIN_SAMPLES_PER_PERIOD = 32
SPICE_SCALES = {
    "meg": 1e6, "mil": 25.4e-6, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9,
    "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9, "t": 1e12,
}
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[afpnumkgt])?[a-z]*")


class CompressionError(ValueError):
    pass


@dataclass(frozen=True)
class ToneSteps:
    """Schedule of a stepped-amplitude tone in one transient.

    Step k starts at start + k * step_duration. The first settle_time of
    every step is skipped, and the tone is measured over the largest whole
    number of periods that fits in the rest of the step.
    """

    frequency: float  # Hz
    step_duration: float  # s
    settle_time: float  # s
    input_dbm: tuple  # one per step
    start: float = 0.0  # s

    @property
    def steps(self):
        return len(self.input_dbm)

    @property
    def periods(self):
        usable = (self.step_duration - self.settle_time) * self.frequency
        return int(np.floor(usable * (1.0 + 1e-9)))


# POWER UNITS

def power_dbm(amplitude, resistance=LOAD_OHM):
    with np.errstate(divide="ignore"):
        return 10.0 * np.log10(np.asarray(amplitude) ** 2 / (2.0 * resistance) / 1e-3)


def amplitude_from_dbm(power, resistance=LOAD_OHM):
    return np.sqrt(2.0 * resistance * 1e-3 * 10.0 ** (np.asarray(power) / 10.0))


# FUNDAMENTAL

def _check_waveform(time, voltage):
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or len(time) < 2:
        raise CompressionError("time and voltage must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise CompressionError("non-finite time or voltage sample")
    if np.any(np.diff(time) <= 0):
        raise CompressionError("time is not strictly increasing")
    return time, voltage


def tone_amplitude(time, voltage, frequency, t_start, periods):
    """Amplitude of the fundamental over whole periods from t_start.

    The Fourier integral is taken by the trapezoidal rule on the samples as
    they are, with both window edges interpolated. This needs no resampling
    of ngspice's non-uniform time points, and on a uniform grid aligned to
    the window it equals a single-bin DFT. No step in the window may exceed
    1/32 of a period, so a coarse or broken time axis raises.
    """
    time, voltage = _check_waveform(time, voltage)
    period = 1.0 / frequency
    t_stop = t_start + periods * period
    slack = 1e-6 * period
    if periods < 1:
        raise CompressionError("window holds no whole period")
    if t_start < time[0] - slack or t_stop > time[-1] + slack:
        raise CompressionError(
            f"window {t_start:g} to {t_stop:g} s lies outside the data ({time[0]:g} to {time[-1]:g} s)"
        )

    inner = (time > t_start) & (time < t_stop)
    window_time = np.concatenate(([t_start], time[inner], [t_stop]))
    window_voltage = np.concatenate(
        ([np.interp(t_start, time, voltage)], voltage[inner], [np.interp(t_stop, time, voltage)])
    )
    if np.max(np.diff(window_time)) > period / MIN_SAMPLES_PER_PERIOD * (1.0 + 1e-6):
        raise CompressionError(
            f"time step above 1/{MIN_SAMPLES_PER_PERIOD} period in the window from {t_start:g} s"
        )

    phasor = window_voltage * np.exp(-2j * np.pi * frequency * window_time)
    return float(2.0 * np.abs(np.trapezoid(phasor, window_time)) / (t_stop - t_start))


# STEPPED SWEEP

def step_output_dbm(time, voltage, schedule, load=LOAD_OHM):
    """Output power of the fundamental in dBm for every step of the schedule."""
    time, voltage = _check_waveform(time, voltage)
    if schedule.steps < 1:
        raise CompressionError("schedule has no step")
    if not 0.0 <= schedule.settle_time < schedule.step_duration:
        raise CompressionError("settle time must lie inside the step")

    end = schedule.start + schedule.steps * schedule.step_duration
    if end > time[-1] + 1e-6 / schedule.frequency:
        raise CompressionError(f"data end at {time[-1]:g} s, before the last step ends at {end:g} s")

    power = []
    for step in range(schedule.steps):
        t_start = schedule.start + step * schedule.step_duration + schedule.settle_time
        amplitude = tone_amplitude(time, voltage, schedule.frequency, t_start, schedule.periods)
        power.append(power_dbm(amplitude, load))
    return np.array(power)


def step_gain_db(time, voltage, schedule, load=LOAD_OHM):
    return step_output_dbm(time, voltage, schedule, load) - np.asarray(schedule.input_dbm, dtype=float)


def p1db(input_dbm, output_dbm, reference_steps=2, reference_spread_db=0.1):
    """Input and output 1 dB compression points in dBm, as (ip1db, op1db).

    The small-signal gain is the mean gain of the first reference_steps
    steps, which must agree within reference_spread_db, because a sweep that
    starts in compression would move the reference and so the answer. The
    first step after them whose gain is 1 dB or more below the reference
    ends the search, and the crossing is interpolated linearly in input
    power from the step before.
    """
    input_dbm = np.asarray(input_dbm, dtype=float)
    output_dbm = np.asarray(output_dbm, dtype=float)
    if input_dbm.ndim != 1 or input_dbm.shape != output_dbm.shape:
        raise CompressionError("input and output powers must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(input_dbm)) and np.all(np.isfinite(output_dbm))):
        raise CompressionError("non-finite power in the sweep")
    if len(input_dbm) <= reference_steps:
        raise CompressionError(f"sweep needs more than {reference_steps} steps")
    if np.any(np.diff(input_dbm) <= 0):
        raise CompressionError("input power is not strictly increasing")

    gain = output_dbm - input_dbm
    reference = gain[:reference_steps]
    if np.ptp(reference) > reference_spread_db:
        raise CompressionError(
            f"reference steps differ by {np.ptp(reference):.3f} dB, so the sweep does not start small-signal"
        )
    target = np.mean(reference) - 1.0

    below = np.nonzero(gain[reference_steps:] <= target)[0]
    if len(below) == 0:
        raise CompressionError(f"gain never falls 1 dB below {target + 1.0:.3f} dB within the sweep")
    step = reference_steps + below[0]
    fraction = (gain[step - 1] - target) / (gain[step - 1] - gain[step])
    ip1db = input_dbm[step - 1] + fraction * (input_dbm[step] - input_dbm[step - 1])
    return float(ip1db), float(ip1db + target)


def op1db_dbm(time, voltage, schedule, load=LOAD_OHM, reference_steps=2):
    output = step_output_dbm(time, voltage, schedule, load)
    return p1db(schedule.input_dbm, output, reference_steps)[1]


# SCHEDULE FROM THE DECK

def spice_number(token):
    match = SPICE_NUMBER.fullmatch(token.lower())
    if match is None:
        raise CompressionError(f"{token!r} is not a number")
    return float(match.group(1)) * SPICE_SCALES.get(match.group(2), 1.0)


def read_pwl(path, source):
    """Times and values of the pwl of one top-level source in a SPICE deck."""
    found = [line for line in logical_lines(path) if line.split()[0].lower() == source.lower()]
    if len(found) != 1:
        raise CompressionError(f"{path}: {len(found)} lines define {source}, expected one")
    match = re.search(r"\bpwl\s*\(([^)]*)\)", found[0], re.IGNORECASE)
    if match is None:
        raise CompressionError(f"{path}: {source} has no pwl")
    values = [spice_number(token) for token in match.group(1).replace(",", " ").split()]
    if len(values) < 4 or len(values) % 2:
        raise CompressionError(f"{path}: the pwl of {source} holds {len(values)} numbers, not time and value pairs")
    return np.array(values[0::2]), np.array(values[1::2])


def steps_from_pwl(time, envelope, frequency, settle_time, resistance=LOAD_OHM):
    """ToneSteps of a tone whose EMF amplitude follows a staircase pwl.

    The source sits behind resistance, so a step's available power is that of
    half its EMF amplitude into resistance. The pwl starts at zero, and every
    step is a ramp and a flat part. A step starts where its ramp leaves the
    level before, and lasts until the next ramp starts or the pwl ends. Steps
    of unequal length, a step without a flat part, a ramp that outlasts the
    settle time or a level at or below zero raise.
    """
    time, envelope = _check_waveform(time, envelope)
    if len(time) < 3:
        raise CompressionError("a pwl of fewer than three points holds no step")
    if envelope[0] != 0.0:
        raise CompressionError(f"pwl starts at {envelope[0]:g}, not at zero")

    ramps = np.nonzero(np.diff(envelope) != 0.0)[0]
    if len(ramps) == 0:
        raise CompressionError("pwl holds no step")
    ends = np.append(ramps[1:], len(time) - 1)
    if np.any(ends <= ramps + 1):
        raise CompressionError("a pwl step has no flat part")
    levels = envelope[ramps + 1]
    if np.any(levels <= 0.0):
        raise CompressionError("a pwl step is at or below zero")

    durations = time[ends] - time[ramps]
    if not np.allclose(durations, durations[0], rtol=1e-6, atol=0.0):
        raise CompressionError(f"pwl steps last {durations.min():g} to {durations.max():g} s, not one length")
    ramp_time = np.max(time[ramps + 1] - time[ramps])
    if ramp_time >= settle_time:
        raise CompressionError(f"a pwl ramp of {ramp_time:g} s outlasts the settle time of {settle_time:g} s")

    input_dbm = power_dbm(levels / 2.0, resistance)
    return ToneSteps(
        frequency=frequency,
        step_duration=float(durations[0]),
        settle_time=settle_time,
        input_dbm=tuple(float(power) for power in input_dbm),
        start=float(time[ramps[0]]),
    )
