# Wake deck figures on a stand-in amplifier

import pytest

from almond_line import model_fit, sweeps
from bench_files import ROOT, run_stand_in

DECK = ROOT / "benches" / "wake.spice"
NAMES = ("vgb_overshoot_mv", "supply_overshoot_pct")
TONE = "sin(2*3.14159265*2e9*time)"
HARMONIC = "sin(4*3.14159265*2e9*time)"


def stand_in(vgb, supply, vgb_node="vgb"):
    """Return a deck with the wake deck's control section around behavioural VGB and supply."""
    text = DECK.read_text()
    control = text[text.index(".control"):]
    return f"""wake deck stand-in
.param wake_stop=1010n
.csparam wake_stop={{wake_stop}}
VDD vdd 0 1.8
Bsupply vdd 0 i = 'time > 10n ? {supply} : 1u'
Xdut p2 almond_line
Rload p2 0 50

.subckt almond_line RF_OUT
Bvgb {vgb_node} 0 v = 'time > 10n ? {vgb} : 0'
Rvgb {vgb_node} 0 1k
Bout RF_OUT 0 v = '0.02*{TONE}'
.ends almond_line

{control}"""


def run_deck(folder, deck):
    return run_stand_in(folder, deck, NAMES, r"^{name} = (\S+)\s*$")


def test_bump_on_tone(tmp_path):
    print("checking a 4 mV VGB bump and a 2 % supply bump under a 2 and 4 GHz ripple")
    vgb = "0.768 + 4m*exp(-((time - 250n)/40n)**2)"
    supply = f"5m*(1 + 0.02*exp(-((time - 300n)/20n)**2)) + 3m*{TONE} + 1.5m*{HARMONIC}"
    values = run_deck(tmp_path, stand_in(vgb, supply))
    assert values["vgb_overshoot_mv"] == pytest.approx(4.0, abs=0.02)
    assert values["supply_overshoot_pct"] == pytest.approx(2.0, abs=0.02)


def test_settling_from_below(tmp_path):
    print("checking VGB and a rippled supply that rise to their final values give no overshoot")
    vgb = "0.768*(1 - exp(-(time - 10n)/50n))"
    supply = f"5m*(1 - exp(-(time - 10n)/50n)) + 3m*{TONE} + 1.5m*{HARMONIC}"
    values = run_deck(tmp_path, stand_in(vgb, supply))
    assert values["vgb_overshoot_mv"] == pytest.approx(0.0, abs=0.01)
    assert values["supply_overshoot_pct"] == pytest.approx(0.0, abs=0.01)


def test_missing_vgb_prints_nothing(tmp_path):
    print("checking a part without a VGB net prints no VGB figure")
    vgb = "0.768"
    supply = "5m"
    values = run_deck(tmp_path, stand_in(vgb, supply, vgb_node="vbias"))
    assert values["vgb_overshoot_mv"] is None


def test_coupling_record_follows_the_bench():
    bench_ns = model_fit.read_param(DECK, "wake_stop") * 1e9
    print(f"checking the coupling record starts from the bench's {bench_ns:g} ns and adds 5 ns a pF")
    assert sweeps.record_ns(47e-12) == pytest.approx(bench_ns)
    assert sweeps.record_ns(22e-12) == pytest.approx(bench_ns)
    assert sweeps.record_ns(220e-12) == pytest.approx(bench_ns + 870)
