# Datasheet rows table tests

from pathlib import Path

import pytest

from almond_line import datasheet_table
from almond_line.errors import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CONFIG = "tests/cases/datasheet_rows.toml"
VALUES = CASES / "datasheet_values.csv"


def table(values=VALUES):
    corners, rows = datasheet_table.read_config(CONFIG, ROOT)
    lines = datasheet_table.table_lines(corners, rows, datasheet_table.read_values(values))
    return {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[2:-1]]
            for line in lines[2:]}


def run(capsys, values):
    status = datasheet_table.main(["--values", str(values), "--config", CONFIG, "--root", str(ROOT)])
    return status, capsys.readouterr()


def test_known_table():
    print("checking every cell of the table made from the test case")
    rows = table()
    assert rows["s21_min"] == ["at least 5.5 dB", "6.00", "5.75", "6.50", "0.250 dB (ss_m40)"]
    assert rows["trim"] == ["6.25 to 7.75 dB", "7.00", "7.60", "6.50", "0.150 dB (ss_m40)"]
    assert rows["power"] == ["at most 50 mW", "12.0", "", "", "38.0 mW (tt_27)"]
    assert rows["rf_out_peak"][-1] == "32.0 mV (ss_m40)"


def test_min_and_max_margins_have_the_right_sign():
    print("checking a min row and a max row each give a positive margin of 0.25 dB")
    rows = table()
    assert rows["s21_min"][-1] == "0.250 dB (ss_m40)"
    assert rows["s21_ripple"][-1] == "0.250 dB (ff_85)"

    corners, specs = datasheet_table.read_config(CONFIG, ROOT)
    minimum = next(row for row in specs if row["name"] == "s21_min")
    maximum = next(row for row in specs if row["name"] == "s21_ripple")
    assert datasheet_table.margin(minimum, 5.0) == pytest.approx(-0.5)
    assert datasheet_table.margin(maximum, 2.5) == pytest.approx(-0.5)


def test_worst_in_both_orders(tmp_path):
    print("checking the worst margin does not depend on the order of the lines")
    lines = VALUES.read_text().splitlines()
    reversed_values = tmp_path / "values.csv"
    reversed_values.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    forward, backward = table(), table(reversed_values)
    for name in forward:
        assert forward[name][-1] == backward[name][-1], name


def test_mismatch_range_and_stretch():
    print("checking the mismatch row's sample range and the stretch mark")
    rows = table()
    assert rows["trim_mismatch"] == ["6.25 to 7.75 dB", "6.60 to 7.30 (3 samples)", "", "",
                                     "0.350 dB (tt_27 sample 3)"]
    assert rows["pd_current (stretch)"] == ["at most 5 uA", "", "", "0.300", "4.70 uA (ff_85)"]


def test_row_without_figure_is_not_measured():
    print("checking a row with no figure prints as not measured")
    assert table()["model_s21"] == ["at most 0.5 dB"] + ["not measured"] * 4


def test_missing_corner_is_not_measured(tmp_path):
    print("checking a corner missing from a row prints as not measured")
    values = tmp_path / "values.csv"
    values.write_text("".join(line + "\n" for line in VALUES.read_text().splitlines()
                              if not line.startswith("s21_min,ff_85")))
    assert table(values)["s21_min"][3:] == ["not measured", "0.250 dB (ss_m40), not measured at ff_85"]


def test_main_prints_table(capsys):
    print("checking the command prints the table and exits 0")
    status, output = run(capsys, VALUES)
    assert status == 0
    assert "| s21_ripple | at most 2 dB | 1.50 | 1.00 | 1.75 | 0.250 dB (ff_85) |" in output.out


def test_missing_file_fails(capsys, tmp_path):
    print("checking a missing values.csv fails")
    status, output = run(capsys, tmp_path / "values.csv")
    assert status == 1
    assert "file not found" in output.err
    assert "|" not in output.out


def test_garbled_value_fails(capsys):
    print("checking a value that is not a number fails")
    status, output = run(capsys, CASES / "datasheet_values_garbled.csv")
    assert status == 1
    assert "'1.O' is not a number" in output.err


def test_cut_line_fails(tmp_path):
    print("checking a line cut short fails")
    values = tmp_path / "values.csv"
    values.write_text(VALUES.read_text() + "s21_min,ss_m4\n")
    with pytest.raises(MeasurementError, match="2 fields"):
        datasheet_table.read_values(values)


def test_missing_column_fails(tmp_path):
    print("checking a values.csv without its unit column fails")
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,netlist\ns21_min,tt_27,6.0,schematic\n")
    with pytest.raises(MeasurementError, match="missing column unit"):
        datasheet_table.read_values(values)


def test_wrong_unit_fails(tmp_path):
    print("checking a figure in another unit than its row fails")
    values = tmp_path / "values.csv"
    values.write_text(VALUES.read_text().replace("power,tt_27,12.0,mW", "power,tt_27,12.0,W"))
    with pytest.raises(MeasurementError, match="unit 'W'"):
        table(values)


def test_unknown_row_fails(tmp_path):
    print("checking a figure of a row that no configuration holds fails")
    values = tmp_path / "values.csv"
    values.write_text(VALUES.read_text() + "s12_max,tt_27,-30,dB,schematic\n")
    with pytest.raises(MeasurementError, match="s12_max"):
        table(values)


def test_missing_config_fails():
    print("checking a missing configuration fails")
    with pytest.raises(MeasurementError, match="file not found"):
        datasheet_table.read_config("tests/cases/no_such_rows.toml", ROOT)
