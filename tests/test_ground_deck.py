# Ground deck and port reference on stand-in circuits

import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from almond_line.wrdata import read_wrdata
from bench_files import ROOT

DECK = ROOT / "benches" / "ground.spice"
Z0 = 50.0
FREQUENCIES = (1e9, 2e9, 3e9)

# Resistive two-port whose port 2 returns through an inductance to ground
PORT_DECK = """port reference stand-in
Vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
Vport2 p2 {return_node} dc 0 ac 0 portnum 2 z0 50
Rthrough p1 p2 50
Rshunt1 p1 0 1k
Rshunt2 p2 x 1k
Lreturn x 0 1n
.control
sp lin 3 1e9 3e9
wrdata sparams.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
"""

# Amplifier between RF_IN and RF_OUT, both referred to VSS, whose gain rises 0.33 dB a code
AMPLIFIER = """.subckt almond_line RF_IN RF_OUT VDD VSS PD TRIM0 TRIM1 TRIM2 TRIM3
Rin RF_IN VSS 50
Gcell RF_OUT VSS cur = '-0.0679*v(RF_IN, VSS)*pow(10, 0.33*(v(TRIM0) + 2*v(TRIM1) + 4*v(TRIM2) + 8*v(TRIM3))/v(VDD)/20)'
Rout RF_OUT VSS 50
Rtrim0 TRIM0 0 1g
Rtrim1 TRIM1 0 1g
Rtrim2 TRIM2 0 1g
Rtrim3 TRIM3 0 1g
Rpd PD 0 1g
.ends almond_line
"""


def ngspice():
    path = shutil.which("ngspice")
    assert path, "ngspice is not on PATH"
    return path


def nodal_s(freq, return_through_inductor):
    """S-matrix of PORT_DECK at 50 ohm, from the nodal equations of p1, p2 and x."""
    omega = 2 * np.pi * freq
    admittance = np.zeros((3, 3), dtype=complex)

    def branch(a, b, y):
        for i, j, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if i is not None and j is not None:
                admittance[i, j] += sign * y

    branch(0, 1, 1 / 50)
    branch(0, None, 1 / 1000)
    branch(1, 2, 1 / 1000)
    branch(2, None, 1 / (1j * omega * 1e-9))

    # Drive each port between its own two nodes
    port2_return = 2 if return_through_inductor else None
    drives = [np.array([1, 0, 0]), np.array([0, 1, -1 if port2_return is not None else 0])]
    z = np.zeros((2, 2), dtype=complex)
    for column, drive in enumerate(drives):
        voltage = np.linalg.solve(admittance, drive)
        z[0, column] = voltage[0]
        z[1, column] = voltage[1] - (voltage[2] if port2_return is not None else 0)
    identity = np.eye(2)
    return (z - Z0 * identity) @ np.linalg.inv(z + Z0 * identity)


def run_port_deck(folder, return_node):
    (folder / "port.spice").write_text(PORT_DECK.format(return_node=return_node))
    subprocess.run([ngspice(), "-b", "port.spice"], cwd=folder, capture_output=True, text=True,
                   timeout=120, check=True)
    freq, values = read_wrdata(folder / "sparams.txt", vectors=4, complex_values=True)
    s = np.empty((len(freq), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = values.T
    return freq, s


def test_port_referred_to_a_node_other_than_ground(tmp_path):
    print("checking sp with port 2 across p2 and x gives the 50 ohm S-matrix of the nodal model")
    freq, s = run_port_deck(tmp_path, "x")
    assert np.allclose(freq, FREQUENCIES)
    for index, frequency in enumerate(FREQUENCIES):
        assert np.allclose(s[index], nodal_s(frequency, True), atol=1e-6)


def test_port_referred_to_ground_differs(tmp_path):
    print("checking the same network with port 2 on ground gives another S-matrix")
    _, floating = run_port_deck(tmp_path, "x")
    _, grounded = run_port_deck(tmp_path, "0")
    for index, frequency in enumerate(FREQUENCIES):
        assert np.allclose(grounded[index], nodal_s(frequency, False), atol=1e-6)
    assert np.max(np.abs(floating[:, 1, 0] - grounded[:, 1, 0])) > 0.01


def ground_deck(search_across_port=True, **parameters):
    """Return the ground deck around the stand-in amplifier, with its parameters set last."""
    text = DECK.read_text()
    text = text.replace(".include ../circuit/almond_line.spice", AMPLIFIER)
    text = re.sub(r"^\.include (\S+)$", lambda match: f".include {ROOT / 'benches' / match[1]}",
                  text, flags=re.MULTILINE)
    if not search_across_port:
        text, count = re.subn(r"^set port2_return = load_ground$", "", text, flags=re.MULTILINE)
        assert count == 1
    assignments = "".join(f".param {name}={value}\n" for name, value in parameters.items())
    text = text.replace("\n.end\n", f"\n.param vdd=1.8\n{assignments}.end\n")
    return text


def run_ground(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ground.spice").write_text(deck)
    result = subprocess.run([ngspice(), "-b", "ground.spice"], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    post = subprocess.run([sys.executable, "-m", "almond_line.post", "ground"], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    print(post.stderr.strip())
    figures = {}
    for line in post.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    code = re.search(r"^code = (\S+)", result.stdout, re.MULTILINE)
    return result, post, figures, float(code.group(1)) if code else None


@pytest.mark.parametrize("load_on_macro", [0, 1])
def test_no_inductance_matches_either_reference(tmp_path, load_on_macro):
    print(f"checking 0 nH with load_on_macro={load_on_macro} gives the grounded figures")
    _, post, figures, code = run_ground(tmp_path / "zero", ground_deck(
        ground_inductance=0, load_on_macro=load_on_macro))
    _, _, reference, reference_code = run_ground(tmp_path / "plain", ground_deck(
        ground_inductance=0, load_on_macro=1 - load_on_macro))
    assert post.returncode == 0
    assert code == reference_code == 7
    assert figures == pytest.approx(reference, rel=1e-9, abs=1e-9)


def test_load_on_macro_is_read_across_the_port(tmp_path):
    print("checking 1 nH with the load on VSS keeps the stand-in's own gain and code")
    _, post, figures, code = run_ground(tmp_path / "run", ground_deck(
        ground_inductance="1n", load_on_macro=1))
    assert post.returncode == 0
    assert code == 7
    assert "k_min_ghz" in figures


def test_search_against_the_board_fails_the_post(tmp_path):
    print("checking a search read against the board's ground is refused by the post")
    _, post, figures, _ = run_ground(tmp_path / "run", ground_deck(
        search_across_port=False, ground_inductance="1n", load_on_macro=1))
    assert post.returncode != 0
    assert figures == {}
    assert "another node than its own return" in post.stderr


def test_other_load_reference_fails(tmp_path):
    print("checking load_on_macro=0.5 stops the deck before the sweep")
    result, post, figures, _ = run_ground(tmp_path / "run", ground_deck(load_on_macro=0.5))
    assert "load_on_macro is 0.5, not 0 or 1" in result.stdout + result.stderr
    assert not (tmp_path / "run" / "sparams.txt").exists()
    assert post.returncode != 0
    assert figures == {}
