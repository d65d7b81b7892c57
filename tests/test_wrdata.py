# wrdata reader tests

import numpy as np
import pytest

from almond_line.errors import MeasurementError
from almond_line.wrdata import read_wrdata
from bench_files import write_wrdata


def test_real_vector(tmp_path):
    print("checking a real vector gives its scale and values")
    path = tmp_path / "noise.txt"
    write_wrdata(path, [1e9, 2e9, 3e9], np.array([1e-9, 2e-9, 3e-9]))
    scale, values = read_wrdata(path)
    assert np.allclose(scale, [1e9, 2e9, 3e9])
    assert np.allclose(values[:, 0], [1e-9, 2e-9, 3e-9])


def test_four_complex_vectors(tmp_path):
    print("checking four complex vectors give 12 columns in order")
    path = tmp_path / "sparams.txt"
    scale = [1e8, 2e8]
    vectors = [np.array([1 + 2j, 3 + 4j]) * (index + 1) for index in range(4)]
    write_wrdata(path, scale, *vectors)
    _, values = read_wrdata(path, vectors=4, complex_values=True)
    for index in range(4):
        assert np.allclose(values[:, index], vectors[index])


@pytest.mark.parametrize("text, reason", [
    (" 1e9 2e-9 \n 2e9 abc \n", "garbled number"),
    (" 1e9 2e-9 \n 2e9 \n", "missing column"),
    (" 1e9 2e-9 \n 2e9 3e-9 4 \n", "extra column"),
    (" 1e9 2e-9 \n 2e9 nan \n", "NaN"),
    (" 1e9 2e-9 \n 2e9 3e-", "cut mid-line"),
    (" 2e9 2e-9 \n 1e9 3e-9 \n", "decreasing scale"),
    ("", "empty file"),
])
def test_bad_file_fails(tmp_path, text, reason):
    print(f"checking a file with a {reason} fails")
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_wrdata(path)


def test_scale_mismatch_fails(tmp_path):
    print("checking vectors on different scales fail")
    path = tmp_path / "sparams.txt"
    path.write_text(" 1e9 1 0 1e9 1 0 \n 2e9 1 0 3e9 1 0 \n")
    with pytest.raises(MeasurementError):
        read_wrdata(path, vectors=2, complex_values=True)


def test_missing_file_fails(tmp_path):
    print("checking a missing file fails")
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "absent.txt")
