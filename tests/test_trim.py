# Trim search check tests

import pytest

from almond_line.errors import MeasurementError
from almond_line.trim import check_search, nearest_code, read_kept, read_search

TABLE = [(code, 4.6 + 0.33 * code) for code in range(16)]


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_known_table(order):
    print(f"checking the table fed {order} picks code 7 (6.91 dB)")
    table = TABLE if order == "forward" else TABLE[::-1]
    assert nearest_code(table) == 7
    assert check_search(table, 7) == 7


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_tie_goes_to_lower_code(order):
    print(f"checking 6.75 and 7.25 dB tie to the lower code, fed {order}")
    table = [(code, 3.25 + 0.5 * code) for code in range(16)]
    table = table if order == "forward" else table[::-1]
    assert nearest_code(table) == 7


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_unequal_gains_out_of_order(order):
    print(f"checking a non-monotonic table picks the nearest code, fed {order}")
    gains = [2.0, 9.1, 3.0, 6.2, 4.0, 7.3, 5.0, 8.0, 6.0, 8.5, 5.5, 9.0, 4.5, 9.5, 3.5, 10.0]
    table = list(enumerate(gains))
    table = table if order == "forward" else table[::-1]
    assert nearest_code(table) == 5


def test_flat_table_fails():
    print("checking a table spanning 1.5 dB fails as an amplifier that was off")
    table = [(code, -20.0 + 0.1 * code) for code in range(16)]
    with pytest.raises(MeasurementError, match="off"):
        check_search(table, 15)


def test_wrong_kept_code_fails():
    print("checking a kept code other than the nearest fails")
    with pytest.raises(MeasurementError):
        check_search(TABLE, 8)


@pytest.mark.parametrize("table, reason", [
    (TABLE[:-1], "missing code"),
    (TABLE[:-1] + [(3, 6.0)], "duplicate code"),
])
def test_incomplete_table_fails(table, reason):
    print(f"checking a table with a {reason} fails")
    with pytest.raises(MeasurementError):
        check_search(table, 7)


@pytest.mark.parametrize("text, reason", [
    ("0 4.6\n1 x\n", "garbled gain"),
    ("0 4.6 1\n", "extra field"),
    ("16 4.6\n", "code out of range"),
    ("2.5 4.6\n", "fractional code"),
    ("0 nan\n", "NaN gain"),
])
def test_garbled_search_file_fails(tmp_path, text, reason):
    print(f"checking a search file with a {reason} fails")
    path = tmp_path / "trim_search.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_search(path)


def test_float_codes_are_read(tmp_path):
    print("checking codes written as 5.00000e+00 read as 5")
    path = tmp_path / "trim_search.txt"
    path.write_text("".join(f"{code:.5e} {gain:.5e}\n" for code, gain in TABLE))
    assert read_search(path)[5] == (5, pytest.approx(6.25))


@pytest.mark.parametrize("text", ["", "7 8\n", "7\n8\n", "seven\n"])
def test_bad_kept_file_fails(tmp_path, text):
    print(f"checking trim_code.txt {text!r} fails")
    path = tmp_path / "trim_code.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_kept(path)


def test_missing_files_fail(tmp_path):
    print("checking missing trim files fail")
    with pytest.raises(MeasurementError):
        read_search(tmp_path / "trim_search.txt")
    with pytest.raises(MeasurementError):
        read_kept(tmp_path / "trim_code.txt")
