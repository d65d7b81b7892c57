# Resistance estimate record tests

import math
from pathlib import Path

import pytest

from almond_line import records, sweeps
from almond_line.errors import MeasurementError
from bench_files import device_sizes

ROOT = Path(__file__).resolve().parent.parent
CELL_DEVICES = (("XB1", "XB"), ("XT1", "XT"), ("XRB", "XRB"), ("XRT", "XRT"), ("XSA", "XSA"),
                ("XSB", "XSB"))
RESISTORS = ("XRR", "XSR")

SPREAD_LOG = """\
Doing analysis at TEMP = 85.000000 and TNOM = 27.000000
No. of Data Rows : 1012
vs1_mv = 0.412
vs2_mv = 0.3815
vs3_mv = 0.3651
vs4_mv = 0.3602
spread_mv = 0.0518
cell1_ma = 3.0581
cell2_ma = 3.0617
cell3_ma = 3.0636
cell4_ma = 3.0642
rgate_ohm = 2.31
"""


@pytest.mark.parametrize("core_name, deck_name", CELL_DEVICES)
def test_deck_cells_match_da_core(core_name, deck_name):
    print(f"checking {deck_name} of the spread deck against {core_name} of da_core")
    core = device_sizes(ROOT / "circuit/da_core.spice", core_name)
    deck = device_sizes(ROOT / "benches/vss_spread.spice", deck_name)
    assert deck == core


def resistor_size(path, name):
    """Return (model, w, l) of one resistor line."""
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields[:1] == [name]:
            sizes = dict(field.split("=", 1) for field in fields[4:] if "=" in field)
            return fields[4], float(sizes["w"]), float(sizes["l"])
    raise ValueError(f"{path}: no resistor {name}")


@pytest.mark.parametrize("name", RESISTORS)
def test_deck_resistors_match_da_core(name):
    print(f"checking {name} of the spread deck against da_core")
    core = resistor_size(ROOT / "circuit/da_core.spice", name)
    deck = resistor_size(ROOT / "benches/vss_spread.spice", name)
    assert deck == core


@pytest.mark.parametrize("text, reason", [
    ("* no devices\n", "missing device"),
    ("XB1 M1 G1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=160 nf=16 ad=26.4 pd=165.3 ps=165.3\n",
     "device without as"),
    ("XB1 M1 G1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1x60 nf=16 ad=26.4 as=26.4 "
     "pd=165.3 ps=165.3\n", "garbled width"),
])
def test_device_reader_refuses_bad_line(tmp_path, text, reason):
    print(f"checking a netlist with a {reason} fails")
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(ValueError):
        device_sizes(path, "XB1")


@pytest.mark.parametrize("text, expected", [
    (".param rsouth=0.088 rspine=0.222 rsource=4.5\n", 4.5),
    ("* source bars\n.PARAM rsource = 12\nR1 a b {rsource}\n", 12.0),
    (".param rsouth=0.088\n+ xrsource=1 rsource=7.25\n", 7.25),
])
def test_parameter_known_answers(tmp_path, text, expected):
    print(f"checking rsource reads {expected} ohm")
    path = tmp_path / "vss_spread.spice"
    path.write_text(text)
    assert records.read_parameter(path, "rsource") == expected


@pytest.mark.parametrize("text, reason", [
    (".param rsouth=0.088 rspine=0.222\nR1 a b {rsource}\n", "missing parameter"),
    ("R1 a b rsource=4\n", "assignment outside .param"),
    (".param rsource={2*rspine}\n", "expression"),
    (".param rsource=4k\n", "suffix"),
    (".param rsource=\n", "empty value"),
    (".param rsource=-3\n", "negative value"),
    (".param rsource=4\n.param rsource=4\n", "second assignment"),
])
def test_parameter_bad_input_fails(tmp_path, text, reason):
    print(f"checking a netlist with a {reason} fails")
    path = tmp_path / "vss_spread.spice"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        records.read_parameter(path, "rsource")


