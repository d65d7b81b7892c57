# Model bench: extract, compile and compare

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from almond_line import model_fit, trim
from almond_line.errors import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
SOURCE = ROOT / "model" / "almond_line.va"
PLACEHOLDER = re.compile(r"@(\w+)@")
CORNERS = ("tt_27", "ss_m40", "ff_85", "ss_85", "ff_m40")

# tone and sweep settings
TONE = 2e9
TONE_STEP = 2e-12
TONE_STOP = 20e-9
TONE_PERIODS = 10
TONE_LEVELS_DBM = (-30, -20, -16, -14, -12, -11, -10, -9, -8, -7, -6, -5, -4, -3, -2, -1, 0,
                   1, 2, 3, 4, 5, 6, 8, 10)
TRANSISTOR_LEVELS_DBM = (-30, -12, -8, -6, -4, -3, -2, -1, 0, 1, 2, 3, 4, 6)
TERMINATION_TOP = 4e9
GDS_FREQUENCY = 100e6
DRAIN_STEPS = 4
RELEASE = 10.1e-9
CORE_INSTANCE = re.compile(r"^XCORE\s.*\bda_core\s*$", re.MULTILINE | re.IGNORECASE)
SWEPT_NODES = ("g1", "d1")
BIAS_AGREEMENT = 1e-4


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set; run this bench through signoff")
    return value


def fill(template, values):
    """Write a deck from its template, refusing a placeholder that has no value."""
    text = Path(template).read_text()

    def replace(match):
        key = match.group(1)
        if key not in values:
            raise MeasurementError(f"{template}: no value for @{key}@")
        return str(values[key])

    return PLACEHOLDER.sub(replace, text)


def run(command, log, folder):
    progress(" ".join(str(part) for part in command))
    with open(folder / log, "w") as output:
        result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                check=False)
    text = (folder / log).read_text()
    if result.returncode != 0:
        raise MeasurementError(f"{command[0]} exited with {result.returncode}; see {folder / log}")
    return text


def simulate(folder, name, deck_text):
    deck = folder / f"{name}.spice"
    deck.write_text(deck_text)
    text = run(["ngspice", "-b", deck.name], f"{name}.log", folder)

    # Refuse a run that ngspice finished with an error it did not turn into an exit code
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith(("error", "pperror")) or "fatal" in lowered \
                or "no convergence" in lowered \
                or "timestep too small" in lowered:
            raise MeasurementError(f"{folder / (name + '.log')}: {line.strip()}")
    return text


def core_instance(deck):
    """Return the one XCORE line of a deck and its nodes other than ground."""
    lines = CORE_INSTANCE.findall(deck)
    if len(lines) != 1:
        raise MeasurementError(f"expected one 'XCORE ... da_core' line in the fixture, "
                               f"found {len(lines)}")
    nodes = [node for node in lines[0].split()[1:-1] if node != "0"]
    missing = [node for node in SWEPT_NODES if node not in nodes]
    if missing:
        raise MeasurementError(f"the fixture's core has no node {', '.join(missing)} to sweep")
    return lines[0], nodes


def held_sources(levels):
    """Hold every core node but the swept ones at its level from the fixture."""
    return "\n".join(f"Vheld_{node} {node} 0 dc {level}" for node, level in levels.items()
                     if node not in SWEPT_NODES)


def code_levels(code, vdd):
    return {f"trim{bit}": f"{vdd * ((code >> bit) & 1):g}" for bit in range(4)}


def model_card(parameters):
    return "\n".join(f"+ {name}={value:.6g}" for name, value in parameters.items())


def tone_runs(amplitudes):
    runs = []
    for index, amplitude in enumerate(amplitudes):
        runs += [f"alter @vsource[sin] = [ 0 {amplitude:.6g} {TONE:g} ]",
                 f"tran {TONE_STEP:g} {TONE_STOP:g} 0 {TONE_STEP:g}",
                 "linearize v(p2)",
                 f"wrdata tone_{index:02d}.txt v(p2)",
                 "destroy all"]
    return "\n".join(runs)


def tone_gains(folder, amplitudes):
    """Gain of the 2 GHz tone at each level, from the tone records of a run."""
    gains = []
    for index, amplitude in enumerate(amplitudes):
        time, output = model_fit.read_transfer(folder / f"tone_{index:02d}.txt").T
        gains.append(20 * math.log10(2 * model_fit.fundamental(time, output, TONE, TONE_PERIODS)
                                     / amplitude))
    return gains


