# Model extraction tests

import math

import numpy as np
import pytest

from almond_line import model_fit
from almond_line.errors import MeasurementError
from almond_line.model_bench import core_instance, fill, held_sources

CORE = """* core
.subckt da_core G1 G2 G3 G4 D1 D2 D3 D4 GT DT VGB VCAS IG IC PD PDB VSS
X1 G1 VSS sky130_fd_pr__cap_mim_m3_1 l=5.84 w=5.84
X2 VSS G2 sky130_fd_pr__cap_mim_m3_1 l=5.84 w=5.84
X3 G3 VSS sky130_fd_pr__cap_mim_m3_1 l=5.84 w=5.84
X4 G4 VSS sky130_fd_pr__cap_mim_m3_1 l=5.84 w=5.84
X5 D1 VSS sky130_fd_pr__cap_mim_m3_1 l=13.46 w=13.46
X6 D2 VSS sky130_fd_pr__cap_mim_m3_1 l=13.46 w=13.46
X7 D3 VSS sky130_fd_pr__cap_mim_m3_1 l=13.46 w=13.46
X8 D4 VSS sky130_fd_pr__cap_mim_m3_1 l=13.46 w=13.46
Cw0 G1 VSS 2e-14
Cw1 VSS G1 5f
Cw2 G1 D1 1e-15
Cw3 D1 VSS 4.5e-14
.ends
"""


def test_pad_sizes_and_wires():
    print("checking pad sizes and wiring read from a core netlist")
    pads = model_fit.pad_sizes(CORE)
    assert pads == {"gate_pad_w": "5.84", "gate_pad_l": "5.84",
                    "drain_pad_w": "13.46", "drain_pad_l": "13.46"}
    wires = model_fit.wire_caps(CORE, ("G1", "D1", "G2"))
    assert wires["G1"] == pytest.approx(25e-15)
    assert wires["D1"] == pytest.approx(45e-15)
    assert wires["G2"] == 0.0


def test_unequal_pads_fail():
    print("checking a gate node with a different pad is refused")
    with pytest.raises(MeasurementError):
        model_fit.pad_sizes(CORE.replace("X3 G3 VSS sky130_fd_pr__cap_mim_m3_1 l=5.84 w=5.84",
                                         "X3 G3 VSS sky130_fd_pr__cap_mim_m3_1 l=5.84 w=11.68"))


def test_garbled_netlist_fails():
    print("checking a missing subcircuit, a garbled pad and a garbled capacitor fail")
    with pytest.raises(MeasurementError):
        model_fit.pad_sizes(CORE.replace("da_core", "other_core"))
    with pytest.raises(MeasurementError):
        model_fit.pad_sizes(CORE.replace("w=13.46", "w=x", 1))
    with pytest.raises(MeasurementError):
        model_fit.wire_caps(CORE.replace("4.5e-14", "4.5q-14"), ("D1",))
    with pytest.raises(MeasurementError):
        model_fit.wire_caps(CORE.replace(".ends", ""), ("D1",))


def test_design_parameters(tmp_path):
    print("checking the line inductance and series resistance read from SPICE files")
    top = tmp_path / "top.spice"
    top.write_text("* top\n.param lg=1.868n ld=2.548n\n")
    assert model_fit.read_param(top, "lg") == pytest.approx(1.868e-9)
    assert model_fit.read_param(top, "ld") == pytest.approx(2.548e-9)
    with pytest.raises(MeasurementError):
        model_fit.read_param(top, "lx")
    inductor = tmp_path / "inductor.spice"
    inductor.write_text(".subckt line_inductor A B l=1n\nL1 A mid {l}\nR1 mid B {2.35619449e9*l}\n.ends\n")
    assert model_fit.read_series_resistance(inductor) == pytest.approx(2.35619449e9)
    inductor.write_text(".subckt line_inductor A B l=1n\nL1 A B {l}\n.ends\n")
    with pytest.raises(MeasurementError):
        model_fit.read_series_resistance(inductor)


