"""Stagger derivation tests."""

import numpy as np
import pytest

from almond_line import network, stagger


def test_staggered_reduces_to_uniform():
    print("comparing equations 2.8 and 2.7 with a stagger of 1")
    freq = np.linspace(0.1e9, 6e9, 60)
    line = stagger.line_for_cutoff(8e9)
    staggered = stagger.staggered_gain(line, line, freq)
    uniform = stagger.uniform_gain(line, freq)
    assert np.abs(staggered) == pytest.approx(np.abs(uniform), rel=1e-9)


def test_lossless_peaking():
    print("checking the lossless unstaggered peak at 3.5 GHz")
    cutoff = 6.5e9
    line = stagger.line_for_cutoff(cutoff, lossy=False)
    low, high = np.abs(stagger.uniform_gain(line, np.array([1e6, 3.5e9])))
    expected = 1 / np.sqrt(1 - (3.5e9 / cutoff) ** 2)
    assert high / low == pytest.approx(expected, rel=1e-6)
    assert expected > 1.18


def test_derived_lines():
    print("deriving the lines and checking Z0 and the stagger")
    values = stagger.derive()
    gate, drain = values["gate"], values["drain"]
    for line in (gate, drain):
        assert line.impedance == pytest.approx(50.0, rel=1e-9)
        assert 1 / (np.pi * np.sqrt(line.inductance * line.capacitance)) == pytest.approx(
            line.cutoff, rel=1e-9)
    assert drain.cutoff / gate.cutoff == pytest.approx(0.7, rel=1e-9)
    assert gate.resistance == pytest.approx(2 * np.pi * 3e9 * gate.inductance / 8, rel=1e-9)
    assert values["ripple_db"] <= 0.4
    print(f"gate {gate.cutoff / 1e9:.2f} GHz, drain {drain.cutoff / 1e9:.2f} GHz")


def test_shared_design_holds_the_stagger_and_the_shares():
    print("checking a shared design keeps the stagger, the share gap and the referred channel")
    vector = (12e9, 0.36, 55.0, 91.0, 15e-12, 38e-12, 0.5, 0.5)
    design, gate_z0, drain_z0 = stagger.shared_design(vector, 0.24)
    cell = network.Design(0, 0, 0, 0, 0, 0, 0, 0)
    gate_node = design.gate_padding + cell.gate_device + cell.gate_wire
    drain_node = design.drain_padding + cell.drain_device + cell.drain_wire
    assert design.gate_padding / gate_node == pytest.approx(0.36)
    assert design.drain_padding / drain_node == pytest.approx(0.60)
    ratio = np.sqrt(design.drain_inductance * drain_node / (design.gate_inductance * gate_node))
    assert 1 / ratio == pytest.approx(stagger.STAGGER)
    assert gate_z0 == pytest.approx(np.sqrt(design.gate_inductance / gate_node))
    assert drain_z0 == pytest.approx(np.sqrt(design.drain_inductance / drain_node))
    channel = stagger.CHANNEL_RESISTANCE * (stagger.CHANNEL_CAPACITANCE / gate_node) ** 2
    assert design.gate_resistance == pytest.approx(stagger.ROUTE_RESISTANCE + channel)
