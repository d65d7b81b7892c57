# Ripple record tests

from pathlib import Path

import pytest

from almond_line import records, sweeps
from almond_line.errors import MeasurementError
from bench_files import TRIM_CODE, write_trim

ROOT = Path(__file__).resolve().parent.parent


def write_run(folder, code, ripple=1.01, minimum=5.78, post=None):
    folder.mkdir(parents=True)
    write_trim(folder)
    (folder / "run.log").write_text(f"code = {code}\ns21_code_db = 6.9\n")
    if post is None:
        post = f"s21_ripple_db = {ripple}\ns21_min_db = {minimum}\ns11_max_db = -9.8\n"
    (folder / "post.log").write_text(post)
    return folder


def test_folder_names():
    print("checking the kept and offset runs are named as signoff sim names them")
    assert records.offset_folder("out", "ss_85", 0).as_posix() == "out/spec/sparams/ss_85"
    assert records.offset_folder("out", "ff_m40", -1).as_posix() == \
        "out/spec/sparams/ff_m40_trim_offset_-1.0"


@pytest.mark.parametrize("offset", [-1, 0, 1])
def test_read_known_answer(tmp_path, offset):
    print(f"checking a run at offset {offset:+d} reads back code {TRIM_CODE + offset}")
    folder = write_run(tmp_path / "run", TRIM_CODE + offset)
    figures = records.read_offset_run(folder, offset)
    assert figures == {"code": TRIM_CODE + offset, "kept": TRIM_CODE,
                       "s21_ripple_db": 1.01, "s21_min_db": 5.78}


@pytest.mark.parametrize("code, post, reason", [
    (TRIM_CODE, None, "code that ignores the offset"),
    (-1, None, "code moved outside 0 to 15"),
    (TRIM_CODE + 1, "s21_ripple_db = 1.01\n", "missing minimum"),
    (TRIM_CODE + 1, "s21_ripple_db = 1.0.1\ns21_min_db = 5.78\n", "garbled ripple"),
    (TRIM_CODE + 1, "s21_ripple_db = nan\ns21_min_db = 5.78\n", "ripple that is not finite"),
])
def test_bad_run_fails(tmp_path, code, post, reason):
    print(f"checking a run at offset +1 with a {reason} fails")
    folder = write_run(tmp_path / "run", code, post=post)
    with pytest.raises(MeasurementError):
        records.read_offset_run(folder, 1)


@pytest.mark.parametrize("missing", ["run.log", "trim_search.txt", "trim_code.txt"])
def test_missing_file_fails(tmp_path, missing):
    print(f"checking a run without {missing} fails")
    folder = write_run(tmp_path / "run", TRIM_CODE)
    (folder / missing).unlink()
    with pytest.raises(MeasurementError):
        records.read_offset_run(folder, 0)


def test_search_that_kept_another_code_fails(tmp_path):
    print("checking a run whose search kept a code not nearest 7 dB fails")
    folder = write_run(tmp_path / "run", TRIM_CODE + 2)
    (folder / "trim_code.txt").write_text(f"{TRIM_CODE + 1}\n")
    with pytest.raises(MeasurementError):
        records.read_offset_run(folder, 1)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_worst_in_both_orders(order):
    print(f"checking the largest ripple is ss_85 at -1 and the lowest minimum ff_m40 at +1, fed {order}")
    runs = {("tt_27", 0): {"s21_ripple_db": 0.7, "s21_min_db": 6.4},
            ("ss_85", -1): {"s21_ripple_db": 1.9, "s21_min_db": 6.0},
            ("ff_m40", 1): {"s21_ripple_db": 1.2, "s21_min_db": 5.6}}
    if order == "reversed":
        runs = dict(reversed(list(runs.items())))
    worst = records.ripple_worst(runs)
    assert worst["ripple"] == (1.9, ("ss_85", -1))
    assert worst["minimum"] == (5.6, ("ff_m40", 1))


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_worst_tie_goes_to_first(order):
    print(f"checking a tied ripple goes to the run listed first, fed {order}")
    keys = [("ss_85", 1), ("ff_m40", -1)]
    if order == "reversed":
        keys.reverse()
    runs = {key: {"s21_ripple_db": 1.5, "s21_min_db": 6.0} for key in keys}
    assert records.ripple_worst(runs)["ripple"][1] == keys[0]