def cell_matrix(frequency, gm, tau, cgs, cgd, cds, gds):
    omega = 2 * math.pi * frequency
    matrix = np.zeros((12, 12), dtype=complex)
    matrix[0, 0] = 1j * omega * (cgs + cgd)
    matrix[0, 5] = -1j * omega * cgd
    matrix[5, 0] = gm / (1 + 1j * omega * tau) - 1j * omega * cgd
    matrix[5, 5] = gds + 1j * omega * (cds + cgd)
    return matrix


def test_cell_parameters():
    print("checking a cell of 19 mS with a 17 ps lag is read back from its admittances")
    matrix = cell_matrix(2e9, 19e-3, 17e-12, 300e-15, 2e-15, 500e-15, 40e-6)
    cell = model_fit.cell_parameters(matrix, 2e9)
    assert cell["gm"] == pytest.approx(19e-3, rel=1e-9)
    assert cell["tau_cell"] == pytest.approx(17e-12, rel=1e-9)
    assert cell["cgd"] == pytest.approx(2e-15, rel=1e-9)
    assert cell["c_gate_node"] == pytest.approx(300e-15, rel=1e-9)
    assert cell["c_drain_node"] == pytest.approx(500e-15, rel=1e-9)
    assert cell["gds"] == pytest.approx(40e-6, rel=1e-9)


def test_cell_with_a_lead_fails():
    print("checking a transconductance that leads is refused")
    matrix = cell_matrix(2e9, 19e-3, -17e-12, 300e-15, 2e-15, 500e-15, 40e-6)
    with pytest.raises(MeasurementError):
        model_fit.cell_parameters(matrix, 2e9)


def test_at_frequency():
    print("checking interpolation between sweep points and a frequency outside the sweep")
    freq = np.array([1e9, 3e9])
    matrix = np.stack([np.full((2, 2), 1 + 1j), np.full((2, 2), 3 + 5j)])
    assert model_fit.at_frequency(freq, matrix, 2e9)[0, 1] == pytest.approx(2 + 3j)
    with pytest.raises(MeasurementError):
        model_fit.at_frequency(freq, matrix, 4e9)


def termination(freq, resistance, capacitance, conductance, wire):
    omega = 2 * math.pi * freq
    return 1j * omega * wire + 1 / (resistance + 1 / (conductance + 1j * omega * capacitance))


def test_termination_fit():
    print("checking 63 ohm into 16 pF and 4.5 mS is read back from the gate end")
    freq = np.logspace(6, 9.6, 30)
    fit = model_fit.fit_termination(freq, termination(freq, 63, 16e-12, 4.5e-3, 7e-15), 7e-15)
    assert fit["r"] == pytest.approx(63, rel=1e-3)
    assert fit["c"] == pytest.approx(16e-12, rel=1e-3)
    assert fit["g"] == pytest.approx(4.5e-3, rel=1e-3)


def test_termination_without_shunt():
    print("checking 64 ohm into a 40 pF block is read back from the drain end")
    freq = np.logspace(6, 9.6, 30)
    fit = model_fit.fit_termination(freq, termination(freq, 64, 40e-12, 0.0, 7e-15), 7e-15,
                                    shunt_conductance=False)
    assert fit["r"] == pytest.approx(64, rel=1e-3)
    assert fit["c"] == pytest.approx(40e-12, rel=1e-3)


def test_termination_misfit_fails():
    print("checking a termination with an inductor in it is refused")
    freq = np.logspace(6, 9.6, 30)
    admittance = 1 / (63 + 1j * 2 * math.pi * freq * 5e-9 + 1 / (1j * 2 * math.pi * freq * 16e-12))
    with pytest.raises(MeasurementError):
        model_fit.fit_termination(freq, admittance, 0.0, shunt_conductance=False)


