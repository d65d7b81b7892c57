# Merged extraction tests

from pathlib import Path

import pytest

from almond_line import extraction
from almond_line.errors import MeasurementError

CASES = Path(__file__).parent / "cases"
FLAT = CASES / "extraction_flat.spice"
SCHEMATIC = CASES / "extraction_schematic.spice"
PORTS = ["IN", "BIAS", "OUT", "VSS"]


def convert(text=None, ports=PORTS, form=extraction.MULTIPLIER):
    text = FLAT.read_text() if text is None else text
    return extraction.convert(text, "flat.spice", "cascode", ports, form)


def by_name(devices):
    return {device.name: device for device in devices}


def test_fingers_become_copies_of_one_finger():
    print("checking three fingers of each cascode device become one finger with m=3 and mult=3")
    devices, merged, _ = convert()
    assert len(devices) == 11
    assert len(merged) == 6
    bottom, top = by_name(merged)["X0"], by_name(merged)["X3"]
    assert bottom.nodes == ["mid", "IN", "VSS", "VSS"]
    assert top.nodes == ["OUT", "BIAS", "mid", "VSS"]
    for device in (bottom, top):
        assert device.parameters["w"] == pytest.approx(2)
        assert device.parameters["l"] == pytest.approx(0.15)
        assert device.parameters["m"] == 3
        assert device.parameters["mult"] == 3
        assert "nf" not in device.parameters


def test_fingers_become_one_device_of_total_width():
    print("checking the total form gives one device of w=6 nf=3 for each cascode device")
    _, merged, _ = convert(form=extraction.TOTAL)
    for name in ("X0", "X3"):
        device = by_name(merged)[name]
        assert device.parameters["w"] == pytest.approx(6)
        assert device.parameters["nf"] == 3
        assert "m" not in device.parameters and "mult" not in device.parameters


@pytest.mark.parametrize("form, share", [(extraction.MULTIPLIER, 1 / 3), (extraction.TOTAL, 1.0)])
def test_swapped_finger_areas_follow_their_nets(form, share):
    print(f"checking a finger written source first adds its areas to the right side ({form})")
    _, merged, _ = convert(form=form)
    bottom, top = by_name(merged)["X0"], by_name(merged)["X3"]

    # Every finger has 0.33 um2 on mid, and 0.62 um2 on VSS or OUT
    assert bottom.parameters["ad"] == pytest.approx(0.99 * share)
    assert bottom.parameters["as"] == pytest.approx(1.86 * share)
    assert bottom.parameters["pd"] == pytest.approx(6.99 * share)
    assert bottom.parameters["ps"] == pytest.approx(13.86 * share)
    assert top.parameters["ad"] == pytest.approx(1.86 * share)
    assert top.parameters["as"] == pytest.approx(0.99 * share)
    assert top.parameters["pd"] == pytest.approx(13.86 * share)
    assert top.parameters["ps"] == pytest.approx(6.99 * share)


@pytest.mark.parametrize("form", extraction.FORMS)
def test_merge_does_not_depend_on_order(form):
    print(f"checking the merged sizes are the same with the fingers listed in reverse ({form})")
    lines = FLAT.read_text().splitlines()
    devices = [line for line in lines if line.startswith(("X", "+"))]
    joined = []
    for line in devices:
        if line.startswith("+"):
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    others = [line for line in lines if not line.startswith(("X", "+"))]
    end = others.index(".ends")
    text = "\n".join(others[:end] + joined[::-1] + others[end:])
    _, merged, _ = convert(text, form=form)
    totals = sorted((device.model, tuple(sorted(device.parameters.items()))) for device in merged)
    _, forward, _ = convert(form=form)
    assert totals == sorted((device.model, tuple(sorted(device.parameters.items())))
                            for device in forward)


def test_unlike_fingers_stay_apart():
    print("checking a narrower finger, the dummies and the passives are not merged into the cells")
    _, merged, _ = convert(form=extraction.TOTAL)
    devices = by_name(merged)
    assert devices["X8"].parameters["w"] == pytest.approx(1)
    assert "nf" not in devices["X8"].parameters
    assert devices["X6"].nodes == ["VSS"] * 4
    assert devices["X6"].parameters["w"] == pytest.approx(4)
    assert devices["X6"].parameters["nf"] == 2
    assert devices["X9"].model == "sky130_fd_pr__res_high_po_5p73"
    assert devices["X9"].parameters == {"l": pytest.approx(3.2)}
    assert devices["X10"].parameters == {"l": pytest.approx(4), "w": pytest.approx(4)}


def test_capacitors_are_kept():
    print("checking every capacitor keeps its nodes and value")
    _, _, capacitors = convert()
    values = {capacitor.name: capacitor.value for capacitor in capacitors}
    assert values == {"C0": pytest.approx(13.8136e-15), "C1": pytest.approx(0.41935e-15),
                      "C2": pytest.approx(0.13627e-12)}


def test_written_netlist_takes_the_schematic_ports(tmp_path):
    print("checking the netlist is the schematic's subcircuit, in its port order, and reads back")
    ports = extraction.schematic_ports(SCHEMATIC, "cascode")
    assert ports == PORTS
    _, merged, capacitors = convert()
    path = tmp_path / "cascode.spice"
    extraction.write_netlist(path, "cascode", ports, merged, capacitors, "cascode.gds")
    text = path.read_text()
    assert ".subckt cascode IN BIAS OUT VSS" in text
    assert ("X0 mid IN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.33 as=0.62 pd=2.33 "
            "ps=4.62 m=3 mult=3") in text


