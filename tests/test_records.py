# Record reader and summary tests

import math

import pytest

from almond_line import records
from almond_line.errors import MeasurementError

RUN_LOG = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
code = 5
s21_code_db = 6.9741
supply_current      =  -1.103775e-02 from=  8.000000e-07 to=  1.000000e-06
supply_mw = 19.868
"""
POST_LOG = """\
post: checking the trim search
s21_min_db = 6.62013
s21_ripple_db = 0.724594
post: done
"""
NAMES = ("code", "supply_mw", "s21_min_db", "s21_ripple_db")

HEADROOM_HEADER = "code vcas_v vdd_minus_vcas_v nfet_margin_mv dac_margin_mv"


def write_run(folder, run_log=RUN_LOG, post_log=POST_LOG):
    folder.mkdir(parents=True, exist_ok=True)
    if run_log is not None:
        (folder / "run.log").write_text(run_log)
    if post_log is not None:
        (folder / "post.log").write_text(post_log)
    return folder


def headroom_lines(margins, dac=None):
    dac = dac or [600.0 - 10 * code for code in range(16)]
    lines = [HEADROOM_HEADER]
    for code in range(16):
        lines += ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
                  "No. of Data Rows : 1",
                  f"{code} {1.0 + 0.02 * code:.6g} {0.8 - 0.02 * code:.6g} "
                  f"{margins[code]:.6g} {dac[code]:.6g}"]
    lines.append(f"nfet_margin_min_mv = {min(margins):.6g}")
    return "\n".join(lines) + "\n"


def test_figures_known_answer(tmp_path):
    print("checking figures are read from both logs, a meas line included")
    figures = records.read_figures(write_run(tmp_path), NAMES)
    assert figures == {"code": 5.0, "supply_mw": 19.868, "s21_min_db": 6.62013,
                       "s21_ripple_db": 0.724594}
    assert list(figures) == list(NAMES)
    assert records.read_figures(tmp_path, ("supply_current",))["supply_current"] == -1.103775e-02


@pytest.mark.parametrize("run_log, post_log, reason", [
    (None, POST_LOG, "missing run.log"),
    (RUN_LOG, None, "missing post.log figures"),
    (RUN_LOG.replace("19.868", "abc"), POST_LOG, "garbled number"),
    (RUN_LOG.replace("19.868", "nan"), POST_LOG, "NaN"),
    (RUN_LOG + "code = 6\n", POST_LOG, "a figure printed twice with two values"),
])
def test_figures_bad_input_fails(tmp_path, run_log, post_log, reason):
    print(f"checking a run folder with a {reason} fails")
    with pytest.raises(MeasurementError):
        records.read_figures(write_run(tmp_path, run_log, post_log), NAMES)


@pytest.mark.parametrize("bench, figures, expected", [
    ("sparams", {"s21_ripple_db": 1.69, "s21_min_db": 5.81}, []),
    ("sparams", {"s21_ripple_db": 1.92, "s21_min_db": 6.9}, ["s21_ripple_db 1.92 above 1.7"]),
    ("sparams", {"s21_ripple_db": 0.85, "s21_min_db": 5.47}, ["s21_min_db 5.47 below 5.8"]),
    ("trim", {"code": 0}, ["code 0 below 1"]),
    ("trim", {"code": 15}, ["code 15 above 14"]),
    ("trim", {"code": 7}, []),
    ("startup", {"iref_ua": 1.0}, []),
])
def test_budget_known_answers(bench, figures, expected):
    print(f"checking the budgets of {bench} with {figures}")
    assert records.budget_misses(bench, figures) == expected


def test_budget_missing_figure_fails():
    print("checking a budget with no figure fails")
    with pytest.raises(MeasurementError):
        records.budget_misses("sparams", {"s21_min_db": 6.0})


def test_format_value():
    print("checking codes print whole and other figures to three digits")
    assert records.format_value("code", 11.0) == "11"
    assert records.format_value("s21_ripple_db", 1.9206) == "1.92"
    assert records.format_value("iref_ua", 525.13) == "525"


def test_headroom_known_answer(tmp_path):
    print("checking the headroom table reads 16 codes among ngspice's notes")
    margins = [112.0 + 5 * code for code in range(16)]
    margins[9] = 61.5
    path = tmp_path / "run.log"
    path.write_text(headroom_lines(margins))
    rows = records.read_headroom(path)
    assert sorted(rows) == list(range(16))
    assert rows[9] == (1.18, 0.62, 61.5, 510.0)
    summary = records.headroom_summary(rows)
    assert summary["nfet_margin_min_mv"] == 61.5 and summary["nfet_code"] == 9
    assert summary["dac_margin_min_mv"] == 450.0 and summary["dac_code"] == 15
    assert summary["vcas_min_v"] == 1.0 and math.isclose(summary["vcas_max_v"], 1.3)


@pytest.mark.parametrize("edit, reason", [
    (lambda text: text.replace("\n7 ", "\nx7 "), "missing code"),
    (lambda text: text.replace("\n7 ", "\n8 "), "repeated code"),
    (lambda text: text.replace(HEADROOM_HEADER, "code vcas"), "missing header"),
    (lambda text: text.replace("\n3 1.06 ", "\n3 1.06e "), "garbled number"),
    (lambda text: text + HEADROOM_HEADER + "\n", "second header"),
])
def test_headroom_bad_table_fails(tmp_path, edit, reason):
    print(f"checking a headroom table with a {reason} fails")
    path = tmp_path / "run.log"
    path.write_text(edit(headroom_lines([100.0] * 16)))
    with pytest.raises(MeasurementError):
        records.read_headroom(path)


def test_headroom_missing_file_fails(tmp_path):
    print("checking a missing headroom log fails")
    with pytest.raises(MeasurementError):
        records.read_headroom(tmp_path / "run.log")


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_lowest_code_in_both_orders(order):
    print(f"checking the smallest margin is picked with the codes fed {order}")
    rows = {code: (1.0, 0.8, 100.0 + abs(code - 6) * 7, 400.0) for code in range(16)}
    rows[11] = (1.0, 0.8, 90.0, 400.0)
    if order == "reversed":
        rows = dict(reversed(list(rows.items())))
    assert records.lowest_code(rows, 2) == (90.0, 11)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_lowest_code_tie_goes_to_lower_code(order):
    print(f"checking a tie goes to the lower code, fed {order}")
    rows = {code: (1.0, 0.8, 100.0, 400.0) for code in range(16)}
    rows[4] = rows[12] = (1.0, 0.8, 80.0, 400.0)
    if order == "reversed":
        rows = dict(reversed(list(rows.items())))
    assert records.lowest_code(rows, 2) == (80.0, 4)


def test_lowest_code_empty_fails():
    print("checking an empty table fails")
    with pytest.raises(MeasurementError):
        records.lowest_code({}, 2)


def write_sample(folder, code0, step=0.4):
    folder.mkdir(parents=True)
    gains = [code0 + step * code for code in range(16)]
    (folder / "trim_search.txt").write_text(
        "".join(f"{code} {gain:.6g}\n" for code, gain in enumerate(gains)))
    kept = min(range(16), key=lambda code: abs(gains[code] - 7.0))
    (folder / "trim_code.txt").write_text(f"{kept}\n")


def test_mismatch_known_answer(tmp_path):
    print("checking the spread of two samples: codes 7 and 9, sigma sqrt(2) at code 0")
    write_sample(tmp_path / "ff_m40_sample_1", 4.0, step=0.35)
    write_sample(tmp_path / "ff_m40_sample_2", 6.0, step=0.15)
    write_sample(tmp_path / "ss_85_sample_1", 1.0)
    samples = records.read_samples(tmp_path, "ff_m40", 2)
    summary = records.mismatch_summary(samples)
    assert summary["samples"] == 2
    assert (summary["code_min"], summary["code_max"]) == (7, 9)
    assert summary["range_ends"] == 0
    assert math.isclose(summary["s21_2g_min_db"], 7.05)
    assert math.isclose(summary["s21_2g_max_db"], 7.15)
    assert (summary["s21_code0_min_db"], summary["s21_code0_max_db"]) == (4.0, 6.0)
    assert math.isclose(summary["s21_code0_sigma_db"], math.sqrt(2))
    assert math.isclose(summary["step_max_db"], 0.35)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_mismatch_in_both_orders(tmp_path, order):
    print(f"checking the ranges do not depend on the sample order ({order})")
    starts = [3.0, 6.5, 5.0]
    folders = [tmp_path / f"sample_{index}" for index in range(3)]
    for folder, start in zip(folders, starts):
        write_sample(folder, start, step=0.3)
    samples = [(records.trim.read_search(folder / "trim_search.txt"),
                records.trim.read_kept(folder / "trim_code.txt")) for folder in folders]
    if order == "reversed":
        samples = samples[::-1]
    summary = records.mismatch_summary(samples)
    assert (summary["s21_code0_min_db"], summary["s21_code0_max_db"]) == (3.0, 6.5)
    assert (summary["code_min"], summary["code_max"]) == (2, 13)
    assert summary["range_ends"] == 0
    assert math.isclose(summary["step_max_db"], 0.3)


def test_mismatch_finds_the_largest_step():
    print("checking one 0.9 dB step among 0.4 dB steps is found, in either sample order")
    smooth = [(code, 4.0 + 0.4 * code) for code in range(16)]
    jump = [(code, 4.0 + 0.4 * code + (0.5 if code >= 8 else 0.0)) for code in range(16)]
    for samples in ([(smooth, 7), (jump, 6)], [(jump, 6), (smooth, 7)]):
        assert math.isclose(records.mismatch_summary(samples)["step_max_db"], 0.9)


def test_mismatch_counts_range_ends():
    print("checking samples kept at code 0 or 15 are counted as the range used up")
    table = [(code, 4.0 + 0.4 * code) for code in range(16)]
    samples = [(table, 7), ([(code, 7.3 + 0.4 * code) for code in range(16)], 0),
               ([(code, 0.5 + 0.4 * code) for code in range(16)], 15)]
    assert records.mismatch_summary(samples)["range_ends"] == 2


def test_mismatch_missing_sample_fails(tmp_path):
    print("checking a missing sample folder fails")
    write_sample(tmp_path / "ff_m40_sample_1", 4.0)
    write_sample(tmp_path / "ff_m40_sample_3", 4.0)
    with pytest.raises(MeasurementError):
        records.read_samples(tmp_path, "ff_m40", 3)


def test_mismatch_garbled_search_fails(tmp_path):
    print("checking a garbled search in one sample fails")
    write_sample(tmp_path / "ff_m40_sample_1", 4.0)
    write_sample(tmp_path / "ff_m40_sample_2", 4.0)
    (tmp_path / "ff_m40_sample_2" / "trim_search.txt").write_text("0 4.0\n1 x\n")
    with pytest.raises(MeasurementError):
        records.read_samples(tmp_path, "ff_m40", 2)


def test_mismatch_single_sample_fails():
    print("checking one sample gives no spread")
    with pytest.raises(MeasurementError):
        records.mismatch_summary([([(code, 4.0 + 0.4 * code) for code in range(16)], 7)])


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_worst_corner_in_both_orders(order):
    print(f"checking the longest wake-up is picked, fed {order}")
    wake = {"tt_27": 762.0, "ss_m40": 801.0, "ff_85": 690.0, "ss_85": 755.0, "ff_m40": 1021.0}
    if order == "reversed":
        wake = dict(reversed(list(wake.items())))
    assert records.worst_corner(wake) == "ff_m40"


@pytest.mark.parametrize("wake", [{}, {"tt_27": float("nan")}])
def test_worst_corner_bad_input_fails(wake):
    print(f"checking {wake} fails")
    with pytest.raises(MeasurementError):
        records.worst_corner(wake)


def test_round_picofarads():
    print("checking capacitors round to three digits in pF")
    assert math.isclose(records.round_picofarads(216.79e-12), 217e-12)
    assert math.isclose(records.round_picofarads(88.123e-12), 88.1e-12)
    assert math.isclose(records.round_picofarads(1.2345e-9), 1230e-12)


@pytest.mark.parametrize("threshold", [88e-12, 300e-12, 600e-12])
def test_bisection_brackets_threshold(threshold):
    print(f"checking six steps bracket a threshold of {threshold * 1e12:g} pF within 6 %")
    largest, smallest, trials = records.bisect_largest(
        lambda capacitance: capacitance <= threshold, 47e-12, 1e-9, 6)
    assert len(trials) == 6
    assert largest <= threshold < smallest
    assert smallest / largest < 1.06
    assert trials[0][0] == pytest.approx(217e-12)


def test_bisection_bad_bounds_fail():
    print("checking bounds in the wrong order or no steps fail")
    with pytest.raises(MeasurementError):
        records.bisect_largest(lambda capacitance: True, 1e-9, 47e-12, 6)
    with pytest.raises(MeasurementError):
        records.bisect_largest(lambda capacitance: True, 47e-12, 1e-9, 0)
