# Trim procedure tests

import shutil

import pytest

from almond_line import procedure
from almond_line.errors import MeasurementError

# S21 at code 0 of each corner, with 0.5 dB steps, so that codes 8, 9, 8, 9 and 5 are kept
CORNER_STARTS = {"tt_27": 3.1, "ss_m40": 2.6, "ff_85": 3.0, "ss_85": 2.4, "ff_m40": 4.6}
CORNER_CODES = {"tt_27": 8, "ss_m40": 9, "ff_85": 8, "ss_85": 9, "ff_m40": 5}


def write_run(folder, start, step=0.5, kept=None):
    folder.mkdir(parents=True)
    gains = [start + step * code for code in range(16)]
    if kept is None:
        kept = min(range(16), key=lambda code: abs(gains[code] - 7.0))
    (folder / "trim_search.txt").write_text(
        "".join(f"{code} {gain:.6g}\n" for code, gain in enumerate(gains)))
    (folder / "trim_code.txt").write_text(f"{kept}\n")


def write_trim(root, corner_starts=CORNER_STARTS, samples=None):
    """Write the corner runs, and 20 samples at tt_27 of which 9 keep code 8 and 11 code 9."""
    samples = samples or [3.2] * 9 + [2.45] * 11
    for corner, start in corner_starts.items():
        write_run(root / "corners" / "spec" / "trim" / corner, start)
    for number, start in enumerate(samples, start=1):
        write_run(root / "mismatch" / "spec" / "trim" / f"tt_27_sample_{number}", start)
    return root


def test_corner_codes_known_answer(tmp_path):
    print("checking the corner runs read back codes 8, 9, 8, 9 and 5")
    corners = procedure.read_corners(write_trim(tmp_path))
    assert {corner: kept for corner, (_, kept) in corners.items()} == CORNER_CODES
    assert dict(corners["ff_m40"][0])[5] == pytest.approx(7.1)


def test_procedure_prints_codes_and_histogram(tmp_path, capsys):
    print("checking the procedure prints the steps, the corner codes and a 9 and 11 histogram")
    assert procedure.main([str(write_trim(tmp_path))]) == 0
    text = capsys.readouterr().out
    assert "Keep the code whose S21 is nearest 7.0 dB" in text
    assert "  ff_m40      5     7.10      4.60      12.10  pass" in text
    assert "  code  8   9  #########\n" in text
    assert "  code  9  11  ###########\n" in text
    assert "S21 at the kept code 6.95 to 7.20 dB, 0 samples at code 0 or 15." in text


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_histogram_in_both_orders(order):
    print(f"checking the histogram counts codes 5, 7, 7 and fills code 6 with 0, fed {order}")
    codes = [5, 7, 7] if order == "forward" else [7, 7, 5]
    assert procedure.code_histogram(codes) == [(5, 1), (6, 0), (7, 2)]


def test_histogram_known_answer():
    print("checking 9 samples at code 8 and 11 at code 9 count as such")
    assert procedure.code_histogram([8] * 9 + [9] * 11) == [(8, 9), (9, 11)]


@pytest.mark.parametrize("codes", [[], [16], [7, -1]])
def test_histogram_bad_codes_fail(codes):
    print(f"checking the codes {codes} fail")
    with pytest.raises(MeasurementError):
        procedure.code_histogram(codes)


def test_outside_window_fails(tmp_path, capsys):
    print("checking a corner whose code 0 already gives 8.0 dB is reported and exits 1")
    starts = dict(CORNER_STARTS, ff_m40=8.0)
    assert procedure.main([str(write_trim(tmp_path, starts))]) == 1
    assert "  ff_m40      0     8.00      8.00      15.50  outside, range end" in capsys.readouterr().out


@pytest.mark.parametrize("damage", ["missing corner", "missing sample", "garbled sample",
                                    "wrong kept code", "empty code file"])
def test_damaged_runs_fail(tmp_path, damage):
    print(f"checking a trim folder with a {damage} exits 1")
    root = write_trim(tmp_path)
    runs = root / "corners" / "spec" / "trim"
    samples = root / "mismatch" / "spec" / "trim"
    if damage == "missing corner":
        shutil.rmtree(runs / "ss_85")
    elif damage == "missing sample":
        shutil.rmtree(samples / "tt_27_sample_20")
    elif damage == "garbled sample":
        (samples / "tt_27_sample_4" / "trim_search.txt").write_text("0 3.2\n1 3.7 dB\n")
    elif damage == "wrong kept code":
        (runs / "tt_27" / "trim_code.txt").write_text("9\n")
    else:
        (runs / "ff_85" / "trim_code.txt").write_text("")
    assert procedure.main([str(root)]) == 1


def test_missing_folder_fails(tmp_path):
    print("checking a trim folder that does not exist exits 1")
    assert procedure.main([str(tmp_path / "trim")]) == 1