def test_parameter_missing_file_fails(tmp_path):
    print("checking a missing netlist fails")
    with pytest.raises(MeasurementError):
        records.read_parameter(tmp_path / "vss_spread.spice", "rsource")


def test_spread_figures_known_answer(tmp_path):
    print("checking the spread bench's figures read back with a spread of 0.0518 mV")
    (tmp_path / "run.log").write_text(SPREAD_LOG)
    figures = records.read_figures(tmp_path, records.BENCH_FIGURES["vss_spread"])
    assert figures["vs1_mv"] == 0.412 and figures["cell4_ma"] == 3.0642
    assert math.isclose(records.source_spread(figures), 0.0518)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_spread_in_both_orders(order):
    print(f"checking the spread is 0.3 mV with the highest cell {order}")
    sources = [1.2, 1.0, 0.95, 0.9]
    if order == "reversed":
        sources.reverse()
    figures = dict(zip(records.SOURCE_FIGURES, sources), spread_mv=0.3)
    assert math.isclose(records.source_spread(figures), 0.3)


@pytest.mark.parametrize("edit, reason", [
    (lambda text: text.replace("spread_mv = 0.0518", "spread_mv = 0.1036"), "wrong spread"),
    (lambda text: text.replace("cell4_ma = 3.0642\n", ""), "missing current"),
    (lambda text: text.replace("vs3_mv = 0.3651", "vs3_mv = 0.36.51"), "garbled source"),
])
def test_spread_bad_log_fails(tmp_path, edit, reason):
    print(f"checking a spread log with a {reason} fails")
    (tmp_path / "run.log").write_text(edit(SPREAD_LOG))
    with pytest.raises(MeasurementError):
        figures = records.read_figures(tmp_path, records.BENCH_FIGURES["vss_spread"])
        records.source_spread(figures)


def test_only_run(tmp_path):
    print("checking one run folder is found, and none or two fail")
    with pytest.raises(MeasurementError):
        records.only_run(tmp_path, "sparams")
    folder = tmp_path / "spec" / "sparams" / "ss_85_rgate_cell_6.0"
    folder.mkdir(parents=True)
    assert records.only_run(tmp_path, "sparams") == folder
    (tmp_path / "spec" / "sparams" / "ss_85").mkdir()
    with pytest.raises(MeasurementError):
        records.only_run(tmp_path, "sparams")


def fake_sparams(commands, ripple):
    """Stand in for signoff sim: write a run folder whose ripple depends on --at."""
    def run(command, log):
        commands.append(command)
        out = Path(command[command.index("--out") + 1])
        doubled = "--at" in command
        folder = out / "spec" / "sparams" / ("ss_85_at" if doubled else "ss_85")
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("code = 9\n")
        if ripple[doubled] is not None:
            (folder / "post.log").write_text(
                f"s21_ripple_db = {ripple[doubled]}\ns21_min_db = 6.2\ns11_max_db = -10.4\n")
        return ""
    return run


def test_gate_record_doubles_estimate(tmp_path, monkeypatch, capsys):
    print("checking the second run doubles the gate estimate and the ripple rises by 0.12 dB")
    commands = []
    monkeypatch.setattr(sweeps, "run_signoff", fake_sparams(commands, {False: 1.8, True: 1.92}))
    assert sweeps.gate_sensitivity(tmp_path / "gate") == 0
    assert "--at" not in commands[0]
    assert commands[1][commands[1].index("--at") + 1] == "gate_estimate_scale=2"
    printed = capsys.readouterr().out
    assert "| doubled | 2 | 1.920 |" in printed and "by +0.120 dB" in printed


def test_gate_record_without_ripple_fails(tmp_path, monkeypatch, capsys):
    print("checking a doubled run that prints no ripple is counted as not measured")
    commands = []
    monkeypatch.setattr(sweeps, "run_signoff", fake_sparams(commands, {False: 1.8, True: None}))
    assert sweeps.gate_sensitivity(tmp_path / "gate") == 1
    assert "| doubled | 2 | not measured |" in capsys.readouterr().out
