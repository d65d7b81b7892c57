# Touchstone writer and reader tests

import filecmp
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from almond_line.errors import MeasurementError
from almond_line import readback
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


@pytest.mark.parametrize("name, reason", [
    ("attenuator_cut_mid_line.s2p", "cut short"),
    ("attenuator_cut_line_boundary.s2p", "cut short"),
    ("attenuator_missing_line.s2p", "a line is missing"),
])
def test_truncated_case_fails(name, reason):
    print(f"checking {name} is refused as {reason}")
    with pytest.raises(MeasurementError, match=reason):
        read_s2p(CASES / name, *SWEEP)


@pytest.mark.parametrize("sweep, reason, difference", [
    ((35, 0.1e9, 10e9), "one point more", "the point count differs"),
    ((34, 0.2e9, 10.1e9), "other end frequencies", "the end frequencies differ"),
    ((34, 0.1e9, 10.3e9), "other stop frequency", "the end frequencies differ"),
    ((12, 0.1e9, 3.4e9), "a shorter sweep on the same step",
     "the point count differs and the end frequencies differ"),
])
def test_wrong_sweep_fails(sweep, reason, difference):
    print(f"checking a whole file against a sweep with {reason} is refused as another sweep")
    with pytest.raises(MeasurementError, match=f"another sweep, {difference}"):
        read_s2p(CASES / "attenuator_6db.s2p", *sweep)


def test_cut_short_names_the_points_held():
    print("checking a file cut at a line boundary says how much of the sweep it holds")
    with pytest.raises(MeasurementError, match=r"holds 22 points from 0\.1 to 6\.4 GHz of the "
                                               r"sweep's 34 points from 0\.1 to 10 GHz"):
        read_s2p(CASES / "attenuator_cut_line_boundary.s2p", *SWEEP)


@pytest.mark.parametrize("damage, reason", [
    (lambda lines: lines[:5] + ["100000000 x 0 0.5 0 0.5 0 0 0\n"] + lines[6:], "unparsed line"),
    (lambda lines: lines[:5] + [" ".join(lines[5].split()[:2] + ["nan"] + lines[5].split()[3:]) + "\n"]
     + lines[6:], "not finite"),
    (lambda lines: lines[:5] + [" ".join(lines[5].split()[:8]) + "\n"] + lines[6:], "9 numbers"),
    (lambda lines: [lines[0]] + lines[2:], "one option line"),
    (lambda lines: lines[:2], "no data lines"),
])
def test_garbled_file_fails(tmp_path, damage, reason):
    print(f"checking a garbled file is refused for {reason}")
    lines = (CASES / "attenuator_6db.s2p").read_text().splitlines(True)
    path = tmp_path / "garbled.s2p"
    path.write_text("".join(damage(lines)))
    with pytest.raises(MeasurementError, match=reason):
        read_s2p(path, *SWEEP)


def test_missing_file_fails(tmp_path):
    print("checking a missing file is refused")
    with pytest.raises(MeasurementError, match="file not found"):
        read_s2p(tmp_path / "none.s2p", *SWEEP)


def test_readback_says_why(tmp_path, capsys):
    print("checking the read-back command refuses a cut, a foreign and a missing file, saying why")
    points, fstart, fstop = readback.SWEEP
    freq = np.linspace(fstart, fstop, points)
    s = np.zeros((points, 2, 2), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = 0.5
    whole = write_s2p(tmp_path / "whole.s2p", freq, s)
    assert readback.main([str(whole)]) == 0
    capsys.readouterr()
    cut = tmp_path / "cut.s2p"
    cut.write_text("".join(whole.read_text().splitlines(True)[:-30]))
    for path, reason in ((cut, "cut short"),
                         (CASES / "attenuator_6db.s2p", "another sweep, the point count differs"),
                         (tmp_path / "none.s2p", "file not found")):
        assert readback.main([str(path)]) == 1
        error = capsys.readouterr().err
        print(error.strip())
        assert f"refused {path}: {reason}" in error
