# Post script tests on whole run folders

import numpy as np
import pytest

from almond_line.noise import BOLTZMANN
from bench_files import TRIM_CODE, TRIM_TABLE, figures, run_post, write_trim, write_wrdata

SPARAMS_NAMES = ["s21_min_db", "s21_min_ghz", "s21_max_ghz", "s21_ripple_db",
                 "s11_max_db", "s22_max_db", "k_min", "delta_max"]


def sparams_folder(folder, points=100, fstart=0.1e9, fstop=10e9, written=None):
    write_trim(folder)
    freq = np.linspace(fstart, fstop, points)
    corner = 6e9
    s21 = 2.2 / (1 + 1j * freq / corner)
    s11 = np.full(points, 0.2 + 0.05j)
    s12 = np.full(points, 0.01 + 0j)
    s22 = np.full(points, -0.25 + 0j)
    write_wrdata(folder / "sparams.txt", freq, s11, s21, s12, s22)
    requested = written or (points, fstart, fstop)
    (folder / "sweep.txt").write_text("%d %g %g\n" % requested)
    return freq


def test_sparams_figures(tmp_path):
    print("checking sparams prints every figure of a known single-pole amplifier")
    sparams_folder(tmp_path)
    result = run_post(tmp_path, "sparams", "--copy", str(tmp_path / "copy" / "a.s2p"),
                      "--plot", str(tmp_path / "s.png"))
    assert result.returncode == 0
    values = figures(result)
    assert list(values) == SPARAMS_NAMES
    assert values["s21_max_ghz"] == pytest.approx(0.5)
    assert values["s21_min_ghz"] == pytest.approx(3.5)
    expected_min = 20 * np.log10(2.2) - 10 * np.log10(1 + (3.5 / 6) ** 2)
    assert values["s21_min_db"] == pytest.approx(expected_min, abs=1e-4)
    assert values["s11_max_db"] == pytest.approx(20 * np.log10(abs(0.2 + 0.05j)), abs=1e-4)
    assert values["s22_max_db"] == pytest.approx(20 * np.log10(0.25), abs=1e-4)
    assert (tmp_path / "almond_line.s2p").is_file()
    assert (tmp_path / "copy" / "a.s2p").read_bytes() == (tmp_path / "almond_line.s2p").read_bytes()
    assert (tmp_path / "s.png").stat().st_size > 0


@pytest.mark.parametrize("written, reason", [
    ((101, 0.1e9, 10e9), "point count"),
    ((100, 0.1e9, 9e9), "stop frequency"),
])
def test_sparams_sweep_mismatch_fails(tmp_path, written, reason):
    print(f"checking sparams fails when the {reason} differs from sweep.txt")
    sparams_folder(tmp_path, written=written)
    result = run_post(tmp_path, "sparams")
    assert result.returncode != 0
    assert result.stdout == ""


def test_sparams_short_sweep_fails(tmp_path):
    print("checking a sweep that stops at 5 GHz fails")
    sparams_folder(tmp_path, fstop=5e9)
    assert run_post(tmp_path, "sparams").returncode != 0


def test_sparams_cut_file_fails(tmp_path):
    print("checking a sparams.txt cut mid-line fails")
    sparams_folder(tmp_path)
    text = (tmp_path / "sparams.txt").read_text()
    (tmp_path / "sparams.txt").write_text(text[:-60])
    result = run_post(tmp_path, "sparams")
    assert result.returncode != 0
    assert result.stdout == ""


def ground_run_folder(folder, offset_db=0.0, points=100):
    """Write a sweep whose S21 at 2 GHz is the search's at the kept code, plus offset_db."""
    write_trim(folder)
    freq = np.linspace(0.1e9, 10e9, points)
    corner = 6e9
    searched = dict(TRIM_TABLE)[TRIM_CODE]
    gain = 10 ** ((searched + offset_db) / 20) * abs(1 + 1j * 2e9 / corner)
    s21 = gain / (1 + 1j * freq / corner)
    write_wrdata(folder / "sparams.txt", freq, np.full(points, 0.2 + 0.05j), s21,
                 np.full(points, 0.01 + 0j), np.full(points, -0.25 + 0j))
    (folder / "sweep.txt").write_text(f"{points} 1e8 1e10\n")
    return freq, s21


def test_ground_figures(tmp_path):
    print("checking ground prints the sparams figures with the frequency of the lowest K")
    ground_run_folder(tmp_path)
    result = run_post(tmp_path, "ground")
    assert result.returncode == 0
    values = figures(result)
    names = list(SPARAMS_NAMES)
    names.insert(names.index("k_min") + 1, "k_min_ghz")
    assert list(values) == names
    assert values["k_min_ghz"] == pytest.approx(0.1)
    assert values["s21_min_ghz"] == pytest.approx(3.5)
    assert (tmp_path / "almond_line.s2p").is_file()