def transistor_tones():
    """Step the tone through the trimmed transistors, a record too long for every run."""
    folder = Path(environment("SIGNOFF_DIR"))
    values = {"header": environment("SIGNOFF_HEADER"), "netlist": environment("SIGNOFF_NETLIST"),
              "root": ROOT}
    amplitudes = [model_fit.amplitude_for(level) for level in TRANSISTOR_LEVELS_DBM]
    progress(f"stepping the tone through the transistors at {environment('SIGNOFF_CORNER')}")
    simulate(folder, "tones", fill(DECKS / "tones.spice", dict(values, tones=tone_runs(amplitudes))))
    code = trim.check_search(trim.read_search(folder / "trim_search.txt"),
                             trim.read_kept(folder / "trim_code.txt"))
    gains = tone_gains(folder, amplitudes)
    for level, gain in zip(TRANSISTOR_LEVELS_DBM, gains):
        progress(f"{level:+d} dBm: {gain:.3f} dB")
    print(f"code = {code}")
    print(f"small_signal_tone_gain_db = {gains[0]:.4f}")
    print(f"p1db_transistors_dbm = {model_fit.compression_point(TRANSISTOR_LEVELS_DBM, gains):.3f}")
    return 0


def printed(log, name):
    """Return the value that a command bench printed as 'name = number' in its log."""
    values = [line.split("=", 1)[1] for line in model_fit.read_text(log).splitlines()
              if line.startswith(f"{name} = ")]
    if len(values) != 1:
        raise MeasurementError(f"{log}: expected one '{name} = ...' line, found {len(values)}")
    return model_fit.parse_number(values[0].strip(), log)


def linearity(out):
    """Run the model and the transistors' tones at the five corners and compare P1dB."""
    from almond_line import sweeps

    out = Path(out)
    command = sweeps.signoff_command("benches/linearity.toml", ["model", "tones"], CORNERS, out,
                                     samples=0, jobs=2)
    sweeps.run_signoff(command, out.with_suffix(".log"))
    print("| Corner | Code | Model P1dB (dBm) | Transistors P1dB (dBm) | Model less transistors (dB) |")
    print("|---|---|---|---|---|")
    for corner in CORNERS:
        model_log = out / "spec" / "model" / corner / "command.log"
        tones_log = out / "spec" / "tones" / corner / "command.log"
        code = int(printed(tones_log, "code"))
        if int(printed(model_log, "code")) != code:
            raise MeasurementError(f"{corner}: the model and the tones kept different codes")
        model, transistors = printed(model_log, "p1db_in_dbm"), printed(tones_log, "p1db_transistors_dbm")
        print(f"| {corner} | {code} | {model:.1f} | {transistors:.1f} | {model - transistors:+.1f} |")
    return 0


