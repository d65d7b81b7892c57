# Layout plot floorplan reader tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

from floorplan import Block, FloorplanError, read_floorplan  # noqa: E402


def write(folder, text):
    path = folder / "da_core_floorplan.txt"
    path.write_text(text)
    return path


def test_good_file(tmp_path):
    print("checking every block reads back with its name and corners, in file order")
    path = write(tmp_path, "block cell 1 87.66 236.6 111.06 251.45\n"
                           "block RG 2.8 3.3 30.62 11.01\n"
                           "block VCAS decap 1 86.66 236.1 127.12 275.1\n")
    assert read_floorplan(path) == [
        Block("cell 1", 87.66, 236.6, 111.06, 251.45),
        Block("RG", 2.8, 3.3, 30.62, 11.01),
        Block("VCAS decap 1", 86.66, 236.1, 127.12, 275.1),
    ]


def test_quoted_names(tmp_path):
    print("checking a name in Tcl braces or double quotes reads without them")
    path = write(tmp_path, "block {VGB decap} 16.7 30.6 80.66 161.6\n"
                           'block "PD switches" 38.48 4.05 66.87 14.04\n')
    assert [block.name for block in read_floorplan(path)] == ["VGB decap", "PD switches"]


def test_comment_lines(tmp_path):
    print("checking comment and blank lines are skipped")
    path = write(tmp_path, "# da_core floorplan, um\n"
                           "\n"
                           "  # indented comment\n"
                           "block DC block 135.12 30.6 198.78 298.3\n"
                           "#block dummy 0 0 1 1\n")
    assert read_floorplan(path) == [Block("DC block", 135.12, 30.6, 198.78, 298.3)]


def test_only_comments(tmp_path):
    print("checking a file of comments gives no blocks")
    assert read_floorplan(write(tmp_path, "# nothing placed yet\n")) == []


@pytest.mark.parametrize("line", ["block RG 2.8 3.3 30.62", "block 2.8 3.3 30.62 11.01", "block"])
def test_wrong_field_count(tmp_path, line):
    print(f"checking {line!r} fails on its field count")
    with pytest.raises(FloorplanError, match=r":2: \d fields, expected at least 6"):
        read_floorplan(write(tmp_path, f"# header\n{line}\n"))


@pytest.mark.parametrize("field", ["30,62", "x", "nan", "inf", "1e"])
def test_bad_number(tmp_path, field):
    print(f"checking {field!r} as a corner fails")
    with pytest.raises(FloorplanError, match=rf":1: '{field}' is not a coordinate"):
        read_floorplan(write(tmp_path, f"block RG 2.8 3.3 {field} 11.01\n"))


def test_other_keyword(tmp_path):
    print("checking a line that is not a block fails")
    with pytest.raises(FloorplanError, match=r":1: expected 'block NAME X0 Y0 X1 Y1'"):
        read_floorplan(write(tmp_path, "rect RG 2.8 3.3 30.62 11.01\n"))


def test_empty_block(tmp_path):
    print("checking a block with its corners swapped fails")
    with pytest.raises(FloorplanError, match=r"block 'RG' needs X0 < X1 and Y0 < Y1"):
        read_floorplan(write(tmp_path, "block RG 30.62 3.3 2.8 11.01\n"))


def test_missing_file(tmp_path):
    print("checking a missing floorplan fails")
    with pytest.raises(FloorplanError, match="no floorplan file"):
        read_floorplan(tmp_path / "da_core_floorplan.txt")
