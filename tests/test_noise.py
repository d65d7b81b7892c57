# Noise figure tests

import numpy as np
import pytest

from almond_line.errors import MeasurementError
from almond_line.noise import BOLTZMANN, density_at, noise_figure_db

SOURCE_NOISE = 4 * BOLTZMANN * 290.0 * 50.0


@pytest.mark.parametrize("ratio, expected", [(1.0, 3.0103), (9.0, 10.0), (0.0, 0.0)])
def test_known_noise_figure(ratio, expected):
    print(f"checking inoise^2 = {ratio:g} x 4kT0(50 ohm) gives {expected} dB")
    assert noise_figure_db(np.sqrt(ratio * SOURCE_NOISE)) == pytest.approx(expected, abs=2e-4)


def test_catches_power_and_temperature_slips():
    print("checking 3.01 dB is not reached at 300 K or with inoise taken as power")
    inoise = np.sqrt(SOURCE_NOISE)
    assert abs(noise_figure_db(inoise, temperature=300.0) - 3.0103) > 0.05
    assert abs(noise_figure_db(np.sqrt(inoise)) - 3.0103) > 1.0


def test_single_point_at_target():
    print("checking a lone 2 GHz point is taken as it is")
    assert density_at(np.array([2e9]), np.array([1.5e-9]), 2e9) == 1.5e-9


def test_bracketing_points_interpolate_power():
    print("checking 2 GHz between 1.9 and 2.1 GHz interpolates the noise power")
    value = density_at(np.array([1.9e9, 2.1e9]), np.array([1e-9, 2e-9]), 2e9)
    assert value == pytest.approx(np.sqrt(2.5e-18))


@pytest.mark.parametrize("freq", [[1.8e9, 1.9e9], [2.1e9, 2.2e9], [2.1e9]])
def test_outside_sweep_fails(freq):
    print(f"checking a sweep {freq} that misses 2 GHz fails")
    with pytest.raises(MeasurementError):
        density_at(np.array(freq), np.ones(len(freq)) * 1e-9, 2e9)


def test_negative_noise_fails():
    print("checking a negative noise density fails")
    with pytest.raises(MeasurementError):
        noise_figure_db(-1e-9)