def test_law_fit():
    print("checking a cell law is read back from its own transfer curve")
    truth = dict(i_spec=3.9e-3, v_th=0.78, v_slope=0.105, i_max=17.5e-3)
    offsets = np.arange(-0.45, 0.4501, 0.005)
    bias = 0.767
    currents = model_fit.law_current(bias + offsets, **truth)
    current = float(model_fit.law_current(bias, **truth))
    step = 1e-6
    gm = float((model_fit.law_current(bias + step, **truth)
                - model_fit.law_current(bias - step, **truth)) / (2 * step))
    fit = model_fit.fit_law(offsets, currents, bias, current, gm)
    assert fit["error"] < 1e-3
    assert fit["v_slope"] == pytest.approx(truth["v_slope"], rel=0.02)
    assert fit["i_max"] == pytest.approx(truth["i_max"], rel=0.02)
    law = {name: fit[name] for name in truth}
    assert float(model_fit.law_current(bias, **law)) == pytest.approx(current, rel=1e-6)


def test_law_needs_a_wide_sweep():
    print("checking a transfer curve of +/-0.1 V is refused")
    offsets = np.arange(-0.1, 0.1001, 0.005)
    with pytest.raises(MeasurementError):
        model_fit.fit_law(offsets, 1e-3 + 0.02 * offsets, 0.77, 1e-3, 0.02)


def test_settling_time():
    print("checking an RC of 20 ns settles to 1 % in 92 ns, after an overshoot")
    time = np.arange(0, 1e-6, 0.5e-9)
    start = 10e-9
    elapsed = np.clip(time - start, 0, None)
    value = 0.77 * (1 - np.exp(-elapsed / 20e-9))
    settle, final = model_fit.settling_time(time, value, start)
    assert settle == pytest.approx(20e-9 * math.log(100), abs=1e-9)
    assert final == pytest.approx(0.77, rel=1e-6)
    value = np.where((time > 40e-9) & (time < 60e-9), 1.4, value)
    settle, _ = model_fit.settling_time(time, value, start)
    assert settle == pytest.approx(20e-9 * math.log(100), abs=1e-9)
    value = np.where((time > 140e-9) & (time < 160e-9), 1.4, value)
    settle, _ = model_fit.settling_time(time, value, start)
    assert settle == pytest.approx(150e-9, abs=1e-9)


def test_settling_record_too_short_fails():
    print("checking a record that ends before it settles is refused")
    time = np.arange(0, 100e-9, 0.5e-9)
    value = 0.77 * (1 - np.exp(-time / 200e-9))
    with pytest.raises(MeasurementError):
        model_fit.settling_time(time, value, 10e-9)


def test_settling_still_drifting_fails():
    print("checking a record that still creeps 0.25 % over its final 50 ns is refused")
    time = np.arange(0, 400e-9, 0.5e-9)
    elapsed = np.clip(time - 10e-9, 0, None)
    value = 0.77 * (1 - np.exp(-elapsed / 20e-9)) * (1 + 0.02 * time / 400e-9)
    with pytest.raises(MeasurementError, match="drifts"):
        model_fit.settling_time(time, value, 10e-9)


def test_settling_fit_round_trip():
    print("checking the stage time constant is found from the chain's settling time")
    target = model_fit.chain_settling(20e-9, 3e-9)
    assert model_fit.fit_settling(target, 3e-9) == pytest.approx(20e-9, rel=1e-3)
    assert model_fit.chain_settling(40e-9, 3e-9) > 1.9 * target


def test_fundamental():
    print("checking a 0.3 V tone with a DC offset and a harmonic reads 0.3 V")
    time = np.arange(0, 20e-9 + 1e-13, 2e-12)
    value = 1.8 + 0.3 * np.sin(2 * math.pi * 2e9 * time + 0.7) \
        + 0.05 * np.sin(2 * math.pi * 4e9 * time)
    assert model_fit.fundamental(time, value, 2e9, 10) == pytest.approx(0.3, rel=1e-3)


def test_fundamental_needs_uniform_samples():
    print("checking a record with uneven steps is refused")
    time = np.cumsum(np.r_[0, np.tile([1e-12, 3e-12], 5000)])
    with pytest.raises(MeasurementError):
        model_fit.fundamental(time, np.sin(2 * math.pi * 2e9 * time), 2e9, 10)


