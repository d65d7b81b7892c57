# Supply figures of the sparams deck on a stand-in amplifier

import pytest

from bench_files import ROOT, run_stand_in

DECK = ROOT / "benches" / "sparams.spice"
NAMES = ("supply_ma", "supply_mw")


def stand_in(load, supply="VDD vdd 0 1.8"):
    """Return a deck with the sparams deck's control section around a resistive supply load."""
    text = DECK.read_text()
    control = text[text.index(".control"):]
    return f"""sparams deck stand-in
{supply}
{load}
Vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
Vport2 p2 0 dc 0 ac 0 portnum 2 z0 50
Rthrough p1 p2 50
Rshunt1 p1 0 1k
Rshunt2 p2 0 1k

{control}"""


def run_deck(folder, deck):
    return run_stand_in(folder, deck, NAMES, r"^{name}[ \t]*=[ \t]*(\S+)")


def test_drawn_current_is_positive_in_milliamps(tmp_path):
    print("checking 270 ohm on 1.8 V prints 6.667 mA drawn and 12.0 mW")
    values = run_deck(tmp_path, stand_in("Rload vdd 0 270"))
    assert values["supply_ma"] == pytest.approx(1.8 / 270 * 1e3, rel=1e-4)
    assert values["supply_mw"] == pytest.approx(1.8**2 / 270 * 1e3, rel=1e-4)


def test_returned_current_is_negative(tmp_path):
    print("checking a load that drives 2 mA back into VDD prints -2 mA")
    values = run_deck(tmp_path, stand_in("Iback 0 vdd dc 2m"))
    assert values["supply_ma"] == pytest.approx(-2.0, rel=1e-4)
    assert values["supply_mw"] == pytest.approx(-3.6, rel=1e-4)


def test_missing_supply_prints_nothing(tmp_path):
    print("checking a deck whose supply source is missing prints no supply figure")
    values = run_deck(tmp_path, stand_in("Rload vdd 0 270", supply="Vother vdd 0 1.8"))
    assert values["supply_ma"] is None
    assert values["supply_mw"] is None