def test_total_form_reads_back_unchanged(tmp_path):
    print("checking a netlist of the total form merges to itself")
    _, merged, capacitors = convert(form=extraction.TOTAL)
    path = tmp_path / "cascode.spice"
    extraction.write_netlist(path, "cascode", PORTS, merged, capacitors, "cascode.gds")
    text = path.read_text()
    assert "X0 mid IN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=3 ad=0.99 as=1.86" in text
    _, again, capacitors_again = extraction.convert(text, str(path), "cascode", PORTS,
                                                    extraction.TOTAL)
    assert [device.line() for device in again] == [device.line() for device in merged]
    assert len(capacitors_again) == len(capacitors)


@pytest.mark.parametrize("old, new, reason", [
    ("w=2 l=0.15\nX1", "w=2 l=0.15 M=3\nX1", "a multiplier that shares one mismatch draw"),
    ("C0 OUT", "R0 OUT VSS 10\nC0 OUT", "an element it cannot convert"),
    ("as=0.62 ps=4.62 w=2 l=0.15\nX1", "as=0.62 w=2 l=0.15\nX1", "a finger with no ps"),
    ("w=2 l=0.15\nX1", "w=2 l=0.15 sa=0.3\nX1", "a size it cannot sum"),
    ("w=2 l=0.15\nX1", "w=2 l=0.15 w=3\nX1", "a size given twice"),
    ("X8 mid IN VSS VSS", "X8 mid IN VSS", "a transistor with three nodes"),
    ("13.8136f", "13.8x136f", "a garbled capacitance"),
    ("13.8136f", "-13.8136f", "a negative capacitance"),
    ("ad=0.33 pd=2.33 as=0.62", "ad=0.3.3 pd=2.33 as=0.62", "a garbled area"),
    (".ends", "", "no .ends"),
    ("+ w=2 l=0.15", "w=2 l=0.15", "a continuation left without its line"),
])
def test_garbled_netlist_fails(old, new, reason):
    print(f"checking a netlist with {reason} is refused")
    text = FLAT.read_text()
    assert old in text
    with pytest.raises(MeasurementError):
        convert(text.replace(old, new, 1))


@pytest.mark.parametrize("form", extraction.FORMS)
def test_clipped_finger_stays_apart(form):
    print(f"checking a finger whose perimeter the kit would clip is kept as drawn ({form})")
    text = FLAT.read_text().replace("X1 VSS IN mid VSS sky130_fd_pr__nfet_01v8 ad=0.62 pd=4.62",
                                    "X1 VSS IN mid VSS sky130_fd_pr__nfet_01v8 ad=0.62 pd=1.5")
    _, merged, _ = convert(text, form=form)
    devices = by_name(merged)
    assert devices["X1"].nodes == ["mid", "IN", "VSS", "VSS"]
    assert devices["X1"].parameters["ps"] == pytest.approx(1.5)
    assert devices["X1"].parameters["as"] == pytest.approx(0.62)
    width = 4 if form == extraction.TOTAL else 2
    assert devices["X0"].parameters["w"] == pytest.approx(width)
    copies = devices["X0"].parameters.get("m", devices["X0"].parameters.get("nf"))
    assert copies == 2


def test_fingers_with_nf_fail_in_the_multiplier_form():
    print("checking parallel devices that already have nf are refused as copies of one finger")
    text = FLAT.read_text().replace("w=2 l=0.15", "w=2 l=0.15 nf=2")
    with pytest.raises(MeasurementError):
        convert(text)
    _, merged, _ = convert(text, form=extraction.TOTAL)
    assert by_name(merged)["X0"].parameters["nf"] == 6


def test_kit_without_mult_fails(tmp_path):
    print("checking a multiplied device is refused unless the kit's subcircuit scales by mult")
    _, merged, _ = convert()
    models = tmp_path / "models.spice"
    models.write_text(".subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1\n.ends\n")
    extraction.check_kit_multiplier(merged, models)
    models.write_text(".subckt  sky130_fd_pr__nfet_01v8  d g s b\n.param mult=1\n.ends\n")
    with pytest.raises(MeasurementError):
        extraction.check_kit_multiplier(merged, models)
    with pytest.raises(MeasurementError):
        extraction.check_kit_multiplier(merged, tmp_path / "none.spice")


def test_ports_unlike_the_schematic_fail():
    print("checking a layout whose ports differ from the schematic's is refused")
    with pytest.raises(MeasurementError):
        convert(ports=["IN", "BIAS", "OUT"])
    with pytest.raises(MeasurementError):
        convert(ports=["IN", "BIAS", "OUT", "VDD"])


def test_empty_netlist_fails():
    print("checking an empty netlist, and one with no devices, are refused")
    with pytest.raises(MeasurementError):
        convert("")
    with pytest.raises(MeasurementError):
        convert(".subckt flat IN BIAS OUT VSS\nC0 OUT VSS 1f\n.ends\n")


def test_missing_files_fail(tmp_path):
    print("checking a missing schematic or layout fails before Magic runs")
    with pytest.raises(MeasurementError):
        extraction.schematic_ports(tmp_path / "none.spice", "cascode")
    with pytest.raises(MeasurementError):
        extraction.schematic_ports(SCHEMATIC, "other")
    out = tmp_path / "cascode.spice"
    status = extraction.main(["--gds", str(tmp_path / "none.gds"), "--cell", "cascode",
                              "--schematic", str(SCHEMATIC), "--out", str(out),
                              "--rcfile", str(tmp_path / "none.magicrc")])
    assert status == 1
    assert not out.exists()
