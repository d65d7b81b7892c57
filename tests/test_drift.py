# Fixed-code drift record tests

import math

import pytest

from almond_line import records, sweeps
from almond_line.errors import MeasurementError

TEMPERATURES = (-40, 0, 27, 55, 85)
GAINS = {-40: 7.56, 0: 7.25, 27: 6.74, 55: 6.36, 85: 6.09}


def write_drift(root, corner="ff_1v8_low", code=7, gains=GAINS, printed_code=None):
    printed_code = code if printed_code is None else printed_code
    for temperature, gain in gains.items():
        folder = records.drift_folder(root, corner, code, temperature)
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(
            f"Doing analysis at TEMP = {temperature:f} and TNOM = 27.000000\n"
            f"code = {printed_code}\n"
            f"s21_2g_db = {gain}\n")
    return root


def test_folder_name():
    print("checking the run folder is named as signoff sim names it")
    folder = records.drift_folder("build/records/drift/tt_1v8_typ", "tt_1v8_typ", 8, -40)
    assert folder.as_posix() == ("build/records/drift/tt_1v8_typ/spec/drift/"
                                 "tt_1v8_typ_drift_code_8.0_temp_-40.0")


def test_read_known_answer(tmp_path):
    print("checking five temperatures read back at code 7")
    assert records.read_drift(write_drift(tmp_path), "ff_1v8_low", 7, TEMPERATURES) == GAINS


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_summary_known_answer(order):
    print(f"checking the largest excursion is 0.91 dB at 85 C, fed {order}")
    gains = GAINS if order == "forward" else dict(reversed(list(GAINS.items())))
    summary = records.drift_summary(gains, 6.7388, 27)
    assert math.isclose(summary["excursion_db"], 0.91)
    assert summary["excursion_temp"] == 85
    assert (summary["s21_min_db"], summary["s21_max_db"]) == (6.09, 7.56)
    assert math.isclose(summary["rise_db"], 0.82)
    assert math.isclose(summary["fall_db"], 0.65)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_summary_cold_worst(order):
    print(f"checking a part that rises 0.6 dB when cold has its worst at -40 C, fed {order}")
    gains = {-40: 7.6, 0: 7.3, 27: 7.1, 55: 7.0, 85: 6.9}
    if order == "reversed":
        gains = dict(reversed(list(gains.items())))
    summary = records.drift_summary(gains, 7.1, 27)
    assert summary["excursion_temp"] == -40
    assert math.isclose(summary["excursion_db"], 0.6)
    assert math.isclose(summary["fall_db"], 0.2)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_summary_tie_goes_to_lower_temperature(order):
    print(f"checking 7.4 and 6.6 dB tie to -40 C, fed {order}")
    gains = {-40: 7.4, 27: 7.0, 85: 6.6}
    if order == "reversed":
        gains = dict(reversed(list(gains.items())))
    assert records.drift_summary(gains, 7.0, 27)["excursion_temp"] == -40


def test_summary_other_trim_fails():
    print("checking a held code whose 27 C S21 differs from the trim by 0.4 dB fails")
    with pytest.raises(MeasurementError, match="trim search kept"):
        records.drift_summary(GAINS, 7.14, 27)


def test_summary_without_trim_temperature_fails():
    print("checking a record without a run at 27 C fails")
    with pytest.raises(MeasurementError):
        records.drift_summary({-40: 7.5, 85: 6.5}, 7.0, 27)


def test_other_code_fails(tmp_path):
    print("checking a run whose pins held code -1 (drift_code not set) fails")
    write_drift(tmp_path, printed_code=-1)
    with pytest.raises(MeasurementError, match="held code -1"):
        records.read_drift(tmp_path, "ff_1v8_low", 7, TEMPERATURES)


def test_missing_temperature_fails(tmp_path):
    print("checking a record without its 55 C run fails")
    write_drift(tmp_path, gains={temperature: GAINS[temperature] for temperature in (-40, 0, 27, 85)})
    with pytest.raises(MeasurementError, match="not found"):
        records.read_drift(tmp_path, "ff_1v8_low", 7, TEMPERATURES)


def test_garbled_figure_fails(tmp_path):
    print("checking a garbled S21 fails")
    write_drift(tmp_path)
    log = records.drift_folder(tmp_path, "ff_1v8_low", 7, 0) / "run.log"
    log.write_text(log.read_text().replace("7.25", "7.2.5"))
    with pytest.raises(MeasurementError):
        records.read_drift(tmp_path, "ff_1v8_low", 7, TEMPERATURES)


def test_no_temperatures_fail(tmp_path):
    print("checking a record asked for no temperatures fails")
    with pytest.raises(MeasurementError):
        records.read_drift(tmp_path, "ff_1v8_low", 7, ())


@pytest.mark.parametrize("corner, expected", [
    ({"process": "tt"}, "typical"),
    ({"process": "ss", "res": "high", "cap": "high"}, "high"),
    ({"process": "ff", "res": "low", "cap": "high"}, "res low, cap high"),
])
def test_passive_words(corner, expected):
    print(f"checking the passives of {corner} read {expected!r}")
    assert sweeps.passive_words(corner) == expected
