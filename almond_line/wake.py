# Wake-up time of the output tone

import numpy as np

from almond_line.errors import MeasurementError

FINAL_WINDOW = 50e-9
SETTLE_DB = 1.0
MINIMUM_SAMPLES = 8
WAKE_MARGIN_DB = 10.0
DEAD_RATIO = 1e-3
FLAT_DB = 0.05


def cycle_amplitudes(time, voltage, tone, start, count):
    """Fit a sine, cosine, offset and slope to the samples of count whole periods from start."""
    period = 1.0 / tone
    starts = start + np.arange(count) * period
    edges = np.searchsorted(time, np.append(starts, starts[-1] + period) - 1e-6 * period)
    amplitude = np.empty(count)
    for index in range(count):
        first, last = edges[index], edges[index + 1]
        if last - first < MINIMUM_SAMPLES:
            raise MeasurementError(
                f"only {last - first} samples in the period at {starts[index] * 1e9:.4g} ns")

        # Fit on the samples themselves, because resampling a coarse record flattens the tone
        phase = (time[first:last] - starts[index]) / period
        design = np.column_stack([
            np.ones_like(phase),
            phase - 0.5,
            np.cos(2 * np.pi * phase),
            np.sin(2 * np.pi * phase),
        ])
        coefficients = np.linalg.lstsq(design, voltage[first:last], rcond=None)[0]
        amplitude[index] = np.hypot(coefficients[2], coefficients[3])
    return starts, amplitude


def measure_wake(time, voltage, release, tone, emf, final_window=FINAL_WINDOW):
    """Return (wake time after release in s, final amplitude, tone gain in dB)."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    period = 1.0 / tone
    if len(time) < 2 or not np.all(np.diff(time) > 0):
        raise MeasurementError("time axis is not increasing")
    if not time[0] <= release < time[-1]:
        raise MeasurementError(f"release at {release * 1e9:g} ns is outside the record")
    if np.max(np.diff(time)) > period / 8:
        raise MeasurementError(
            f"largest time step {np.max(np.diff(time)) * 1e12:.3g} ps does not resolve the tone")
    if time[-1] - release < final_window + period:
        raise MeasurementError(
            f"record ends {(time[-1] - release) * 1e9:.4g} ns after release, "
            f"shorter than the {final_window * 1e9:g} ns final window")

    # Align the periods to the release
    before = int(np.floor((release - time[0]) / period + 1e-9))
    after = int(np.floor((time[-1] - release) / period + 1e-9))
    starts, amplitude = cycle_amplitudes(time, voltage, tone, release - before * period,
                                         before + after)
    starts_after, amplitude_after = starts[before:], amplitude[before:]

    # Average the periods inside the final window
    final_mask = starts_after >= time[-1] - final_window - 1e-15
    if not np.any(final_mask):
        raise MeasurementError("no whole period inside the final window")
    final = float(np.mean(amplitude_after[final_mask]))
    incident = emf / 2
    if final < DEAD_RATIO * incident:
        raise MeasurementError(
            f"final tone amplitude {final:.3g} V is essentially zero, the amplifier never woke")

    # Refuse a tone that does not rise at the release (a dying tone or a part that stays off)
    if before > 0:
        off = float(np.mean(amplitude[:before]))
        if final < off * 10 ** (WAKE_MARGIN_DB / 20):
            raise MeasurementError(
                f"final tone {final:.3g} V is not {WAKE_MARGIN_DB:g} dB above the level "
                f"before release ({off:.3g} V), the tone did not wake")

    # Refuse a final level that still drifts, because a record cut short would read a late
    # part's wake-up early against it
    half = int(np.count_nonzero(final_mask)) // 2
    if half == 0:
        raise MeasurementError("the final window holds a single period")
    window = amplitude_after[final_mask]
    drift = float(20 * np.log10(np.mean(window[-half:]) / np.mean(window[:half])))
    if abs(drift) > FLAT_DB:
        raise MeasurementError(
            f"tone moves {drift:+.3f} dB across the final {final_window * 1e9:g} ns window, more "
            f"than {FLAT_DB:g} dB, so the record ending {(time[-1] - release) * 1e9:.4g} ns after "
            f"release is too short to read this part's wake-up")

    # Find the last period outside the settling window
    low, high = final * 10 ** (-SETTLE_DB / 20), final * 10 ** (SETTLE_DB / 20)
    outside = np.flatnonzero((amplitude_after < low) | (amplitude_after > high))
    if len(outside) == 0:
        wake = 0.0
    else:
        last = int(outside[-1])
        if final_mask[last]:
            raise MeasurementError(
                "tone still moves by more than 1 dB inside the final window, so the record is "
                "too short to read this part's wake-up")
        wake = float(starts_after[last] + period - release)
    return wake, final, float(20 * np.log10(final / incident))
