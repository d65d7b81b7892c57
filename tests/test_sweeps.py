# Record sweep tests, run against a stand-in for signoff sim

import math
import os
import re
import sys
from pathlib import Path

import pytest

from almond_line import sweeps
from almond_line.errors import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
FAKE = ROOT / "tests" / "fake_signoff.py"


@pytest.fixture
def fake_signoff(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "signoff"
    program.write_text(f'#!/bin/sh\nexec "{sys.executable}" "{FAKE}" "$@"\n')
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.delenv("FAKE_SIGNOFF_EXIT", raising=False)
    monkeypatch.chdir(ROOT)
    return tmp_path / "out"


def test_progress(capsys):
    print("checking progress goes to stderr with its prefix")
    sweeps.progress("one")
    assert capsys.readouterr().err == "sweeps: one\n"


def test_signoff_command():
    print("checking the signoff sim command line")
    command = sweeps.signoff_command("benches/crossings.toml", ["sparams", "trim"],
                                     ["tt_27_high", "tt_27_low"], Path("build/x"), samples=0,
                                     schematic=True, at=[("cblock_in", "220p")], jobs=3)
    assert command == ["signoff", "sim", "benches/crossings.toml", "sparams", "trim",
                       "--corner", "tt_27_high,tt_27_low", "-j", "3", "--out", "build/x",
                       "--samples", "0", "--schematic", "--at", "cblock_in=220p"]


@pytest.mark.parametrize("code", [0, 1])
def test_run_signoff_keeps_missed_rows(tmp_path, code):
    print(f"checking exit {code} returns the output and keeps the log")
    command = [sys.executable, "-c", f"import sys; print('row x, met'); sys.exit({code})"]
    text = sweeps.run_signoff(command, tmp_path / "logs" / "run.log")
    assert text == "row x, met\n"
    assert (tmp_path / "logs" / "run.log").read_text() == text


def test_run_signoff_error_fails(tmp_path):
    print("checking exit 2 and a missing program fail")
    with pytest.raises(MeasurementError):
        sweeps.run_signoff([sys.executable, "-c", "import sys; sys.exit(2)"], tmp_path / "a.log")
    with pytest.raises(MeasurementError):
        sweeps.run_signoff([str(tmp_path / "nokit")], tmp_path / "b.log")


def test_own_corners(tmp_path):
    print("checking a file's own corners are read, not its includes'")
    path = tmp_path / "crossings.toml"
    path.write_text('include = "signoff/almond_line.toml"\n\n[[corner]]\nname = "a"\nprocess = "ss"\n'
                    'vdd = 1.7\ntemp = -40\n\n[[corner]]\nname = "b"\nprocess = "ff"\nvdd = 1.9\n'
                    'temp = 85\nres = "low"\ncap = "low"\n')
    assert [corner["name"] for corner in sweeps.own_corners(path)] == ["a", "b"]
    names = [corner["name"] for corner in sweeps.own_corners(ROOT / sweeps.CROSSINGS)]
    assert names[0] == "ss_m40_1v7_typ" and len(names) == 6


@pytest.mark.parametrize("text, reason", [
    (None, "missing file"),
    ('include = "x.toml"\n', "no corners"),
    ("[[corner]\nname = \n", "garbled TOML"),
])
def test_own_corners_bad_input_fails(tmp_path, text, reason):
    print(f"checking a crossings file with {reason} fails")
    path = tmp_path / "crossings.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasurementError):
        sweeps.own_corners(path)


def test_describe_corner():
    print("checking corner descriptions")
    assert sweeps.describe_corner({"process": "ss", "vdd": 1.7, "temp": -40}) == \
        "ss, 1.7 V, -40 C, passives typical"
    assert sweeps.describe_corner({"process": "ff", "vdd": 1.9, "temp": 85, "res": "high",
                                   "cap": "high"}) == "ff, 1.9 V, 85 C, passives high"


def test_rows_and_notes(tmp_path):
    print("checking rows are read from each file and noted when they bind less")
    first, second = tmp_path / "a.toml", tmp_path / "b.toml"
    first.write_text('[[spec]]\nname = "power"\nfigure = "sparams.supply_mw"\nmax = 50\n'
                     'corners = ["tt_27"]\n\n[[spec]]\nname = "p1db"\nfigure = "model.p"\n'
                     'min = -12\nstretch = true\n')
    second.write_text('[[spec]]\nname = "vdg_max"\nfigure = "powerdown.vdg_max_v"\nmax = 1.95\n')
    rows = sweeps.read_rows([first, second])
    assert list(rows) == ["power", "p1db", "vdg_max"]
    assert sweeps.row_note(rows["power"]) == "bound at tt_27"
    assert sweeps.row_note(rows["p1db"]) == "stretch"
    assert sweeps.row_note(rows["vdg_max"]) is None
    with pytest.raises(MeasurementError):
        sweeps.read_rows([tmp_path / "missing.toml"])


def test_format_verdicts_and_figures():
    print("checking verdicts group by status and figures print in order")
    rows = {"s21_min": {}, "power": {"corners": ["tt_27"]}, "rf_out_peak": {}}
    verdicts = {"s21_min": "met on the schematic", "rf_out_peak": "missed on the schematic",
                "power": "met on the schematic", "extra": "not measured"}
    assert sweeps.format_verdicts(verdicts, rows) == (
        "met: s21_min, power (bound at tt_27); missed: rf_out_peak; "
        "not measured: extra (not in the configuration)")
    assert sweeps.format_figures({"code": 6.0, "s21_min_db": 6.605}) == "code 6, s21_min_db 6.61"


def test_check_headroom():
    print("checking the deck's printed margin must match its table")
    sweeps.check_headroom({"nfet_margin_min_mv": 84.0}, {"nfet_margin_min_mv": 84.0001}, "x")
    with pytest.raises(MeasurementError):
        sweeps.check_headroom({"nfet_margin_min_mv": 84.0}, {"nfet_margin_min_mv": 42.0}, "x")


def test_record_length_and_values():
    print("checking the record grows 5 ns a pF from 1010 ns at 47 pF")
    assert sweeps.record_ns(47e-12) == 1010
    assert sweeps.record_ns(220e-12) == 1880
    assert sweeps.record_ns(1e-9) == 5780
    assert sweeps.record_ns(10e-12) == 1010
    assert sweeps.spice_farads(47e-12) == "47p"
    assert sweeps.spice_farads(1e-9) == "1000p"
    assert sweeps.spice_farads(217e-12) == "217p"


def test_crossings_table(fake_signoff, capsys):
    print("checking the crossings table against the stand-in")
    assert sweeps.crossings(fake_signoff) == 0
    table = [line for line in capsys.readouterr().out.splitlines() if line.startswith("| ")]
    assert len(table) == 1 + 6 * 5
    assert "| tt_27_low | tt, 1.8 V, 27 C, passives low | powerdown | code 6, ipd_ua 0.02, " \
           "rf_out_peak_mv 55.2, vdg_max_v 1.7 | missed: rf_out_peak |  |" in table
    assert any("| sparams |" in line and "missed: s21_ripple_db 1.92 above 1.7" in line
               for line in table)
    assert any("| headroom | nfet_margin_min_mv 84, dac_margin_min_mv 250 |" in line
               for line in table)


def test_crossings_signoff_error_fails(fake_signoff, monkeypatch):
    print("checking a configuration error stops the crossings")
    monkeypatch.setenv("FAKE_SIGNOFF_EXIT", "2")
    with pytest.raises(MeasurementError):
        sweeps.crossings(fake_signoff)


def test_crossings_missing_figure_counts(fake_signoff, monkeypatch, capsys):
    print("checking a run folder with no figure is printed and counted")
    real = sweeps.records.read_figures

    def without_startup(folder, names):
        if "startup" in str(folder):
            raise MeasurementError("run.log: file not found")
        return real(folder, names)

    monkeypatch.setattr(sweeps.records, "read_figures", without_startup)
    assert sweeps.crossings(fake_signoff) == 6
    assert "not measured (run.log: file not found)" in capsys.readouterr().out


def test_mismatch_table(fake_signoff, capsys):
    print("checking the mismatch table: code 0 from 3.1 to 5.0 dB, sigma 0.59 dB")
    assert sweeps.mismatch(fake_signoff) == 0
    out = capsys.readouterr().out
    assert "| ff_m40 | 20 | 6 to 11 | 0 | 6.85 to 7.15 | 3.10 to 5.00 | 0.59 | met on the schematic |" \
        in out
    assert "| ss_85 | 20 |" in out


def test_headroom_corners_table(fake_signoff, capsys):
    print("checking the headroom table: 84 mV at code 3, DAC 250 mV at code 15")
    assert sweeps.headroom_corners(fake_signoff / "headroom") == 0
    out = capsys.readouterr().out
    for corner in sweeps.CORNERS:
        assert f"| {corner} | 84 | 3 | 250 | 15 | 1.000 to 1.150 |" in out


def test_wake_run(fake_signoff):
    print("checking one wake sweep reads each corner: 810 ns at tt_27 with 220 pF")
    runs = sweeps.wake_run(fake_signoff / "cblock_220p", ["tt_27", "ff_m40"], 220e-12)
    assert runs["tt_27"]["wake_ns"] == pytest.approx(810)
    assert runs["ff_m40"]["wake_ns"] == pytest.approx(1134)


def test_wake_coupling_search(fake_signoff, capsys):
    print("checking the search at ff_m40 brackets 69.0 pF, where the stand-in reaches 500 ns")
    assert sweeps.wake_coupling(fake_signoff) == 0
    out = capsys.readouterr().out
    match = re.search(r"meeting 500 ns at ff_m40: ([0-9.]+)pF \(([0-9.]+)pF misses\)", out)
    assert match, out
    largest, smallest = float(match.group(1)), float(match.group(2))
    threshold = (500 / 1.4 - 150) / 3
    assert largest <= threshold < smallest and smallest / largest < 1.06
    assert "| 47pF | 1010 | 291 | 320 | 262 | 306 | 407 |" in out
    assert math.isclose(sweeps.record_ns(1e-9), 5780)


def test_main(fake_signoff, monkeypatch):
    print("checking main returns 0 on a clean run and 1 on a signoff error")
    assert sweeps.main(["headroom-corners", "--out", str(fake_signoff / "h")]) == 0
    monkeypatch.setenv("FAKE_SIGNOFF_EXIT", "2")
    assert sweeps.main(["headroom-corners", "--out", str(fake_signoff / "h")]) == 1
    with pytest.raises(SystemExit):
        sweeps.main(["nokit", "--out", str(fake_signoff)])
