# Band and worst-case pick tests

from pathlib import Path

import numpy as np
import pytest

from almond_line.errors import MeasurementError
from almond_line.picks import highest, lowest, ripple, sparams_figures
from almond_line.touchstone import read_s2p

CASES = Path(__file__).parent / "cases"
FREQ = np.array([0.3, 0.5, 1.0, 2.0, 3.0, 3.5, 4.0]) * 1e9
VALUES = np.array([-9.0, 7.4, 6.1, 7.9, 6.6, 5.8, 1.0])


def orders():
    yield "forward", FREQ, VALUES
    yield "reversed", FREQ[::-1], VALUES[::-1]


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_band_picks_both_orders(order):
    print(f"checking min, max and ripple over 0.5 to 3.5 GHz fed {order}")
    freq, values = dict((name, (f, v)) for name, f, v in orders())[order]
    assert lowest(freq, values, 0.5e9, 3.5e9) == (5.8, 3.5e9)
    assert highest(freq, values, 0.5e9, 3.5e9) == (7.9, 2.0e9)
    assert ripple(freq, values, 0.5e9, 3.5e9) == pytest.approx(2.1)


def test_band_edges_are_inclusive():
    print("checking points at exactly 0.5 and 3.5 GHz count and 0.3 and 4 GHz do not")
    assert lowest(FREQ, VALUES, 0.5e9, 3.5e9)[1] == 3.5e9
    assert highest(FREQ, -VALUES, 0.5e9, 3.5e9) == (-5.8, 3.5e9)
    assert highest(FREQ, VALUES, 0.5e9, 3.0e9) == (7.9, 2.0e9)
    assert lowest(FREQ, VALUES, 0.4e9, 3.4e9) == (6.1, 1.0e9)


@pytest.mark.parametrize("reverse", [False, True])
def test_tie_goes_to_lowest_frequency(reverse):
    print(f"checking a tied minimum reports the lower frequency (reversed={reverse})")
    freq = np.array([1e9, 2e9, 3e9])
    values = np.array([6.0, 5.0, 5.0])
    if reverse:
        freq, values = freq[::-1], values[::-1]
    assert lowest(freq, values, 0.5e9, 3.5e9) == (5.0, 2e9)


def test_empty_band_fails():
    print("checking a band with fewer than two points fails")
    with pytest.raises(MeasurementError):
        lowest(FREQ, VALUES, 3.6e9, 3.9e9)


def test_nan_in_band_fails():
    print("checking a NaN inside the band fails")
    values = VALUES.copy()
    values[3] = np.nan
    with pytest.raises(MeasurementError):
        lowest(FREQ, values, 0.5e9, 3.5e9)


def synthetic_sparams():
    freq = np.linspace(0.1e9, 10e9, 100)
    s = np.zeros((100, 2, 2), dtype=complex)
    s[:, 1, 0] = 2.0 + 0.3 * np.sin(freq / 1.3e9)
    s[:, 0, 0] = 0.2 + 0.1 * np.cos(freq / 0.9e9)
    s[:, 1, 1] = 0.25 + 0.08 * np.sin(freq / 0.7e9)
    s[:, 0, 1] = 0.02 + 0.015 * np.cos(freq / 2.1e9)
    return freq, s


def test_every_figure_same_both_orders():
    print("checking every sparams figure is the same with the sweep reversed")
    freq, s = synthetic_sparams()
    forward = sparams_figures(freq, s)
    backward = sparams_figures(freq[::-1], s[::-1])
    assert forward == backward
    inside = (freq >= 0.5e9) & (freq <= 3.5e9)
    s21_db = 20 * np.log10(np.abs(s[inside, 1, 0]))
    assert forward["s21_min_db"] == pytest.approx(s21_db.min())
    assert forward["s21_ripple_db"] == pytest.approx(s21_db.max() - s21_db.min())
    assert forward["s11_max_db"] == pytest.approx(20 * np.log10(np.abs(s[inside, 0, 0])).max())
    assert forward["s22_max_db"] == pytest.approx(20 * np.log10(np.abs(s[inside, 1, 1])).max())


def test_lowpass_minus_3db_point():
    print("checking the shunt capacitor case reads -3.01 dB at its 3.4 GHz corner")
    network = read_s2p(CASES / "lowpass_3g4.s2p", 34, 0.1e9, 10e9)
    figures = sparams_figures(network.f, network.s)
    assert figures["s21_min_db"] == pytest.approx(-10 * np.log10(2), abs=1e-6)
    assert figures["s21_min_ghz"] == pytest.approx(3.4)
    assert figures["s21_max_ghz"] == pytest.approx(0.7)
    assert figures["k_min"] == pytest.approx(1.0, abs=1e-9)
    assert figures["delta_max"] == pytest.approx(1.0, abs=1e-9)


def test_attenuator_figures():
    print("checking the 6 dB attenuator gives S21 = -6.02 dB flat and K = 2.125")
    network = read_s2p(CASES / "attenuator_6db.s2p", 34, 0.1e9, 10e9)
    figures = sparams_figures(network.f, network.s)
    assert figures["s21_min_db"] == pytest.approx(20 * np.log10(0.5))
    assert figures["s21_ripple_db"] == pytest.approx(0.0, abs=1e-12)
    assert figures["k_min"] == pytest.approx(2.125)
    assert figures["delta_max"] == pytest.approx(0.25)
