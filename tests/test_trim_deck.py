# Trim search deck on a stand-in amplifier

import re
import shutil
import subprocess

import pytest

from almond_line import trim
from bench_files import ROOT

SEARCH = ROOT / "benches" / "trim_search.inc"

# S21 rises by 0.33 dB a code from 4.6 dB, so code 7 (6.91 dB) is nearest 7 dB
STAND_IN = """trim search stand-in
VDD vdd 0 1.8
Vtrim0 trim0 0 dc 0
Vtrim1 trim1 0 dc 0
Vtrim2 trim2 0 dc 0
Vtrim3 trim3 0 dc 0
Vsource source 0 dc 0 ac 1
Rsource source p1 50
Rinput p1 0 50
Bamplifier p2 0 v = 'v(p1)*pow(10, (4.6 + 0.33*(v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3))/v(vdd))/20)'
Rload p2 0 50

{search}

.control
op
let applied = (v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3))/v(vdd)
echo "applied = $&applied"
.endc
.end
"""


def run_search(folder, offset=None):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    search = SEARCH.read_text()
    if offset is not None:
        search, count = re.subn(r"^\.param trim_offset=0$", f".param trim_offset={offset}",
                                search, flags=re.MULTILINE)
        assert count == 1, "the search no longer sets trim_offset=0 on one line"
    path = folder / "stand_in.spice"
    path.write_text(STAND_IN.format(search=search))
    result = subprocess.run([ngspice, "-b", str(path)], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    values = {}
    for name in ("code", "applied"):
        match = re.search(rf"^{name} = (\S+)\s*$", result.stdout, re.MULTILINE)
        values[name] = float(match.group(1)) if match else None
    values["kept"] = trim.read_kept(folder / "trim_code.txt")
    return values


def test_search_as_signed_off(tmp_path):
    print("checking the search as the benches include it applies and prints code 7")
    assert run_search(tmp_path) == {"code": 7, "applied": 7, "kept": 7}


@pytest.mark.parametrize("offset", [-1, 1])
def test_offset_moves_the_applied_code(tmp_path, offset):
    print(f"checking offset {offset:+d} applies and prints code {7 + offset}, and keeps 7")
    assert run_search(tmp_path, offset) == {"code": 7 + offset, "applied": 7 + offset, "kept": 7}


@pytest.mark.parametrize("offset", [-8, 9])
def test_offset_outside_the_codes(tmp_path, offset):
    print(f"checking offset {offset:+d} prints code -1 and leaves code 7 applied")
    assert run_search(tmp_path, offset) == {"code": -1, "applied": 7, "kept": 7}