@pytest.mark.parametrize("offset_db", [0.05, -0.3])
def test_ground_sweep_off_the_search_fails(tmp_path, offset_db):
    print(f"checking ground fails when the sweep's S21 at 2 GHz is {offset_db:+g} dB off the search")
    ground_run_folder(tmp_path, offset_db)
    result = run_post(tmp_path, "ground")
    assert result.returncode != 0
    assert "another node than its own return" in result.stderr
    assert result.stdout == ""


def test_ground_sweep_without_2_ghz_fails(tmp_path):
    print("checking ground fails on a sweep with no point at 2 GHz")
    ground_run_folder(tmp_path, points=98)
    result = run_post(tmp_path, "ground")
    assert result.returncode != 0
    assert "no point at 2 GHz" in result.stderr


def test_noise_figure(tmp_path):
    print("checking noise prints 3.01 dB for inoise^2 = 4kT0(50 ohm)")
    write_trim(tmp_path)
    density = np.sqrt(4 * BOLTZMANN * 290 * 50)
    write_wrdata(tmp_path / "noise.txt", [1.9e9, 2e9, 2.1e9], np.full(3, density))
    result = run_post(tmp_path, "noise")
    assert result.returncode == 0
    assert figures(result) == {"nf_2g_db": pytest.approx(3.0103, abs=1e-4)}


@pytest.mark.parametrize("text", [None, " 2e9 1e-9 \n 2.1e9 oops \n", " 2.1e9 1e-9 \n"])
def test_noise_bad_file_fails(tmp_path, text):
    print(f"checking noise fails on noise.txt {text!r}")
    write_trim(tmp_path)
    if text is not None:
        (tmp_path / "noise.txt").write_text(text)
    result = run_post(tmp_path, "noise")
    assert result.returncode != 0
    assert result.stdout == ""


def wake_file(folder, before, after, moment=130e-9):
    time = np.arange(0, 1e-6 + 5e-12, 10e-12)
    amplitude = np.where(time < moment, before, after)
    write_wrdata(folder / "wake.txt", time, amplitude * np.sin(2 * np.pi * 2e9 * time))


def test_wake(tmp_path):
    print("checking wake prints 120 ns and 7 dB for a step at 130 ns")
    write_trim(tmp_path)
    wake_file(tmp_path, 1e-4, 0.01 * 10 ** (7 / 20))
    result = run_post(tmp_path, "wake", "--release", "10e-9", "--tone", "2e9", "--emf", "0.02")
    assert result.returncode == 0
    values = figures(result)
    assert list(values) == ["wake_ns", "tone_gain_db"]
    assert 120 <= values["wake_ns"] <= 120.5
    assert values["tone_gain_db"] == pytest.approx(7.0, abs=0.01)


def test_wake_tone_off_the_ac_gain_fails(tmp_path):
    print("checking wake fails when the final tone is 0.5 dB below the AC gain at the kept code")
    write_trim(tmp_path)
    wake_file(tmp_path, 1e-4, 0.01 * 10 ** (6.41 / 20))
    result = run_post(tmp_path, "wake")
    assert result.returncode != 0
    assert "AC S21" in result.stderr
    assert result.stdout == ""


def test_wake_dying_tone_fails(tmp_path):
    print("checking wake fails on a tone that dies")
    write_trim(tmp_path)
    wake_file(tmp_path, 0.02, 1e-4)
    assert run_post(tmp_path, "wake").returncode != 0


@pytest.mark.parametrize("text", [None, " 0 0 \n 1e-11 x \n"])
def test_wake_bad_file_fails(tmp_path, text):
    print(f"checking wake fails on wake.txt {text!r}")
    write_trim(tmp_path)
    if text is not None:
        (tmp_path / "wake.txt").write_text(text)
    assert run_post(tmp_path, "wake").returncode != 0


def test_trim_alone(tmp_path):
    print("checking trim passes a good search and prints no figure")
    write_trim(tmp_path)
    result = run_post(tmp_path, "trim")
    assert result.returncode == 0
    assert result.stdout == ""


@pytest.mark.parametrize("bench", ["trim", "noise", "wake", "sparams", "ground"])
def test_bad_trim_fails_every_bench(tmp_path, bench):
    print(f"checking {bench} fails when the deck kept the wrong code")
    write_trim(tmp_path, code=8)
    result = run_post(tmp_path, bench)
    assert result.returncode != 0
    assert "code 7" in result.stderr


def test_flat_trim_fails(tmp_path):
    print("checking a flat search fails")
    write_trim(tmp_path, table=[(code, -30.0) for code in range(16)], code=0)
    assert run_post(tmp_path, "trim").returncode != 0


def test_unset_run_folder_fails(tmp_path):
    print("checking a missing SIGNOFF_DIR fails")
    write_trim(tmp_path)
    result = run_post(tmp_path, "trim", environment=False)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
