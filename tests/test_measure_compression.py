import numpy as np
import pytest

from measure import (
    CompressionError,
    ToneSteps,
    amplitude_from_dbm,
    op1db_dbm,
    p1db,
    power_dbm,
    read_pwl,
    spice_number,
    step_gain_db,
    step_output_dbm,
    steps_from_pwl,
    tone_amplitude,
)

TONE = 1e9
GAIN = 4.0  # small-signal voltage gain
LIMIT = 0.5  # tanh output limit, V
SAMPLES = 64  # per period
SCHEDULE = ToneSteps(
    frequency=TONE,
    step_duration=12e-9,
    settle_time=2e-9,
    input_dbm=tuple(np.arange(-40.0, 10.01, 0.5)),
)


# TANH LIMITER

def fundamental(x):
    # first Fourier sine coefficient of tanh(x sin theta), exact on a uniform grid
    theta = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    return 2 * np.mean(np.tanh(x * np.sin(theta)) * np.sin(theta))


def limiter_gain_db(input_dbm):
    amplitude = amplitude_from_dbm(input_dbm)
    output = LIMIT * fundamental(GAIN * amplitude / LIMIT)
    return power_dbm(output) - input_dbm


def exact_op1db(schedule):
    reference = np.mean([limiter_gain_db(power) for power in schedule.input_dbm[:2]])
    low, high = schedule.input_dbm[0], schedule.input_dbm[-1]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if limiter_gain_db(middle) > reference - 1.0:
            low = middle
        else:
            high = middle
    return low + reference - 1.0


