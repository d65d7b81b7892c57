# Line padding tests

from pathlib import Path

import pytest

from almond_line import padding
from almond_line.errors import MeasurementError

SCHEMATIC = Path(__file__).parent.parent / "circuit" / "da_core.spice"

CORE = """* core
.subckt da_core G1 G2 G3 G4 D1 D2 D3 D4 GT DT VGB VCAS IG IC PD PDB VSS
XB1 M1 G1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2
XT1 D1 VCAS M1 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2
XB2 VSS G2 M2 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2
XT2 M2 VCAS D2 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2
XCG1 G1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.77 l=3.77
XCG2 VSS G2 sky130_fd_pr__cap_mim_m3_1 w=3.77 l=3.77
XCG3 G3 VSS sky130_fd_pr__cap_mim_m3_1 w=3.77 l=3.77
XCG4 G4 VSS sky130_fd_pr__cap_mim_m3_1 w=3.77 l=3.77
XCD1 D1 VSS sky130_fd_pr__cap_mim_m3_1 w=12.42 l=12.42
XCD2 D2 VSS sky130_fd_pr__cap_mim_m3_1 w=12.42 l=12.42
XCD3 D3 VSS sky130_fd_pr__cap_mim_m3_1 w=12.42
+ l=12.42
XCD4 D4 VSS sky130_fd_pr__cap_mim_m3_1 w=12.42 l=12.42
XRG1 GT VGB VSS sky130_fd_pr__res_high_po w=5.73 l=3.15
XRG2 VGB GT VSS sky130_fd_pr__res_high_po_5p73 l=3.15
XRD1 DT DTB VSS sky130_fd_pr__res_high_po w=5.73 l=3.2
XCT1 DTB VSS sky130_fd_pr__cap_mim_m3_1 w=61.8 l=61.8
.ends da_core
"""


def faults(text, extracted=False):
    return padding.line_faults(text, extracted)[2]


def test_specified_padding_passes():
    print("checking a core padded with MIM and terminated in res_high_po has no fault")
    assert padding.line_faults(CORE) == (8, 3, [])


def test_schematic_core_is_padded_as_specified():
    print(f"checking the line pads and terminations of {SCHEMATIC}")
    assert faults(SCHEMATIC.read_text()) == []


def test_nfet_drain_pad_fails():
    print("checking a thick-oxide nfet capacitor on a drain node is refused")
    text = CORE.replace("XCD2 D2 VSS sky130_fd_pr__cap_mim_m3_1 w=12.42 l=12.42",
                        "XCD2 VSS D2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=4 w=27.2 nf=2")
    found = faults(text)
    assert len(found) == 2
    assert found[0].startswith("D2: XCD2 VSS D2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5")
    assert found[1] == "D2: no sky130_fd_pr__cap_mim_m3_1 pad"


def test_nfet_beside_a_mim_pad_fails():
    print("checking an extra nfet capacitor beside a MIM pad is refused")
    text = CORE.replace("XRG1 ", "XCX G3 VSS VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=4\nXRG1 ")
    assert faults(text) == [
        "G3: XCX G3 VSS VSS VSS sky130_fd_pr__nfet_01v8 is not a sky130_fd_pr__cap_mim_m3_1 pad to VSS"]


def test_pad_to_another_node_fails():
    print("checking a MIM between a drain node and VCAS is not a pad")
    text = CORE.replace("XCD4 D4 VSS", "XCD4 D4 VCAS")
    assert faults(text) == [
        "D4: XCD4 D4 VCAS sky130_fd_pr__cap_mim_m3_1 is not a sky130_fd_pr__cap_mim_m3_1 pad to VSS",
        "D4: no sky130_fd_pr__cap_mim_m3_1 pad"]


def test_other_termination_fails():
    print("checking a res_xhigh_po termination and a missing one are refused")
    text = CORE.replace("XRD1 DT DTB VSS sky130_fd_pr__res_high_po w=5.73 l=3.2",
                        "XRD1 DT DTB VSS sky130_fd_pr__res_xhigh_po w=5.73 l=3.2")
    assert faults(text) == [
        "DT: XRD1 DT DTB VSS sky130_fd_pr__res_xhigh_po is not a res_high_po termination",
        "DT: no res_high_po termination"]
    text = CORE.replace("XRD1 DT DTB VSS sky130_fd_pr__res_high_po w=5.73 l=3.2\n", "")
    assert faults(text) == ["DT: no res_high_po termination"]


def test_ideal_capacitor_only_in_an_extraction():
    print("checking an ideal capacitor on a gate node is a fault in a schematic, wiring in an extraction")
    text = CORE.replace("XRG1 ", "C0 G1 VSS 2.1e-14\nC1 D3 GT 1f\nXRG1 ")
    assert faults(text) == [
        "G1: C0 G1 VSS 2.1e-14 is not a sky130_fd_pr__cap_mim_m3_1 pad to VSS",
        "D3: C1 D3 GT 1f is not a sky130_fd_pr__cap_mim_m3_1 pad to VSS",
        "GT: C1 D3 GT 1f is not a res_high_po termination"]
    assert faults(text, extracted=True) == []


def test_cell_device_on_the_wrong_terminal_fails():
    print("checking a transistor with its drain on a gate node is not a gain cell")
    text = CORE.replace("XB1 M1 G1 VSS VSS", "XB1 G1 VCAS VSS VSS")
    assert faults(text) == [
        "G1: XB1 G1 VCAS VSS VSS sky130_fd_pr__nfet_01v8 is not a sky130_fd_pr__cap_mim_m3_1 pad to VSS"]


def test_garbled_netlist_fails():
    print("checking a missing subcircuit, a missing .ends and a garbled instance fail")
    with pytest.raises(MeasurementError):
        padding.line_faults(CORE.replace("da_core", "other_core"))
    with pytest.raises(MeasurementError):
        padding.line_faults(CORE.replace(".ends da_core", ""))
    with pytest.raises(MeasurementError):
        padding.line_faults(CORE.replace("XRG1 GT VGB VSS sky130_fd_pr__res_high_po w=5.73 l=3.15",
                                         "XRG1 w=5.73"))
    with pytest.raises(MeasurementError):
        padding.line_faults(CORE.replace("XRG1 ", "Z1 G1 VSS 1\nXRG1 "))


def test_command_prints_figures_and_fails_on_a_missing_file(tmp_path, capsys):
    print("checking the command prints its figures, and exits 1 on a missing netlist")
    netlist = tmp_path / "core.spice"
    netlist.write_text(CORE.replace("XCD1 D1 VSS sky130_fd_pr__cap_mim_m3_1", "XCD1 D1 VSS sky130_fd_pr__cap_mim_m3_2"))
    assert padding.main([str(netlist)]) == 0
    assert capsys.readouterr().out.splitlines()[-3:] == ["line_pads = 7", "line_terminations = 3",
                                                         "line_faults = 2"]
    assert padding.main([str(tmp_path / "missing.spice")]) == 1
    assert "line_faults" not in capsys.readouterr().out