def test_worst_of_nothing_fails():
    print("checking an empty set of runs fails")
    with pytest.raises(MeasurementError):
        records.ripple_worst({})


def fake_signoff(commands, ripple):
    """Stand in for signoff sim: write the runs that a command asks for."""
    def run(command, log):
        commands.append(command)
        out = Path(command[command.index("--out") + 1])
        corners = command[command.index("--corner") + 1].split(",")
        offsets = [0]
        if "--at" in command:
            name, values = command[command.index("--at") + 1].split("=")
            assert name == records.OFFSET_PARAMETER
            offsets = [int(value) for value in values.split(",")]
        for corner in corners:
            for offset in offsets:
                write_run(records.offset_folder(out, corner, offset), TRIM_CODE + offset,
                          ripple=ripple[(corner, offset)], minimum=6.0 - 0.1 * offset)
        return ""
    return run


def test_record_runs_and_prints(tmp_path, monkeypatch, capsys):
    print("checking the record runs five corners, then each of them at -1 and +1")
    ripple = {(corner, 0): 0.5 + 0.1 * index for index, corner in enumerate(sweeps.CORNERS)}
    ripple.update({(corner, offset): 0.4 for corner in sweeps.CORNERS for offset in (-1, 1)})
    ripple.update({("ss_85", -1): 1.1, ("ss_85", 1): 0.7, ("ff_m40", -1): 1.3, ("ff_m40", 1): 0.6})
    commands = []
    monkeypatch.setattr(sweeps, "run_signoff", fake_signoff(commands, ripple))
    assert sweeps.ripple(tmp_path, schematic=True) == 0
    assert len(commands) == 2 and all("--schematic" in command for command in commands)
    assert "--at" not in commands[0]
    assert commands[1][commands[1].index("--at") + 1] == "trim_offset=-1,1"
    assert commands[1][commands[1].index("--corner") + 1] == ",".join(sweeps.CORNERS)
    printed = capsys.readouterr().out
    assert "| ff_m40 | -1 | 6 | 1.30 | 6.10 | met |" in printed
    assert "| tt_27 | 0 | 7 | 0.50 | 6.00 | met |" in printed
    assert "Largest ripple: 1.30 dB at ff_m40, code 6 (offset -1)." in printed
    assert "Lowest minimum: 5.90 dB at tt_27, code 8 (offset +1)." in printed


def test_record_with_a_failed_run_names_no_worst(tmp_path, monkeypatch, capsys):
    print("checking a run that gave no figure is counted and no worst is named")
    ripple = {(corner, offset): 1.0 for corner in sweeps.CORNERS for offset in (-1, 0, 1)}
    commands = []
    fake = fake_signoff(commands, ripple)

    def run(command, log):
        fake(command, log)
        if "--at" in command:
            (records.offset_folder(Path(command[command.index("--out") + 1]), "ff_m40", 1)
             / "post.log").unlink()
        return ""

    monkeypatch.setattr(sweeps, "run_signoff", run)
    assert sweeps.ripple(tmp_path) == 1
    printed = capsys.readouterr().out
    assert "| ff_m40 | +1 | not measured" in printed
    assert "Largest ripple" not in printed


@pytest.mark.parametrize("arguments", [
    ["ripple", "--out", "x", "--corner", "tt_99"],
    ["ripple", "--out", "x", "--corner", "ss_85,ss_85"],
    ["drift", "--out", "x", "--schematic"],
    ["drift", "--out", "x", "--corner", "ss_85"],
])
def test_options_refused(arguments):
    print(f"checking {' '.join(arguments)} is refused")
    with pytest.raises(SystemExit):
        sweeps.main(arguments)


def test_signed_off_benches_keep_the_code():
    print("checking the trim search applies its kept code unless a run sets trim_offset")
    number, value = records.param_assignment(ROOT / "benches/trim_search.inc", "trim_offset")
    assert value == "0"
    paths = [ROOT / "signoff/almond_line.toml", *sorted((ROOT / "benches").rglob("*.spice")),
             *sorted((ROOT / "benches").glob("*.toml"))]
    for path in paths:
        assert "trim_offset" not in path.read_text(), path