def test_available_power():
    print("checking 0.2 V of EMF behind 50 ohm is 0 dBm available")
    assert model_fit.available_dbm(0.2) == pytest.approx(10 * math.log10(0.1), abs=1e-9)
    assert model_fit.amplitude_for(model_fit.available_dbm(0.2)) == pytest.approx(0.2)


def test_compression_point():
    print("checking the 1 dB point is interpolated between levels")
    levels = [-30, -10, -5, 0, 5]
    gains = [7.0, 6.9, 6.5, 5.5, 3.0]
    assert model_fit.compression_point(levels, gains) == pytest.approx(-2.5)


def test_compression_after_expansion():
    print("checking gain expansion ahead of compression is not taken as the 1 dB point")
    levels = [-30, -10, -5, 0, 5]
    gains = [7.0, 7.4, 7.2, 6.5, 5.0]
    assert model_fit.compression_point(levels, gains) == pytest.approx(5 / 3)


def test_compression_above_sweep_fails():
    print("checking a sweep that never compresses by 1 dB fails")
    with pytest.raises(MeasurementError):
        model_fit.compression_point([-30, -10, 0], [7.0, 6.9, 6.5])
    with pytest.raises(MeasurementError):
        model_fit.compression_point([-30, 0, -10], [7.0, 5.0, 6.9])


def test_run_files(tmp_path):
    print("checking the operating point and code table, whole and garbled")
    point = tmp_path / "operating_point.txt"
    point.write_text("code 8\ns21_2g_db 6.78\nsupply_current 0.0067\nvgb 0.767\nvcas 1.1\n")
    assert model_fit.read_values(point)["vgb"] == pytest.approx(0.767)
    point.write_text("code 8\ns21_2g_db 6.78\nsupply_current 0.0067\nvgb\nvcas 1.1\n")
    with pytest.raises(MeasurementError):
        model_fit.read_values(point)
    point.write_text("code 8\ns21_2g_db 6.78\nsupply_current 0.0067\nvcas 1.1\n")
    with pytest.raises(MeasurementError):
        model_fit.read_values(point)
    codes = tmp_path / "bias_codes.txt"
    codes.write_text("".join(f"{code} {0.73 + 0.005 * code}\n" for code in range(16)))
    assert model_fit.read_code_table(codes)[15] == pytest.approx(0.805)
    codes.write_text("".join(f"{code} {0.73 + 0.005 * code}\n" for code in range(15)))
    with pytest.raises(MeasurementError):
        model_fit.read_code_table(codes)
    with pytest.raises(MeasurementError):
        model_fit.read_code_table(tmp_path / "missing.txt")


def test_printed_bias(tmp_path):
    print("checking the bias that ngspice prints is read whole, and refused garbled or short")
    names = ("vgb", "vcas", "pdb")
    path = tmp_path / "bias.txt"
    path.write_text("vgb = 7.901754321987e-01\nvcas = 1.006951234567e+00\npdb = 1.9e+00\n")
    values = model_fit.read_printed(path, names)
    assert values == {"vgb": pytest.approx(0.7901754321987, abs=1e-13),
                      "vcas": pytest.approx(1.006951234567), "pdb": pytest.approx(1.9)}
    for text in ("vgb = 0.79\nvcas = 1.0\n", "vgb = 0.79\nvcas = x\npdb = 1.9\n",
                 "vgb = 0.79\nvgb = 0.79\nvcas = 1.0\npdb = 1.9\n",
                 "vgb 0.79\nvcas = 1.0\npdb = 1.9\n"):
        path.write_text(text)
        with pytest.raises(MeasurementError):
            model_fit.read_printed(path, names)
    with pytest.raises(MeasurementError):
        model_fit.read_printed(tmp_path / "missing.txt", names)


@pytest.mark.parametrize("ports", ["g1 g2 g3 g4 d1 d2 d3 d4 gt dt vgb vcas pd pdb 0",
                                   "g1 g2 g3 g4 d1 d2 d3 d4 gt dt vgb vcas ig ic pd pdb 0"])
