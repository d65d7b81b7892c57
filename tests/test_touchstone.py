# Touchstone writer and reader tests

import filecmp
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from almond_line.errors import MeasurementError
from almond_line.touchstone import read_s2p, read_sweep, write_s2p

CASES = Path(__file__).parent / "cases"
SWEEP = (34, 0.1e9, 10e9)


def test_round_trip(tmp_path):
    print("checking the writer and the reader keep every value")
    points, fstart, fstop = SWEEP
    freq = np.linspace(fstart, fstop, points)
    s = np.empty((points, 2, 2), dtype=complex)
    s[:, 0, 0] = 0.1 * np.exp(-1j * freq / 1e9)
    s[:, 1, 0] = 2.2 * np.exp(-2j * freq / 1e9)
    s[:, 0, 1] = 0.01 + 0.002j
    s[:, 1, 1] = -0.2 + 0.05j
    path = write_s2p(tmp_path / "almond_line.s2p", freq, s)
    assert path.read_text().splitlines()[1].split()[:4] == ["#", "Hz", "S", "RI"]
    network = read_s2p(path, *SWEEP)
    assert np.allclose(network.f, freq, rtol=1e-12)
    assert np.allclose(network.s, s, rtol=1e-12)


@pytest.mark.parametrize("name", ["attenuator_6db.s2p", "lowpass_3g4.s2p"])
def test_whole_case_passes(name):
    print(f"checking {name} reads back with {SWEEP[0]} points")
    network = read_s2p(CASES / name, *SWEEP)
    assert len(network.f) == SWEEP[0]


@pytest.mark.parametrize("name", [
    "attenuator_cut_mid_line.s2p",
    "attenuator_cut_line_boundary.s2p",
    "attenuator_missing_line.s2p",
])
def test_truncated_case_fails(name):
    print(f"checking {name} is refused")
    with pytest.raises(MeasurementError):
        read_s2p(CASES / name, *SWEEP)


@pytest.mark.parametrize("sweep, reason", [
    ((35, 0.1e9, 10e9), "one point more"),
    ((34, 0.2e9, 10.1e9), "other end frequencies"),
    ((34, 0.1e9, 10.3e9), "other stop frequency"),
])
def test_wrong_sweep_fails(sweep, reason):
    print(f"checking a whole file against a sweep with {reason} fails")
    with pytest.raises(MeasurementError):
        read_s2p(CASES / "attenuator_6db.s2p", *sweep)


def test_line_swapped_for_repeat_fails(tmp_path):
    print("checking a missing line hidden by a repeated one fails on the step")
    lines = (CASES / "attenuator_6db.s2p").read_text().splitlines(True)
    damaged = lines[:10] + lines[11:] + [lines[-1]]
    path = tmp_path / "repeat.s2p"
    path.write_text("".join(damaged))
    with pytest.raises(MeasurementError):
        read_s2p(path, *SWEEP)


@pytest.mark.parametrize("text", ["34 0.1e9\n", "34.5 0.1e9 10e9\n", "34 10e9 0.1e9\n",
                                  "34 0.1e9 10e9\n34 0.1e9 10e9\n", "x 0.1e9 10e9\n"])
def test_bad_sweep_file_fails(tmp_path, text):
    print(f"checking sweep.txt {text.strip()!r} fails")
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_sweep(path)


def test_cases_are_current(tmp_path):
    print("checking the committed cases match their generator")
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.main(tmp_path)
    for path in tmp_path.iterdir():
        assert filecmp.cmp(path, CASES / path.name, shallow=False), path.name
