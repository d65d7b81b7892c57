# Touchstone writer and checked reader

import math
import warnings
from pathlib import Path

import numpy as np
import skrf

from almond_line.errors import MeasurementError

Z0 = 50.0
END_TOLERANCE = 1e-6
STEP_TOLERANCE = 1e-3


def read_sweep(path):
    """Return (points, fstart, fstop) of the linear sweep that the deck requested."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 1:
        raise MeasurementError(f"{path}: expected one line 'points fstart fstop', found {len(lines)}")
    fields = lines[0].split()
    if len(fields) != 3:
        raise MeasurementError(f"{path}: expected 'points fstart fstop', found {lines[0]!r}")
    try:
        points, fstart, fstop = (float(field) for field in fields)
    except ValueError:
        raise MeasurementError(f"{path}: unparsed line {lines[0]!r}") from None
    if not all(math.isfinite(value) for value in (points, fstart, fstop)):
        raise MeasurementError(f"{path}: value is not finite")
    if points != int(points) or points < 2:
        raise MeasurementError(f"{path}: point count {fields[0]} is not a whole number of at least 2")
    if not 0 < fstart < fstop:
        raise MeasurementError(f"{path}: needs 0 < fstart < fstop, found {fstart} and {fstop}")
    return int(points), fstart, fstop


def check_linear_sweep(freq, points, fstart, fstop, where):
    freq = np.asarray(freq, dtype=float)
    if len(freq) != points:
        raise MeasurementError(f"{where}: {len(freq)} points, the sweep has {points}")
    if abs(freq[0] - fstart) > END_TOLERANCE * fstop:
        raise MeasurementError(f"{where}: starts at {freq[0]:.9g} Hz, the sweep at {fstart:.9g} Hz")
    if abs(freq[-1] - fstop) > END_TOLERANCE * fstop:
        raise MeasurementError(f"{where}: ends at {freq[-1]:.9g} Hz, the sweep at {fstop:.9g} Hz")

    # Check the spacing, so that a dropped line cannot hide behind a repeated one
    step = (fstop - fstart) / (points - 1)
    error = np.abs(np.diff(freq) - step)
    if np.any(error > STEP_TOLERANCE * step):
        index = int(np.argmax(error))
        raise MeasurementError(
            f"{where}: uneven step between {freq[index]:.9g} and {freq[index + 1]:.9g} Hz")


def write_s2p(path, freq, s, z0=Z0):
    path = Path(path)
    frequency = skrf.Frequency.from_f(np.asarray(freq, dtype=float), unit="hz")
    network = skrf.Network(frequency=frequency, s=np.asarray(s, dtype=complex), z0=z0)
    name = path.name[:-4] if path.name.endswith(".s2p") else path.name
    network.write_touchstone(filename=name, dir=str(path.parent), form="ri")
    written = path.parent / (name + ".s2p")
    if written != path:
        written.replace(path)
    return path


def data_frequencies(path):
    """Return the frequency of each data line of a two-port file, refusing any line not whole."""
    text = path.read_text(encoding="iso-8859-1")
    if not text.endswith("\n"):
        raise MeasurementError(f"{path}: cut short, its last line is not terminated")
    options = 0
    frequencies = []
    for number, line in enumerate(text.splitlines(), start=1):
        content = line.split("!", 1)[0].strip()
        if not content:
            continue
        if content.startswith("#"):
            options += 1
            fields = content[1:].upper().split()
            if fields[:4] != ["HZ", "S", "RI", "R"] or len(fields) != 5 or float(fields[4]) != Z0:
                raise MeasurementError(f"{path}:{number}: expected '# Hz S RI R 50', found {content!r}")
            continue
        fields = content.split()
        if len(fields) != 9:
            raise MeasurementError(f"{path}:{number}: expected 9 numbers, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unparsed line {content!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: value is not finite")
        frequencies.append(values[0])
    if options != 1:
        raise MeasurementError(f"{path}: expected one option line, found {options}")
    if not frequencies:
        raise MeasurementError(f"{path}: no data lines")
    return np.array(frequencies)


def refusal(freq, points, fstart, fstop):
    """Say why a file's frequencies are not the requested sweep, or return None if they are."""
    step = (fstop - fstart) / (points - 1)
    tolerance = STEP_TOLERANCE * step
    on_grid = np.abs(freq - (fstart + step * np.arange(len(freq)))) <= tolerance
    asked = f"{points} points from {fstart / 1e9:g} to {fstop / 1e9:g} GHz"
    held = f"{len(freq)} points from {freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz"

    # A file that stops early on the requested grid was cut short
    if len(freq) < points and np.all(on_grid):
        return f"cut short, it holds {held} of the sweep's {asked}"

    # An evenly spaced file with another count or other ends is another sweep
    steps = np.diff(freq)
    even = len(steps) == 0 or np.all(np.abs(steps - steps[0]) <= STEP_TOLERANCE * abs(steps[0]))
    differences = []
    if len(freq) != points:
        differences.append("the point count differs")
    if abs(freq[0] - fstart) > tolerance or abs(freq[-1] - fstop) > tolerance:
        differences.append("the end frequencies differ")
    if even and differences:
        return f"another sweep, {' and '.join(differences)}: it holds {held} where {asked} were asked for"

    # Anything else has a line dropped, repeated or out of place
    if not np.all(on_grid) or differences:
        index = int(np.argmin(on_grid)) if not np.all(on_grid) else len(freq) - 1
        return (f"a line is missing or out of place near {freq[index] / 1e9:.6g} GHz, "
                f"it holds {held} against the sweep's {asked}")
    return None


def read_s2p(path, points, fstart, fstop):
    """Read a two-port file back and refuse it unless it holds exactly the requested sweep."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")

    # Check the lines first, because scikit-rf accepts any whole number of them
    reason = refusal(data_frequencies(path), points, fstart, fstop)
    if reason:
        raise MeasurementError(f"{path}: {reason}")

    # Turn scikit-rf's warning about a non-increasing axis into a refusal
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error", skrf.frequency.InvalidFrequencyWarning)
            network = skrf.Network(str(path))
    except Exception as error:
        raise MeasurementError(f"{path}: scikit-rf could not read it: {error}") from None
    if network.nports != 2:
        raise MeasurementError(f"{path}: {network.nports} ports, expected 2")
    if not np.allclose(network.z0, Z0):
        raise MeasurementError(f"{path}: reference impedance is not {Z0:g} ohm")
    check_linear_sweep(network.f, points, fstart, fstop, str(path))
    return network
