# Datasheet plot reader tests

import numpy as np
import pytest

from almond_line import plots
from almond_line.errors import MeasurementError
from almond_line.noise import BOLTZMANN
from bench_files import write_trim, write_wrdata

SOURCE = 4 * BOLTZMANN * 290 * 50


def write_noise_band(folder, freq, figure_db):
    density = np.sqrt((10 ** (np.asarray(figure_db) / 10) - 1) * SOURCE)
    write_wrdata(folder / "noise_band.txt", freq, density)


def test_noise_band_known_answer(tmp_path):
    print("checking the swept deck's 3 dB and 6 dB points read back as such")
    freq = np.linspace(0.5e9, 3.5e9, 31)
    figure_db = np.where(freq < 1.95e9, 10 * np.log10(2), 10 * np.log10(4))
    write_noise_band(tmp_path, freq, figure_db)
    read_freq, read_db, at_2g = plots.read_noise_band(tmp_path)
    assert read_freq == pytest.approx(freq)
    assert read_db[0] == pytest.approx(3.0103, abs=1e-4)
    assert at_2g == pytest.approx(6.0206, abs=1e-4)


def test_noise_band_interpolates_power(tmp_path):
    print("checking 2 GHz between two points interpolates the noise power")
    freq = np.array([0.5e9, 1.5e9, 2.5e9, 3.5e9])
    write_noise_band(tmp_path, freq, 10 * np.log10([2, 2, 4, 4]))
    _, _, at_2g = plots.read_noise_band(tmp_path)
    assert at_2g == pytest.approx(10 * np.log10(3), abs=1e-6)


def test_noise_band_short_sweep_fails(tmp_path):
    print("checking a sweep that stops at 3 GHz fails")
    write_noise_band(tmp_path, np.linspace(0.5e9, 3e9, 26), np.full(26, 5.0))
    with pytest.raises(MeasurementError, match="does not cover"):
        plots.read_noise_band(tmp_path)


def test_noise_band_missing_fails(tmp_path):
    print("checking a run folder without the sweep fails")
    with pytest.raises(MeasurementError, match="file not found"):
        plots.read_noise_band(tmp_path)


def test_noise_band_garbled_fails(tmp_path):
    print("checking a garbled line in the sweep fails")
    freq = np.linspace(0.5e9, 3.5e9, 31)
    write_noise_band(tmp_path, freq, np.full(31, 5.0))
    lines = (tmp_path / "noise_band.txt").read_text().splitlines(keepends=True)
    lines[10] = " 1.5000000000e+09  nan-ish \n"
    (tmp_path / "noise_band.txt").write_text("".join(lines))
    with pytest.raises(MeasurementError):
        plots.read_noise_band(tmp_path)


def test_noise_agreement():
    print("checking a sweep within 0.01 dB of the noise bench passes")
    differences = plots.compare_noise({"tt_27": 5.155, "ff_85": 5.896},
                                      {"tt_27": 5.150, "ff_85": 5.896})
    assert differences["tt_27"] == pytest.approx(0.005)


@pytest.mark.parametrize("order", [("tt_27", "ff_85"), ("ff_85", "tt_27")])
def test_noise_disagreement_names_worst(order):
    print(f"checking the largest disagreement is reported with the corners in order {order}")
    swept = {"tt_27": 5.16, "ff_85": 5.95}
    bench = {"tt_27": 5.14, "ff_85": 5.90}
    with pytest.raises(MeasurementError, match="at ff_85"):
        plots.compare_noise({corner: swept[corner] for corner in order},
                            {corner: bench[corner] for corner in order})


def test_noise_missing_corner_fails():
    print("checking a corner missing from the noise bench fails")
    with pytest.raises(MeasurementError):
        plots.compare_noise({"tt_27": 5.1, "ff_85": 5.9}, {"tt_27": 5.1})


def test_codes_agree():
    print("checking benches that kept one code give that code")
    assert plots.check_codes({"tt_27": {"sparams": 8, "wake": 8}}) == {"tt_27": 8}


def test_codes_disagree_fails():
    print("checking benches that kept different codes fail")
    with pytest.raises(MeasurementError, match="sparams 8, wake 9"):
        plots.check_codes({"tt_27": {"sparams": 8, "wake": 9}})


def tone_record(step):
    time = np.arange(0, 1010e-9 + 5e-12, 10e-12)
    amplitude = np.where(time < step, 1e-4, 0.0224)
    return time, amplitude * np.sin(2 * np.pi * plots.WAKE_TONE * time + 0.4)


def test_envelope_known_step():
    print("checking a tone that steps up at 130 ns gives its envelope and a 120 ns wake-up")
    after, amplitude, wake_time = plots.envelope(*tone_record(130e-9))
    period = 1 / plots.WAKE_TONE
    assert 120e-9 <= wake_time <= 120e-9 + period
    assert after[0] == pytest.approx(0, abs=1e-15)
    assert amplitude[after > 200e-9] == pytest.approx(0.0224, rel=1e-3)
    assert np.all(amplitude[after < 110e-9] < 2e-4)


def test_envelope_never_wakes_fails():
    print("checking a part that stays off fails")
    time, voltage = tone_record(2e-6)
    with pytest.raises(MeasurementError):
        plots.envelope(time, voltage)


def test_printed_figure_mismatch_fails(tmp_path):
    print("checking a wake-up that differs from the bench's own figure fails")
    (tmp_path / "run.log").write_text("code = 7\n")
    (tmp_path / "post.log").write_text("wake_ns = 171.5\n")
    assert plots.check_printed(tmp_path, "wake_ns", 171.5) == 171.5
    with pytest.raises(MeasurementError, match="printed 171.5"):
        plots.check_printed(tmp_path, "wake_ns", 343.0)


def test_trim_read_checks_search(tmp_path):
    print("checking the trim reader refuses a kept code that is not nearest 7 dB")
    write_trim(tmp_path)
    assert plots.read_trim(tmp_path)[1] == 7
    write_trim(tmp_path, code=9)
    with pytest.raises(MeasurementError):
        plots.read_trim(tmp_path)