def limiter_waveform(schedule, time=None, settle_burst=0.0):
    if time is None:
        end = schedule.start + schedule.steps * schedule.step_duration
        time = np.arange(int(round(end * schedule.frequency * SAMPLES)) + 1) / (schedule.frequency * SAMPLES)
    step = np.clip(((time - schedule.start) // schedule.step_duration).astype(int), 0, schedule.steps - 1)
    amplitude = amplitude_from_dbm(np.asarray(schedule.input_dbm))[step]
    source = amplitude * np.sin(2 * np.pi * schedule.frequency * time)

    # smooth ringing in the settle part of every step, which must be skipped
    since_step = time - schedule.start - step * schedule.step_duration
    envelope = np.where(since_step < schedule.settle_time, np.sin(np.pi * since_step / schedule.settle_time) ** 2, 0.0)
    source += settle_burst * envelope * np.sin(2 * np.pi * 1.37e9 * time)
    return time, LIMIT * np.tanh(GAIN * source / LIMIT)


def test_power_units():
    assert power_dbm(1.0) == pytest.approx(10.0, abs=1e-12)
    assert amplitude_from_dbm(0.0) == pytest.approx(np.sqrt(0.1), abs=1e-15)


def test_tone_amplitude_single_period():
    time = np.arange(129) / (128 * TONE)
    voltage = 0.3 * np.cos(2 * np.pi * TONE * time + 0.4) + 0.1 * np.sin(6 * np.pi * TONE * time) + 0.05
    assert tone_amplitude(time, voltage, TONE, 0.0, 1) == pytest.approx(0.3, abs=1e-12)


def test_limiter_op1db_exact():
    time, voltage = limiter_waveform(SCHEDULE)
    gain = step_gain_db(time, voltage, SCHEDULE)
    assert gain[0] == pytest.approx(20 * np.log10(GAIN), abs=0.01)
    assert gain[0] == pytest.approx(limiter_gain_db(-40.0), abs=1e-6)
    assert gain[-1] == pytest.approx(limiter_gain_db(10.0), abs=1e-4)
    assert op1db_dbm(time, voltage, SCHEDULE) == pytest.approx(exact_op1db(SCHEDULE), abs=0.01)


def test_limiter_op1db_double_output():
    # twice the voltage is 6.02 dB more power and gain, so the same test catches a factor of 2
    time, voltage = limiter_waveform(SCHEDULE)
    shifted = exact_op1db(SCHEDULE) + 20 * np.log10(2)
    assert op1db_dbm(time, 2 * voltage, SCHEDULE) == pytest.approx(shifted, abs=0.01)
    assert abs(op1db_dbm(time, 2 * voltage, SCHEDULE) - exact_op1db(SCHEDULE)) > 6.0


def test_limiter_skips_settle_time():
    time, voltage = limiter_waveform(SCHEDULE, settle_burst=0.3)
    assert op1db_dbm(time, voltage, SCHEDULE) == pytest.approx(exact_op1db(SCHEDULE), abs=0.01)
    early = ToneSteps(TONE, 12e-9, 0.0, SCHEDULE.input_dbm)
    assert step_gain_db(time, voltage, early)[0] > limiter_gain_db(-40.0) + 1.0


def test_limiter_non_uniform_time():
    start = 3e-9
    schedule = ToneSteps(TONE, 12e-9, 2e-9, SCHEDULE.input_dbm, start=start)
    generator = np.random.default_rng(7)
    spacing = generator.uniform(0.3, 1.0, 200000) / (40 * TONE)
    time = np.cumsum(spacing)
    time = time[time <= start + schedule.steps * schedule.step_duration + 1e-9]
    time, voltage = limiter_waveform(schedule, time)
    assert np.ptp(np.diff(time)) > 0.5 / (40 * TONE)
    assert op1db_dbm(time, voltage, schedule) == pytest.approx(exact_op1db(schedule), abs=0.01)


# FAILURES

def test_missing_last_step():
    time, voltage = limiter_waveform(SCHEDULE)
    keep = time < SCHEDULE.step_duration * (SCHEDULE.steps - 0.5)
    with pytest.raises(CompressionError):
        op1db_dbm(time[keep], voltage[keep], SCHEDULE)


def test_missing_middle_step():
    time, voltage = limiter_waveform(SCHEDULE)
    keep = (time < 20 * SCHEDULE.step_duration) | (time >= 21 * SCHEDULE.step_duration)
    with pytest.raises(CompressionError):
        op1db_dbm(time[keep], voltage[keep], SCHEDULE)


def test_never_compresses():
    gentle = ToneSteps(TONE, 12e-9, 2e-9, tuple(np.arange(-40.0, -20.0, 1.0)))
    time, voltage = limiter_waveform(gentle)
    with pytest.raises(CompressionError):
        op1db_dbm(time, voltage, gentle)


def test_rejects_coarse_and_disordered_time():
    time, voltage = limiter_waveform(SCHEDULE)
    with pytest.raises(CompressionError):
        op1db_dbm(time[::4], voltage[::4], SCHEDULE)
    swapped = time.copy()
    swapped[[100, 101]] = swapped[[101, 100]]
    with pytest.raises(CompressionError):
        step_output_dbm(swapped, voltage, SCHEDULE)
    with pytest.raises(CompressionError):
        step_output_dbm(time, voltage[:-1], SCHEDULE)
    broken = voltage.copy()
    broken[500] = np.nan
    with pytest.raises(CompressionError):
        step_output_dbm(time, broken, SCHEDULE)
    with pytest.raises(CompressionError):
        step_output_dbm(time, voltage, ToneSteps(TONE, 12e-9, 12e-9, SCHEDULE.input_dbm))
    with pytest.raises(CompressionError):
        step_output_dbm(time, voltage, ToneSteps(TONE, 12e-9, 11.5e-9, SCHEDULE.input_dbm))


# INTERPOLATION

def test_p1db_hand_values():
    input_dbm = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    gain = np.array([10.0, 10.0, 9.8, 9.4, 8.6, 7.0])
    assert p1db(input_dbm, input_dbm + gain) == pytest.approx((3.5, 12.5), abs=1e-12)


def test_p1db_after_expansion():
    input_dbm = [0.0, 1.0, 2.0, 3.0, 4.0]
    gain = np.array([10.0, 10.0, 10.5, 9.5, 8.0])
    assert p1db(input_dbm, input_dbm + gain) == pytest.approx((3 + 0.5 / 1.5, 3 + 0.5 / 1.5 + 9), abs=1e-12)


def test_p1db_rejects_bad_sweeps():
    with pytest.raises(CompressionError):
        p1db([0.0, 1.0, 2.0], [10.0, 10.5, 9.0])
    with pytest.raises(CompressionError):
        p1db([0.0, 2.0, 1.0, 3.0], [10.0, 12.0, 11.0, 10.0])
    with pytest.raises(CompressionError):
        p1db([0.0, 1.0], [10.0, 9.0])


# SCHEDULE FROM THE DECK
STAIRCASE_DECK = """\
stepped tone
venvelope envelope 0 pwl(0 0  1n 0  1.1n 0.2  5n 0.2
+ 5.1n 0.632456  9n 0.632456)
bdrive drive 0 v = v(envelope) * sin(6.283185307e9 * time)
.end
"""


def write_deck(directory, text):
    path = directory / "run.sp"
    path.write_text(text)
    return path


def staircase(schedule, ramp=0.1e-9):
    levels = 2 * amplitude_from_dbm(np.asarray(schedule.input_dbm))
    time, envelope = [0.0], [0.0]
    for step, level in enumerate(levels):
        edge = schedule.start + step * schedule.step_duration
        time += [edge, edge + ramp]
        envelope += [envelope[-1], level]
    time.append(schedule.start + schedule.steps * schedule.step_duration)
    envelope.append(levels[-1])
    return np.array(time), np.array(envelope)


def test_spice_numbers():
    assert spice_number("1.9n") == pytest.approx(1.9e-9, rel=1e-12)
    assert spice_number("2MEG") == pytest.approx(2e6, rel=1e-12)
    assert spice_number("5ms") == pytest.approx(5e-3, rel=1e-12)
    assert spice_number("-3u") == pytest.approx(-3e-6, rel=1e-12)
    assert spice_number("7.5e-09") == pytest.approx(7.5e-9, rel=1e-12)
    with pytest.raises(CompressionError):
        spice_number("{dwell}")


def test_steps_from_deck(tmp_path):
    time, envelope = read_pwl(write_deck(tmp_path, STAIRCASE_DECK), "venvelope")
    assert time == pytest.approx([0, 1e-9, 1.1e-9, 5e-9, 5.1e-9, 9e-9], abs=1e-18)
    schedule = steps_from_pwl(time, envelope, TONE, 2e-9)

    # 0.2 V of EMF behind 50 ohm makes 0.1 mW available, and a step starts where its ramp leaves
    assert schedule.input_dbm == pytest.approx((-10.0, 0.0), abs=1e-5)
    assert schedule.start == pytest.approx(1e-9, abs=1e-18)
    assert schedule.step_duration == pytest.approx(4e-9, abs=1e-18)
    assert schedule.periods == 2


def test_limiter_op1db_from_staircase():
    schedule = ToneSteps(TONE, 12e-9, 2e-9, SCHEDULE.input_dbm, start=3e-9)
    derived = steps_from_pwl(*staircase(schedule), TONE, 2e-9)
    assert derived.start == pytest.approx(schedule.start, abs=1e-18)
    assert derived.step_duration == pytest.approx(schedule.step_duration, abs=1e-18)
    assert derived.input_dbm == pytest.approx(schedule.input_dbm, abs=1e-9)
    time, voltage = limiter_waveform(schedule)
    assert op1db_dbm(time, voltage, derived) == pytest.approx(exact_op1db(schedule), abs=0.01)


def test_deck_without_the_source(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_pwl(tmp_path / "none.sp", "venvelope")
    path = write_deck(tmp_path, STAIRCASE_DECK)
    with pytest.raises(CompressionError):
        read_pwl(path, "vtone")
    with pytest.raises(CompressionError):
        read_pwl(write_deck(tmp_path, STAIRCASE_DECK + STAIRCASE_DECK), "venvelope")
    with pytest.raises(CompressionError):
        read_pwl(write_deck(tmp_path, "tone\nvenvelope envelope 0 sin(0 1 1g)\n"), "venvelope")


def test_garbled_pwl(tmp_path):
    with pytest.raises(CompressionError):
        read_pwl(write_deck(tmp_path, STAIRCASE_DECK.replace("5.1n", "{edge}")), "venvelope")
    with pytest.raises(CompressionError):
        read_pwl(write_deck(tmp_path, STAIRCASE_DECK.replace("9n 0.632456)", "9n)")), "venvelope")


def test_staircase_faults():
    time, envelope = staircase(ToneSteps(TONE, 6e-9, 4e-9, (-18.0, -17.0, -7.0), start=2e-9))
    steps_from_pwl(time, envelope, TONE, 4e-9)

    # the old deck's first ramp started 0.1 ns early, so its first step was 6.1 ns long
    early = time.copy()
    early[1] -= 0.1e-9
    with pytest.raises(CompressionError, match="not one length"):
        steps_from_pwl(early, envelope, TONE, 4e-9)
    with pytest.raises(CompressionError, match="outlasts"):
        steps_from_pwl(time, envelope, TONE, 0.05e-9)
    with pytest.raises(CompressionError, match="not strictly increasing"):
        steps_from_pwl(time[::-1], envelope[::-1], TONE, 4e-9)
    with pytest.raises(CompressionError, match="not at zero"):
        steps_from_pwl(time[2:], envelope[2:], TONE, 4e-9)
    with pytest.raises(CompressionError, match="no step"):
        steps_from_pwl(time, np.zeros_like(envelope), TONE, 4e-9)
    with pytest.raises(CompressionError, match="at or below zero"):
        steps_from_pwl(time, -envelope, TONE, 4e-9)
    with pytest.raises(CompressionError, match="no flat part"):
        steps_from_pwl(np.delete(time, 5), np.delete(envelope, 5), TONE, 4e-9)
    with pytest.raises(CompressionError, match="no flat part"):
        steps_from_pwl(time[:-1], envelope[:-1], TONE, 4e-9)
