# Ground record tests

import math
import re
from pathlib import Path

import pytest

from almond_line import records, sweeps
from almond_line.errors import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
BOARD_THRESHOLD = 0.4e-9


def test_inductance_text_and_folder():
    print("checking inductances are written as the bench's --at values and named as signoff does")
    assert [records.spice_henries(value) for value in sweeps.GROUND_INDUCTANCES] == \
        ["0.1n", "0.25n", "0.5n", "1n"]
    assert records.spice_henries(0.354e-9) == "0.354n"
    assert records.ground_folder("out", "ff_m40", 0.25e-9, 0).as_posix() == \
        "out/spec/ground/ff_m40_ground_inductance_0.25n_load_on_macro_0.0"


def test_round_nanohenries():
    print("checking inductances round to three digits in nH")
    assert math.isclose(records.round_nanohenries(0.35355e-9), 0.354e-9)
    assert math.isclose(records.round_nanohenries(1.2345e-9), 1.23e-9)


def test_bisection_in_nanohenries():
    print("checking five steps from 0.25 to 0.5 nH bracket 0.4 nH within 5 %")
    largest, smallest, trials = records.bisect_largest(
        lambda inductance: inductance <= BOARD_THRESHOLD, 0.25e-9, 0.5e-9, 5,
        rounding=records.round_nanohenries)
    assert trials[0][0] == pytest.approx(0.354e-9)
    assert largest <= BOARD_THRESHOLD < smallest
    assert smallest / largest < 1.05


def test_rows_of_the_configuration():
    print("checking the ground rows are read from the project's configuration")
    rows = records.bench_rows(ROOT / "signoff" / "almond_line.toml", "ground")
    assert sorted(rows) == sorted([
        ("ground_k_min", "k_min", 1.0, None),
        ("ground_delta_max", "delta_max", None, 1.0),
        ("ground_s21_min", "s21_min_db", 5.5, None),
        ("ground_s21_ripple", "s21_ripple_db", None, 2.0),
    ])


@pytest.mark.parametrize("text, reason", [
    ("[[spec]]\nname = 'a'\nfigure = 'sparams.k_min'\nmin = 1\n", "no ground row"),
    ("[[spec]\n", "a file that is not TOML"),
])
def test_rows_bad_configuration_fails(tmp_path, text, reason):
    print(f"checking a configuration with {reason} fails")
    path = tmp_path / "config.toml"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        records.bench_rows(path, "ground")


def test_row_misses():
    print("checking each missed row is named with its value")
    rows = [("ground_k_min", "k_min", 1.0, None), ("ground_s21_ripple", "s21_ripple_db", None, 2.0)]
    assert records.row_misses(rows, {"k_min": 1.5, "s21_ripple_db": 2.0}) == []
    assert records.row_misses(rows, {"k_min": 0.38, "s21_ripple_db": 2.09}) == \
        ["ground_k_min 0.38", "ground_s21_ripple 2.09"]
    with pytest.raises(MeasurementError):
        records.row_misses(rows, {"k_min": 1.5})


def fake_figures(corner, inductance, load_on_macro):
    """Figures of a stand-in part whose K with the load on the board falls below 1 at 0.4 nH."""
    if load_on_macro:
        k_min = 15.0
    else:
        k_min = 1.0 + (BOARD_THRESHOLD - inductance) * 1e9 * (2 if corner == "ff_m40" else 3)
    return {"code": 8, "k_min": k_min, "k_min_ghz": 5.2, "delta_max": 0.4,
            "s21_min_db": 6.1, "s21_ripple_db": 1.8 if inductance < 1e-9 else 2.1}


def fake_signoff(command, log):
    """Write the run folders that signoff sim would leave for a ground command."""
    out = Path(command[command.index("--out") + 1])
    corners = command[command.index("--corner") + 1].split(",")
    values = dict(command[index + 1].split("=") for index, word in enumerate(command)
                  if word == "--at")
    load_on_macro = int(values["load_on_macro"])
    for text in values["ground_inductance"].split(","):
        inductance = float(text.rstrip("n")) * 1e-9
        for corner in corners:
            folder = records.ground_folder(out, corner, inductance, load_on_macro)
            folder.mkdir(parents=True)
            figures = fake_figures(corner, inductance, load_on_macro)
            (folder / "run.log").write_text(f"code = {figures.pop('code')}\n")
            (folder / "post.log").write_text(
                "".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
    Path(log).parent.mkdir(parents=True, exist_ok=True)
    Path(log).write_text("")
    return ""


def test_record_table_and_bisection(tmp_path, monkeypatch, capsys):
    print("checking the record tabulates 40 runs and bisects the board's threshold")
    monkeypatch.setattr(sweeps, "run_signoff", fake_signoff)
    assert sweeps.ground_record(tmp_path) == 0
    text = capsys.readouterr().out
    rows = [line for line in text.splitlines() if re.match(r"^\| (macro's VSS|board) \|", line)]
    assert len(rows) == 40
    assert "| board | 0.5 nH | ff_m40 | 8 | 0.8 | 5.2 | 0.400 | 6.10 | 1.80 | " \
           "missed: ground_k_min 0.8 |" in rows
    assert "| macro's VSS | 1 nH | ss_85 | 8 | 15 | 5.2 | 0.400 | 6.10 | 2.10 | " \
           "missed: ground_s21_ripple 2.1 |" in rows
    assert "0.25 nH is the largest of the four" in text
    steps = re.findall(r"^\| (\d) \| (\S+) nH \| (\S+) \| (\w+) \| (yes|no) \|$", text, re.MULTILINE)
    assert len(steps) == sweeps.GROUND_BISECTION_STEPS
    found = re.search(r"every corner is (\S+) nH \((\S+) nH does not\)", text)
    assert float(found[1]) * 1e-9 <= BOARD_THRESHOLD < float(found[2]) * 1e-9


def test_record_counts_missing_runs(tmp_path, monkeypatch, capsys):
    print("checking a run that leaves no figures is counted and leaves the threshold unknown")

    def losing_signoff(command, log):
        fake_signoff(command, log)
        out = Path(command[command.index("--out") + 1])
        for folder in out.glob("spec/ground/tt_27_ground_inductance_0.1n_load_on_macro_0.0"):
            (folder / "post.log").unlink()
        return ""

    monkeypatch.setattr(sweeps, "run_signoff", losing_signoff)
    assert sweeps.ground_record(tmp_path) == 1
    text = capsys.readouterr().out
    assert "| board | 0.1 nH | tt_27 | not measured |" in text
    assert "the largest inductance is unknown" in text
