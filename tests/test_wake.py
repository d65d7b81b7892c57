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


def test_coarse_sampling_fails():
    print("checking a 100 ps step, too coarse for a 2 GHz tone, fails")
    with pytest.raises(MeasurementError):
        measure_wake(*record(step_at(130e-9), step=100e-12), RELEASE, TONE, EMF)