def extract(folder, netlist):
    """Read the transistor runs and return the model's parameters."""
    text = Path(netlist).read_text()
    operating = model_fit.read_values(folder / "operating_point.txt")
    code = int(operating["code"])
    vgb_codes = model_fit.read_code_table(folder / "bias_codes.txt")
    currents = model_fit.read_row(folder / "cell_currents.txt", 4)

    # The first cell's sweeps run on the core alone, so check that its bias is the fixture's
    alone = model_fit.read_printed(folder / "cell_current.txt", ("current",))["current"]
    if abs(alone - currents[0]) > BIAS_AGREEMENT * abs(currents[0]):
        raise MeasurementError(f"the first cell draws {alone:.6g} A on the core alone but "
                               f"{currents[0]:.6g} A in the fixture")

    # cell and pads
    freq, matrix = model_fit.read_ports(folder)
    at_tone = model_fit.at_frequency(freq, matrix, TONE)
    cell = model_fit.cell_parameters(at_tone, TONE)

    # Read the output conductance low in the band, because at GHz the cascode's feedback can
    # make the drain's real part negative
    low_band = model_fit.cell_parameters(model_fit.at_frequency(freq, matrix, GDS_FREQUENCY),
                                         GDS_FREQUENCY)
    index = model_fit.PORTS.index
    pad_gate = model_fit.pad_capacitance(at_tone, TONE, index("padg"))
    pad_drain = model_fit.pad_capacitance(at_tone, TONE, index("padd"))
    nodes = ("G1", "G2", "G3", "G4", "D1", "D2", "D3", "D4", "GT", "DT")
    core_wires = model_fit.wire_caps(text, nodes)
    top = model_fit.read_text(ROOT / "circuit" / "almond_line.spice")
    top_wires = model_fit.wire_caps(top, nodes + ("VGB",), "almond_line")
    wires = {node: core_wires[node] + top_wires[node] for node in nodes}

    # terminations, fitted up to the band's top
    band = freq <= TERMINATION_TOP
    gate_end = model_fit.fit_termination(freq[band], matrix[band, index("gt"), index("gt")],
                                         core_wires["GT"])
    drain_end = model_fit.fit_termination(freq[band], matrix[band, index("dt"), index("dt")],
                                          core_wires["DT"], shunt_conductance=False)

    # law of the first cell
    transfer = model_fit.read_transfer(folder / "transfer.txt")
    law = model_fit.fit_law(transfer[:, 0], transfer[:, 1], operating["vgb"], currents[0],
                            cell["gm"])

    # drain's pull, held to the cell's gds at the bias
    sweeps = [model_fit.read_transfer(folder / f"drain_{step}").T for step in range(DRAIN_STEPS)]
    drain = model_fit.fit_drain(sweeps, currents[0], low_band["gds"], law["i_max"])

    # bias settling
    time, vgb = model_fit.read_transfer(folder / "settling.txt").T
    settle, _ = model_fit.settling_time(time, vgb, RELEASE)
    tau_node = gate_end["c"] / gate_end["g"]
    tau_bias = model_fit.fit_settling(settle, tau_node)

    # The gate loss sits behind the cell's own capacitance, so it grows with frequency
    cell_cgs = cell["c_gate_node"] - pad_gate - core_wires["G1"]
    if cell_cgs <= 0 or cell["gate_loss"] <= 0:
        raise MeasurementError(f"cell gate capacitance {cell_cgs:.4g} F and loss "
                               f"{cell['gate_loss']:.4g} S must be positive")
    parameters = {
        "lg": model_fit.read_param(ROOT / "circuit" / "almond_line.spice", "lg"),
        "ld": model_fit.read_param(ROOT / "circuit" / "almond_line.spice", "ld"),
        "r_per_henry": model_fit.read_series_resistance(ROOT / "circuit" / "line_inductor.spice"),
        "cgs": cell_cgs,
        "r_gate": cell["gate_loss"] / (2 * math.pi * TONE * cell_cgs) ** 2,
        "cgd": cell["cgd"],
        "cds": cell["c_drain_node"] - pad_drain - core_wires["D1"],
        "lambda_0": drain["lambda_0"],
        "lambda_1": drain["lambda_1"],
        "tau_cell": cell["tau_cell"],
        "i_spec": law["i_spec"],
        "v_th": law["v_th"],
        "v_slope": law["v_slope"],
        "i_max": law["i_max"],
        "cpad_g": pad_gate,
        "cpad_d": pad_drain,
    }
    for node in nodes:
        parameters[f"cwire_{node.lower()}"] = wires[node]
    parameters.update({
        "rg": gate_end["r"], "cvgb": gate_end["c"] + top_wires["VGB"], "g_bias": gate_end["g"],
        "rd": drain_end["r"], "cblock": drain_end["c"],
    })
    for number in range(16):
        parameters[f"vgb_{number}"] = vgb_codes[number]
    parameters["tau_bias"] = tau_bias
    parameters["i_bias"] = operating["supply_current"] - sum(currents)

    for name in ("cgs", "cds", "i_bias"):
        if parameters[name] <= 0:
            raise MeasurementError(f"extracted {name} = {parameters[name]:.4g} is not positive")
    report = {
        "code": code,
        "s21_transistors_db": operating["s21_2g_db"],
        "gm_ms": cell["gm"] * 1e3,
        "law_error": law["error"],
        "gds_us": low_band["gds"] * 1e6,
        "drain_error": drain["error"],
        "settling_ns": settle * 1e9,
        "gate_end_error": gate_end["error"],
        "drain_end_error": drain_end["error"],
    }
    return parameters, report


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    corner = environment("SIGNOFF_CORNER")
    common = {"header": header, "netlist": netlist, "root": ROOT}

    # Trim the transistors and read their bias
    progress(f"trimming the transistors at {corner}")
    simulate(folder, "transistors", fill(DECKS / "transistors.spice", common))
    table = trim.read_search(folder / "trim_search.txt")
    code = trim.check_search(table, trim.read_kept(folder / "trim_code.txt"))

    # Characterise the core at the kept code
    pads = model_fit.pad_sizes(Path(netlist).read_text())
    values = dict(common, **code_levels(code, vdd), **pads)
    progress(f"characterising the core at code {code}")
    core, nodes = core_instance((DECKS / "fixture.spice").read_text())
    probes = [f"v({node})" for node in nodes]

    # Quote the node names, because ngspice reads a bare gt or lt as an operator
    quoted = " ".join(f'v("{node}")' for node in nodes)
    simulate(folder, "fixture", fill(DECKS / "fixture.spice", dict(values, core_nodes=quoted)))

    # Sweep the first cell on the core alone, every other node held where the fixture put it
    printed_levels = model_fit.read_printed(folder / "bias.txt", probes)
    levels = {node: f"{printed_levels[probe]:.12g}" for node, probe in zip(nodes, probes)}
    progress(f"sweeping the first cell with {len(levels) - len(SWEPT_NODES)} core nodes held")
    simulate(folder, "cell", fill(DECKS / "cell.spice",
                                  dict(common, core=core, held=held_sources(levels), **levels)))
    progress("recording the bias settling")
    simulate(folder, "settling", fill(DECKS / "settling.spice", values))
    parameters, report = extract(folder, netlist)
    (folder / "model_card.txt").write_text(".model almond_line_model almond_line\n"
                                           + model_card(parameters) + "\n")

    # Compile and simulate the model on the board
    progress("compiling the model")
    run(["openvaf", str(SOURCE), "-o", str(folder / "almond_line.osdi")], "openvaf.log", folder)
    amplitudes = [model_fit.amplitude_for(level) for level in TONE_LEVELS_DBM]
    values = dict(code_levels(code, vdd), root=ROOT, vdd=f"{vdd:g}", osdi=folder / "almond_line.osdi",
                  parameters=model_card(parameters), tones=tone_runs(amplitudes))
    progress("simulating the model")
    simulate(folder, "model", fill(DECKS / "model.spice", values))

    # Compare and compress
    model_db = model_fit.read_single(folder / "model_s21.txt")
    gains = tone_gains(folder, amplitudes)
    p1db = model_fit.compression_point(TONE_LEVELS_DBM, gains)

    for name, value in report.items():
        progress(f"{name} {value:.6g}")
    print(f"code = {code}")
    print(f"s21_transistors_db = {report['s21_transistors_db']:.4f}")
    print(f"s21_model_db = {model_db:.4f}")
    print(f"s21_error_db = {abs(model_db - report['s21_transistors_db']):.4f}")
    print(f"small_signal_tone_gain_db = {gains[0]:.4f}")
    print(f"p1db_in_dbm = {p1db:.3f}")
    return 0


