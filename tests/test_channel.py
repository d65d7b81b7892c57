# Channel input resistance record tests

import math
import re
from pathlib import Path

import pytest

from almond_line import records, sweeps
from almond_line.errors import MeasurementError
from bench_files import device_sizes

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/channel.spice"
DECK_DEVICES = (("XB2", "XCELLB"), ("XT2", "XCELLT"), ("XB2", "XRG0"), ("XB2", "XRG2"))

# tt_27 on the schematic, as the deck printed it
FIGURES = {
    "code": 7.0, "vgs_v": 0.788879, "vcas_v": 1.08253, "vds_v": 0.306555, "cell_ma": 1.36894,
    "amp_cell_ma": 1.36954, "id_ma": 1.36887, "id2_ma": 1.36887, "gm_ms": 19.2705,
    "r_5gm_ohm": 10.3785, "rii_ohm": 3.37576,
    "re_rg0_1g_ohm": 0.831275, "re_rg0_2g_ohm": 0.830881, "re_rg0_3g_ohm": 0.830226,
    "re_rg2_1g_ohm": 4.20703, "re_rg2_2g_ohm": 4.20664, "re_rg2_3g_ohm": 4.20598,
    "r_rg2_1g_ohm": 3.37576, "r_rg2_2g_ohm": 3.37576, "r_rg2_3g_ohm": 3.37576,
}


@pytest.mark.parametrize("core_name, deck_name", DECK_DEVICES)
def test_deck_devices_match_da_core(core_name, deck_name):
    print(f"checking {deck_name} of the channel deck against {core_name} of da_core")
    core = device_sizes(ROOT / "circuit/da_core.spice", core_name)
    deck = device_sizes(DECK, deck_name)
    assert deck == core


def test_override_names_a_device_of_the_deck():
    print("checking the altermod line names the model copy of XRG2 and nothing else")
    text = DECK.read_text()
    targets = re.findall(r"^altermod\s+(\S+):\S+\s+rgatemod\s*=\s*2\s*$", text, re.MULTILINE)
    assert targets == ["xrg2"]
    assert re.search(r"^XRG2\s", text, re.MULTILINE)
    assert "altermod xrg0" not in text.lower()


def test_summary_known_answer():
    print("checking tt_27's figures give 3.376 ohm at every frequency")
    added = records.channel_summary(dict(FIGURES))
    assert list(added) == list(records.CHANNEL_GHZ)
    for ghz in records.CHANNEL_GHZ:
        assert math.isclose(added[ghz], 3.376, abs_tol=1e-3)


@pytest.mark.parametrize("changes, reason", [
    ({"amp_cell_ma": 1.25}, "copied cell 9 % off the amplifier's cells"),
    ({"id2_ma": 1.38}, "devices under test at two currents"),
    ({"r_5gm_ohm": 9.0}, "1/(5 gm) that gm does not give"),
    ({"gm_ms": 0.0, "r_5gm_ohm": math.inf}, "gm of zero"),
    ({"r_rg2_2g_ohm": 3.5}, "printed difference that the real parts do not give"),
    ({"re_rg2_1g_ohm": 0.831275, "r_rg2_1g_ohm": 0.0}, "override that changed nothing"),
    ({"rii_ohm": 3.6}, "change away from the model's 1/gcrg"),
])
def test_summary_bad_run_fails(changes, reason):
    print(f"checking a run with a {reason} fails")
    figures = dict(FIGURES, **changes)
    with pytest.raises(MeasurementError):
        records.channel_summary(figures)


def figure_log(figures):
    return "".join(f"{name} = {value:.6g}\n" for name, value in figures.items())


def fake_channel(commands, broken=()):
    """Stand in for signoff sim: write a channel run folder for every corner."""
    def run(command, log):
        commands.append(command)
        out = Path(command[command.index("--out") + 1])
        for corner in command[command.index("--corner") + 1].split(","):
            folder = out / "spec" / "channel" / corner
            folder.mkdir(parents=True)
            figures = dict(FIGURES)
            if corner in broken:
                figures["rii_ohm"] = 5.0
            (folder / "run.log").write_text(figure_log(figures))
        return ""
    return run


def test_record_prints_every_corner(tmp_path, monkeypatch, capsys):
    print("checking the record runs the schematic at five corners and prints both tables")
    commands = []
    monkeypatch.setattr(sweeps, "run_signoff", fake_channel(commands))
    assert sweeps.channel(tmp_path / "channel") == 0
    assert len(commands) == 1 and "--schematic" in commands[0]
    assert commands[0][commands[0].index("--corner") + 1] == ",".join(sweeps.CORNERS)
    printed = capsys.readouterr().out
    for corner in sweeps.CORNERS:
        assert f"| {corner} | 7 | 0.7889 | 0.3066 | 1.369 | 19.27 | 10.38 | 3.376 | 3.376 | 0.33 |" \
            in printed
        assert f"| {corner} | 0.831 | 0.831 | 0.830 | 4.207 | 4.207 | 4.206 | 3.376 | 3.376 | 3.376 |" \
            in printed


def test_record_counts_a_refused_corner(tmp_path, monkeypatch, capsys):
    print("checking a corner whose change misses 1/gcrg is counted and shown as not measured")
    commands = []
    monkeypatch.setattr(sweeps, "run_signoff", fake_channel(commands, broken=("ss_85",)))
    assert sweeps.channel(tmp_path / "channel") == 1
    printed = capsys.readouterr().out
    assert printed.count("| ss_85 | not measured |") == 2