def test_core_nodes_follow_the_fixture(ports):
    print(f"checking the first cell's deck holds every core node of '{ports}' but g1 and d1")
    deck = f"title\nXREF vdd 0 pd pdb vbp bias_ref\nXCORE {ports} da_core\nLg1 vgb g1 1\n"
    line, nodes = core_instance(deck)
    assert line == f"XCORE {ports} da_core"
    assert nodes == ports.split()[:-1]
    held = held_sources({node: "0.5" for node in nodes}).splitlines()
    assert len(held) == len(nodes) - 2
    assert "Vheld_vgb vgb 0 dc 0.5" in held
    assert not any(" g1 " in line or " d1 " in line for line in held)


@pytest.mark.parametrize("deck", ["title\nV1 a 0 1\n",
                                  "XCORE g1 d1 0 da_core\nXCORE g1 d1 0 da_core\n",
                                  "XCORE g2 d2 0 da_core\n"])
def test_core_without_one_sweepable_instance_fails(deck):
    print("checking a fixture with no core, two cores or no first cell is refused")
    with pytest.raises(MeasurementError):
        core_instance(deck)


def test_deck_placeholders(tmp_path):
    print("checking a deck template with an unfilled placeholder is refused")
    template = tmp_path / "deck.spice"
    template.write_text("title\n.include @header@\nV1 a 0 @level@\n")
    assert "V1 a 0 1.8" in fill(template, {"header": "h.spice", "level": 1.8})
    with pytest.raises(MeasurementError):
        fill(template, {"header": "h.spice"})


def drain_sweeps(lambda_0, lambda_1, i_max, levels):
    drops = np.arange(0, 1.0001, 0.05)
    return [(drops, level * (1 - (lambda_0 + lambda_1 * (level / i_max) ** 2) * drops))
            for level in levels]


def test_drain_fit():
    print("checking the drain's pull of 0.04 /V plus 0.18 /V at the ceiling is read back")
    i_max, bias = 17.5e-3, 1.5e-3
    gds = bias * (0.04 + 0.18 * (bias / i_max) ** 2)
    fit = model_fit.fit_drain(drain_sweeps(0.04, 0.18, i_max, (bias, 6e-3, 11e-3, 14e-3)),
                              bias, gds, i_max)
    assert fit["lambda_0"] == pytest.approx(0.04, rel=1e-6)
    assert fit["lambda_1"] == pytest.approx(0.18, rel=1e-6)
    assert fit["error"] < 1e-9
    doubled = model_fit.fit_drain(drain_sweeps(0.04, 0.36, i_max, (bias, 6e-3, 11e-3, 14e-3)),
                                  bias, gds, i_max)
    assert doubled["lambda_1"] > 1.9 * fit["lambda_1"]


def test_drain_sweep_not_from_vdd_fails():
    print("checking a drain sweep that does not start at VDD is refused")
    drops, currents = drain_sweeps(0.04, 0.18, 17.5e-3, (1.5e-3,))[0]
    with pytest.raises(MeasurementError):
        model_fit.fit_drain([(drops + 0.1, currents)], 1.5e-3, 60e-6, 17.5e-3)
    with pytest.raises(MeasurementError):
        model_fit.fit_drain([(drops[:3], currents[:3])], 1.5e-3, 60e-6, 17.5e-3)


def test_printed_figure(tmp_path):
    print("checking a figure printed once is read, and a missing or repeated one fails")
    from almond_line.model_bench import printed

    log = tmp_path / "command.log"
    log.write_text("model: fitting\ncode = 8\np1db_in_dbm = 0.41\n")
    assert printed(log, "p1db_in_dbm") == pytest.approx(0.41)
    with pytest.raises(MeasurementError):
        printed(log, "s21_error_db")
    log.write_text("p1db_in_dbm = 0.41\np1db_in_dbm = 0.52\n")
    with pytest.raises(MeasurementError):
        printed(log, "p1db_in_dbm")
    log.write_text("p1db_in_dbm = nan\n")
    with pytest.raises(MeasurementError):
        printed(log, "p1db_in_dbm")