COMPARE_FREQUENCIES = (0.1e9, 0.5e9, 1e9, 2e9, 3e9, 3.5e9, 5e9, 8e9, 10e9)


def compare(folder):
    """Print the transistors' and the model's S21 side by side from a model run's folder."""
    from almond_line.wrdata import read_wrdata

    folder = Path(folder)
    operating = model_fit.read_values(folder / "operating_point.txt")
    model_db = model_fit.read_single(folder / "model_s21.txt")
    freq, transistors = read_wrdata(folder / "s21_band.txt", complex_values=True)
    model_freq, model = read_wrdata(folder / "model_s21_band.txt", complex_values=True)
    if len(freq) != len(model_freq) or not np.allclose(freq, model_freq, rtol=1e-9):
        raise MeasurementError(f"{folder}: the two S21 sweeps have different frequencies")
    print(f"S21 at the kept code {int(operating['code'])}, da_core extracted, bias blocks schematic")
    print(f"{'GHz':>6s} {'transistors dB':>15s} {'model dB':>9s} {'difference dB':>14s}")
    print(f"{2.0:6.2f} {operating['s21_2g_db']:15.3f} {model_db:9.3f} "
          f"{model_db - operating['s21_2g_db']:14.3f}   (single-point runs, judged)")
    for frequency in COMPARE_FREQUENCIES:
        index = int(np.argmin(np.abs(freq - frequency)))
        low = 20 * math.log10(abs(transistors[index, 0]))
        high = 20 * math.log10(abs(model[index, 0]))
        print(f"{freq[index] / 1e9:6.2f} {low:15.3f} {high:9.3f} {high - low:14.3f}")
    return 0


if __name__ == "__main__":
    try:
        if len(sys.argv) == 3 and sys.argv[1] == "compare":
            sys.exit(compare(sys.argv[2]))
        if sys.argv[1:] == ["tones"]:
            sys.exit(transistor_tones())
        if len(sys.argv) == 3 and sys.argv[1] == "linearity":
            sys.exit(linearity(sys.argv[2]))
        if len(sys.argv) != 1:
            print("usage: python -m almond_line.model_bench [compare RUN_FOLDER | tones | linearity OUT]",
                  file=sys.stderr)
            sys.exit(2)
        sys.exit(main())
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
