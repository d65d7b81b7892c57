# Nodal model tests

from dataclasses import replace

import numpy as np
import pytest

from almond_line import network, stagger

CORE = network.Design(
    gate_inductance=1.835e-9, drain_inductance=2.511e-9, gate_padding=110e-15,
    drain_padding=408e-15, gate_termination=61.3, drain_termination=60.7,
    gate_decap=10.8e-12, drain_block=27.5e-12, gm=20e-3)


def test_passive_core_is_reciprocal():
    print("checking S21 = S12 with the cells off")
    s = network.sparameters(replace(CORE, gm=0.0), [0.5e9, 2e9, 5e9])
    assert np.allclose(s[:, 1, 0], s[:, 0, 1], rtol=1e-9, atol=1e-15)


def test_gain_is_linear_in_gm():
    print("doubling gm must double S21")
    single = network.sparameters(CORE, 2e9)[0, 1, 0]
    double = network.sparameters(replace(CORE, gm=2 * CORE.gm), 2e9)[0, 1, 0]
    assert abs(double) / abs(single) == pytest.approx(2.0, rel=1e-9)


def test_short_lines_give_the_resistive_gain():
    print("short lines and large decaps: S21 = 2 N gm (RD || 50) RG / (RG + 50)")
    short = network.Design(
        gate_inductance=1e-15, drain_inductance=1e-15, gate_padding=0, drain_padding=0,
        gate_termination=50.0, drain_termination=50.0, gate_decap=1.0, drain_block=1.0,
        gm=10e-3, gate_device=0, drain_device=0, gate_wire=0, drain_wire=0, end_wire=0,
        replica_resistance=1e9, output_resistance=1e12, cascode_pole=1e15)
    s21 = network.sparameters(short, 1e9)[0, 1, 0]
    assert abs(s21) == pytest.approx(2 * 4 * 10e-3 * 25.0 * 0.5, rel=0.03)


def test_termination_scale():
    print("res_high_po scale at typical and at the high corner at 27 C")
    assert network.termination_scale(0, 27.0) == pytest.approx(1.0)
    body = 1 + 0.514e-3 * (27 - 30) + 0.122e-5 * (27 - 30) ** 2
    head = network.HEAD_SHARE
    expected = (head * 1.125 + (1 - head) * (1 + 45.0 / 325.0) * body) / (head + (1 - head) * body)
    assert network.termination_scale(1, 27.0) == pytest.approx(expected, rel=1e-9)
    assert network.termination_scale(1, 85.0) > network.termination_scale(1, -40.0)


def test_trim_reaches_the_target():
    print("trimming gm to 7 dB at 2 GHz at the passives-high corner")
    corner = network.CORNERS[3]
    trimmed = network.trim_gm(network.at_corner(CORE, corner))
    level = 20 * np.log10(abs(network.sparameters(trimmed, 2e9)[0, 1, 0]))
    assert level == pytest.approx(7.0, abs=1e-3)
    assert trimmed.gate_termination == pytest.approx(CORE.gate_termination * corner.resistor)


@pytest.mark.parametrize("field,value", [("gate_termination", -61.3), ("drain_block", 0.0),
                                          ("gate_padding", float("nan"))])
def test_bad_values_fail(field, value):
    print(f"{field} = {value} must fail")
    with pytest.raises(ValueError):
        network.sparameters(replace(CORE, **{field: value}), 2e9)


def test_bad_frequency_fails():
    print("a zero frequency must fail")
    with pytest.raises(ValueError):
        network.sparameters(CORE, [0.0, 2e9])


def test_kit_sizes():
    print("MIM side and res_high_po length for known values")
    assert stagger.mim_side(2e-15 * 10.15 ** 2) == pytest.approx(10.0, rel=1e-9)
    assert stagger.mim_side(2 * 2e-15 * 50.15 ** 2, plates=2) == pytest.approx(50.0, rel=1e-9)
    each = 345.8312 / (5.73 + 0.1558) + 325.0 * (3.0 + 0.247) / 5.73
    assert stagger.high_po_length(each / 4) == pytest.approx(3.0, rel=1e-9)


def test_gate_resistance_filters_the_cell_drive():
    print("short lines with 200 ohm into 1 pF at each gate: the cells see the RC divider")
    short = network.Design(
        gate_inductance=1e-15, drain_inductance=1e-15, gate_padding=0, drain_padding=0,
        gate_termination=50.0, drain_termination=50.0, gate_decap=1.0, drain_block=1.0,
        gm=10e-3, gate_device=1e-12, drain_device=0, gate_wire=0, drain_wire=0, end_wire=0,
        replica_resistance=1e9, output_resistance=1e12, cascode_pole=1e15, gate_resistance=200.0)
    freq = 1e9
    omega = 2 * np.pi * freq
    cell = short.gate_resistance + 1 / (1j * omega * short.gate_device)
    gate_load = 1 / (4 / cell + 1 / short.gate_termination)
    gate = gate_load / (50.0 + gate_load)
    drive = gate / (1 + 1j * omega * short.gate_resistance * short.gate_device)
    expected = 2 * 4 * short.gm * 25.0 * abs(drive)
    s21 = abs(network.sparameters(short, freq)[0, 1, 0])
    assert s21 == pytest.approx(expected, rel=0.05)
    plain = abs(network.sparameters(replace(short, gate_resistance=0.0), freq)[0, 1, 0])
    assert s21 < 0.8 * plain
