# Rollett stability tests

from pathlib import Path

import numpy as np
import pytest

from almond_line.stability import rollett
from almond_line.touchstone import read_s2p

CASES = Path(__file__).parent / "cases"


def matrix(s11, s21, s12, s22):
    return np.array([[[s11, s12], [s21, s22]]], dtype=complex)


@pytest.mark.parametrize("loss_db", [3.0, 6.0, 20.0])
def test_matched_attenuator(loss_db):
    gain = 10 ** (-loss_db / 20)
    expected = (1 + gain ** 4) / (2 * gain ** 2)
    print(f"checking a matched {loss_db:g} dB attenuator gives K = {expected:.5g}, |delta| = {gain ** 2:.4g}")
    k, delta = rollett(matrix(0, gain, gain, 0))
    assert k[0] == pytest.approx(expected, rel=1e-12)
    assert delta[0] == pytest.approx(gain ** 2, rel=1e-12)


def test_attenuator_case_file():
    print("checking the 6 dB attenuator case gives K = 2.125 at every point")
    network = read_s2p(CASES / "attenuator_6db.s2p", 34, 0.1e9, 10e9)
    k, delta = rollett(network.s)
    assert np.allclose(k, 2.125, rtol=1e-9)
    assert np.allclose(delta, 0.25, rtol=1e-9)


def test_lossless_lowpass_case_file():
    print("checking the lossless shunt capacitor gives K = 1 and |delta| = 1")
    network = read_s2p(CASES / "lowpass_3g4.s2p", 34, 0.1e9, 10e9)
    k, delta = rollett(network.s)
    assert np.allclose(k, 1.0, atol=1e-9)
    assert np.allclose(delta, 1.0, atol=1e-9)


def test_feedback_amplifier_has_large_delta():
    print("checking S21 = 10, S12 = 0.2 gives K = 1.25 with |delta| = 2")
    k, delta = rollett(matrix(0, 10, 0.2, 0))
    assert k[0] == pytest.approx(1.25)
    assert delta[0] == pytest.approx(2.0)


def test_mismatched_ports_give_negative_k():
    print("checking S11 = S22 = 0.9, S21 = 2, S12 = 0.1 gives K = -0.61975")
    k, delta = rollett(matrix(0.9, 2, 0.1, 0.9))
    assert k[0] == pytest.approx(-0.61975)
    assert delta[0] == pytest.approx(0.61)


def test_unilateral_point_is_infinite():
    print("checking a unilateral point gives an infinite K, not NaN")
    k, _ = rollett(matrix(0, 2, 0, 0))
    assert np.isposinf(k[0])
