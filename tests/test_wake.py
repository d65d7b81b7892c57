# Wake-up measurement tests

import numpy as np
import pytest

from almond_line.errors import MeasurementError
from almond_line.wake import measure_wake

TONE = 2e9
PERIOD = 1 / TONE
RELEASE = 10e-9
EMF = 0.02
FINAL = 0.01 * 10 ** (7 / 20)


def record(envelope, stop=1e-6, step=10e-12, jitter=False):
    time = np.arange(0, stop + step / 2, step)
    if jitter:
        generator = np.random.default_rng(20240)
        time[1:-1] += generator.uniform(-0.3, 0.3, len(time) - 2) * step
    voltage = envelope(time) * np.sin(2 * np.pi * TONE * time + 0.4)
    return time, voltage


def step_at(moment, before=1e-4, after=FINAL):
    return lambda time: np.where(time < moment, before, after)


def test_step_wake_time():
    print("checking a tone that steps up at 130 ns wakes 120 ns after release")
    wake, _, gain = measure_wake(*record(step_at(130e-9)), RELEASE, TONE, EMF)
    assert 120e-9 <= wake <= 120e-9 + PERIOD
    assert gain == pytest.approx(7.0, abs=0.01)


def test_ramp_wake_time():
    expected = 200e-9 * 10 ** (-1 / 20)
    print(f"checking a linear ramp over 200 ns enters 1 dB {expected * 1e9:.1f} ns after release")
    envelope = lambda time: FINAL * np.clip((time - RELEASE) / 200e-9, 1e-3, 1.0)
    wake, _, _ = measure_wake(*record(envelope), RELEASE, TONE, EMF)
    assert abs(wake - expected) <= PERIOD


def test_overshoot_counts_last_exit():
    print("checking a 2.3 dB overshoot until 300 ns gives the last exit, not the first entry")
    envelope = lambda time: np.select([time < 50e-9, time < 300e-9], [1e-4, 1.3 * FINAL], FINAL)
    wake, _, _ = measure_wake(*record(envelope), RELEASE, TONE, EMF)
    assert 290e-9 <= wake <= 290e-9 + PERIOD


def test_nonuniform_time_axis():
    print("checking a jittered time axis and a drifting offset give the same wake time")
    time, voltage = record(step_at(130e-9), jitter=True)
    voltage = voltage + 0.3 + 0.05 * np.exp(-time / 200e-9)
    wake, _, gain = measure_wake(time, voltage, RELEASE, TONE, EMF)
    assert 120e-9 <= wake <= 120e-9 + PERIOD
    assert gain == pytest.approx(7.0, abs=0.02)


def test_gain_uses_incident_wave():
    print("checking the gain is referred to emf/2, not the EMF")
    _, final, gain = measure_wake(*record(step_at(20e-9, after=0.01)), RELEASE, TONE, EMF)
    assert final == pytest.approx(0.01, rel=1e-3)
    assert gain == pytest.approx(0.0, abs=0.01)


def test_dying_tone_fails():
    print("checking a tone that dies at 130 ns fails")
    with pytest.raises(MeasurementError):
        measure_wake(*record(step_at(130e-9, before=FINAL, after=1e-4)), RELEASE, TONE, EMF)


def test_dying_to_silence_fails():
    print("checking a tone that dies to nothing fails")
    with pytest.raises(MeasurementError):
        measure_wake(*record(step_at(130e-9, before=FINAL, after=0.0)), RELEASE, TONE, EMF)


def test_never_wakes_fails():
    print("checking a part that stays off fails")
    with pytest.raises(MeasurementError):
        measure_wake(*record(step_at(0.0, after=1e-6)), RELEASE, TONE, EMF)


def test_short_record_fails():
    print("checking a record of 40 ns after release fails")
    with pytest.raises(MeasurementError):
        measure_wake(*record(step_at(20e-9), stop=50e-9), RELEASE, TONE, EMF)


def test_unsettled_final_window_fails():
    print("checking a tone that doubles 30 ns before the end fails")
    envelope = lambda time: np.select([time < 20e-9, time < 970e-9], [1e-4, FINAL / 2], FINAL)
    with pytest.raises(MeasurementError):
        measure_wake(*record(envelope), RELEASE, TONE, EMF)


def test_slow_settling_in_short_record_fails():
    print("checking a tone still rising 0.3 dB across a 400 ns record's final window fails")
    envelope = lambda time: FINAL * np.clip(1 - np.exp(-(time - RELEASE) / 272e-9), 1e-3, 1.0)
    with pytest.raises(MeasurementError):
        measure_wake(*record(envelope, stop=400e-9), RELEASE, TONE, EMF)


def test_late_wake_is_read_in_a_long_record():
    expected = 490e-9 + 30e-9 * np.log(0.9 / (1 - 10 ** (-1 / 20)))
    print(f"checking a tone rising from 500 ns with 30 ns wakes {expected * 1e9:.0f} ns after "
          f"release in a 1.1 us record, and fails in a 560 ns one")
    envelope = lambda time: np.where(time < 500e-9, 1e-4,
                                     FINAL * (1 - 0.9 * np.exp(-(time - 500e-9) / 30e-9)))
    wake, _, _ = measure_wake(*record(envelope, stop=1.1e-6), RELEASE, TONE, EMF)
    assert abs(wake - expected) <= PERIOD
    with pytest.raises(MeasurementError):
        measure_wake(*record(envelope, stop=560e-9), RELEASE, TONE, EMF)


def test_settled_tone_reads_in_a_short_record():
    print("checking a tone settled well before a 400 ns record's final window reads as in 1 us")
    envelope = lambda time: np.where(time < 150e-9, 1e-4,
                                     FINAL * (1 - 0.9 * np.exp(-(time - 150e-9) / 25e-9)))
    short = measure_wake(*record(envelope, stop=400e-9), RELEASE, TONE, EMF)
    long = measure_wake(*record(envelope), RELEASE, TONE, EMF)
    assert short[0] == pytest.approx(long[0], abs=PERIOD)
    assert short[2] == pytest.approx(long[2], abs=0.01)


def test_coarse_sampling_fails():
    print("checking a 100 ps step, too coarse for a 2 GHz tone, fails")
    with pytest.raises(MeasurementError):
        measure_wake(*record(step_at(130e-9), step=100e-12), RELEASE, TONE, EMF)
