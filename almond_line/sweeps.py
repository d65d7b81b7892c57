# Corner crossings and records outside CI

import argparse
import math
import subprocess
import sys
import time
from pathlib import Path

from almond_line import model_fit, records, trim
from almond_line.errors import MeasurementError

CONFIG = "signoff/almond_line.toml"
CROSSINGS = "benches/crossings.toml"
HEADROOM = "benches/headroom.toml"
DRIFT = "benches/drift.toml"
ESTIMATES = "benches/estimates.toml"
CHANNEL = "benches/channel.toml"
CORNERS = ("tt_27", "ss_m40", "ff_85", "ss_85", "ff_m40")
JOBS = 3

CROSSING_BENCHES = ("sparams", "startup", "trim", "powerdown")
MISMATCH_CORNERS = ("ff_m40", "ss_85")
MISMATCH_SAMPLES = 20

# Held code over temperature
DRIFT_TEMPERATURES = (-40, 0, 27, 55, 85)
DRIFT_TRIM_TEMPERATURE = 27
DRIFT_JOBS = 2
TRIM_WINDOW_DB = 0.75

# Hand estimates of the drawn core's resistance
SPREAD_DECK = "benches/vss_spread.spice"
SPREAD_PARAMETERS = ("rsource", "rsouth", "rspine", "rnorth")
SPREAD_CORNERS = CORNERS
SPREAD_JOBS = 2
GATE_PARAMETER = "gate_estimate_scale"
GATE_CORNER = "ss_85"
GATE_FIGURES = ("s21_ripple_db", "s21_min_db", "s11_max_db", "code")

# S21 across the band one code off the trim
RIPPLE_OFFSET_CORNERS = CORNERS
RIPPLE_OFFSETS = (-1, 1)
RIPPLE_JOBS = 2

# Channel input resistance at each corner's trimmed code
CHANNEL_JOBS = 2

# Wake-up against the input coupling capacitor
COUPLING = (47e-12, 220e-12, 1e-9)
WAKE_BUDGET_NS = 500.0
BISECTION_STEPS = 6
WAKE_DECK = "benches/wake.spice"
RECORD_NS_PER_PF = 5.0


# Package ground between the macro's VSS and the board
GROUND_INDUCTANCES = (0.1e-9, 0.25e-9, 0.5e-9, 1e-9)
GROUND_LOADS = ((1, "macro's VSS"), (0, "board"))
GROUND_JOBS = 2
GROUND_BISECTION_STEPS = 5
GROUND_K_MIN = 1.0


def progress(message):
    print(f"sweeps: {message}", file=sys.stderr, flush=True)


def signoff_command(config, benches, corners, out, samples=None, schematic=False, at=(), jobs=1):
    command = ["signoff", "sim", config, *benches, "--corner", ",".join(corners),
               "-j", str(jobs), "--out", str(out)]
    if samples is not None:
        command += ["--samples", str(samples)]
    if schematic:
        command.append("--schematic")
    for name, value in at:
        command += ["--at", f"{name}={value}"]
    return command


def run_signoff(command, log):
    """Run signoff sim, keep its output in log and return it.

    signoff sim exits with 1 when a row is missed, which a record keeps; any other failure stops.
    """
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    progress(" ".join(command))
    start = time.monotonic()
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, check=False)
    except OSError as error:
        raise MeasurementError(f"{command[0]} could not start: {error}") from None
    log.write_text(result.stdout)
    progress(f"exit {result.returncode} after {time.monotonic() - start:.0f} s, log in {log}")
    if result.returncode not in (0, 1):
        raise MeasurementError(f"{' '.join(command)} exited with {result.returncode}; see {log}")
    return result.stdout


def own_corners(path):
    """Return the [[corner]] entries written in the file itself, not in its includes."""
    corners = records.own_entries(path, "corner")
    if not corners:
        raise MeasurementError(f"{path}: no [[corner]] entries")
    return corners


def passive_words(corner):
    passives = corner.get("res", "typical")
    if corner.get("cap", passives) != passives:
        passives = f"res {passives}, cap {corner['cap']}"
    return passives


def describe_corner(corner):
    return (f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, "
            f"passives {passive_words(corner)}")


def row_lines(log):
    """The lines in which signoff sim gave its own verdict on a row, as it printed them."""
    return [line for line in log.splitlines() if line.startswith("row ")]


def format_figures(figures):
    return ", ".join(f"{name} {records.format_value(name, value)}" for name, value in figures.items())


def crossings(out):
    out = Path(out)
    corners = own_corners(CROSSINGS)
    names = [corner["name"] for corner in corners]
    logs = {}

    # Run the judged benches one crossing at a time, so each verdict names its crossing
    for name in names:
        command = signoff_command(CROSSINGS, CROSSING_BENCHES, [name], out / name,
                                  samples=0, jobs=JOBS)
        logs[name] = run_signoff(command, out / f"{name}.log")

    # Run the headroom deck on the schematic, whose device names it probes
    command = signoff_command(CROSSINGS, ["headroom"], names, out / "headroom",
                              schematic=True, jobs=JOBS)
    run_signoff(command, out / "headroom.log")

    # Print one table
    failures = 0
    print("| Crossing | Corner | Bench | Figures | Budgets |")
    print("|---|---|---|---|---|")
    for corner in corners:
        name = corner["name"]
        for bench in CROSSING_BENCHES + ("headroom",):
            root = out / ("headroom" if bench == "headroom" else name)
            folder = root / "spec" / bench / name
            try:
                figures = records.read_figures(folder, records.BENCH_FIGURES[bench])
                if bench == "headroom":
                    summary = records.headroom_summary(records.read_headroom(folder / "run.log"))
                    check_headroom(figures, summary, folder)
                    figures["dac_margin_min_mv"] = summary["dac_margin_min_mv"]
                text = format_figures(figures)
                misses = records.budget_misses(bench, figures)
            except MeasurementError as error:
                failures += 1
                text, misses = f"not measured ({error})", []
            budget_text = "missed: " + ", ".join(misses) if misses else (
                "met" if any(entry[0] == bench for entry in records.BUDGETS) else "")
            print(f"| {name} | {describe_corner(corner)} | {bench} | {text} | {budget_text} |")
    print()
    print("Budgets are the architecture's (ripple at most 1.7 dB, S21 minimum at least 5.8 dB, "
          "trimmed code 1 to 14). The rows are judged by signoff sim itself, whose own lines "
          "follow for each crossing.")

    # Show signoff's own verdicts as it printed them
    for corner in corners:
        print()
        print(f"{corner['name']}:")
        for line in row_lines(logs[corner["name"]]):
            print(f"    {line}")
    return failures


def check_headroom(figures, summary, folder):
    """Refuse a table whose smallest margin differs from the one the deck printed."""
    printed = figures["nfet_margin_min_mv"]
    if not math.isclose(printed, summary["nfet_margin_min_mv"], rel_tol=1e-4, abs_tol=1e-3):
        raise MeasurementError(
            f"{folder}: the deck printed nfet_margin_min_mv = {printed:.6g}, but its table "
            f"gives {summary['nfet_margin_min_mv']:.6g}")


def mismatch(out):
    out = Path(out)
    failures = 0
    results = {}
    for corner in MISMATCH_CORNERS:
        command = signoff_command(CONFIG, ["trim"], [corner], out / corner,
                                  samples=MISMATCH_SAMPLES, jobs=JOBS)
        log = run_signoff(command, out / f"{corner}.log")
        try:
            samples = records.read_samples(out / corner / "spec" / "trim", corner,
                                           MISMATCH_SAMPLES)
            results[corner] = (records.mismatch_summary(samples),
                               [line for line in row_lines(log) if line.startswith("row trim_mismatch,")])
        except MeasurementError as error:
            failures += 1
            progress(f"{corner}: {error}")

    print(f"| Corner | Samples | Codes used | At code 0 or 15 | S21 at 2 GHz after trim (dB) | "
          f"S21 at code 0 (dB) | Sigma at code 0 (dB) | Largest step (dB) |")
    print("|---|---|---|---|---|---|---|---|")
    for corner in MISMATCH_CORNERS:
        if corner not in results:
            print(f"| {corner} | not measured | | | | | | |")
            continue
        summary, verdict = results[corner]
        print(f"| {corner} | {summary['samples']} | {summary['code_min']} to {summary['code_max']} | "
              f"{summary['range_ends']} | "
              f"{summary['s21_2g_min_db']:.2f} to {summary['s21_2g_max_db']:.2f} | "
              f"{summary['s21_code0_min_db']:.2f} to {summary['s21_code0_max_db']:.2f} | "
              f"{summary['s21_code0_sigma_db']:.2f} | {summary['step_max_db']:.2f} |")
    print()
    print(f"{MISMATCH_SAMPLES} fixed-seed samples a corner; the sigma is the sample standard "
          "deviation. signoff sim's own lines on the row trim_mismatch:")
    for corner in MISMATCH_CORNERS:
        for line in results.get(corner, (None, []))[1]:
            print(f"    {corner}: {line}")
    return failures


def headroom_corners(out):
    out = Path(out)
    command = signoff_command(HEADROOM, ["headroom"], CORNERS, out, schematic=True, jobs=JOBS)
    run_signoff(command, out.parent / f"{out.name}.log")

    failures = 0
    print("| Corner | Cells, replica, stack: smallest VDS - VDSAT (mV) | At code | "
          "DAC outputs: smallest VSD - VSDSAT (mV) | At code | VCAS over the codes (V) |")
    print("|---|---|---|---|---|---|")
    for corner in CORNERS:
        folder = out / "spec" / "headroom" / corner
        try:
            figures = records.read_figures(folder, records.BENCH_FIGURES["headroom"])
            summary = records.headroom_summary(records.read_headroom(folder / "run.log"))
            check_headroom(figures, summary, folder)
        except MeasurementError as error:
            failures += 1
            print(f"| {corner} | not measured ({error}) | | | |")
            continue
        print(f"| {corner} | {summary['nfet_margin_min_mv']:.0f} | {summary['nfet_code']} | "
              f"{summary['dac_margin_min_mv']:.0f} | {summary['dac_code']} | "
              f"{summary['vcas_min_v']:.3f} to {summary['vcas_max_v']:.3f} |")
    print()
    print("Schematic, DC operating point at each code 0 to 15, no signal swing.")
    return failures


def record_ns(capacitance):
    """Return the transient length for a coupling capacitor, the bench's own at its 47 pF.

    IG slews the capacitor, so the wake-up grows by about 3 to 4.5 ns a pF over the corners.
    """
    bench_ns = model_fit.read_param(WAKE_DECK, "wake_stop") * 1e9
    extra = max(0.0, capacitance * 1e12 - 47.0) * RECORD_NS_PER_PF
    return round(bench_ns) + 10 * math.ceil(extra / 10)


def spice_farads(capacitance):
    return f"{capacitance * 1e12:.4g}p"


def wake_run(out, corners, capacitance):
    """Run the wake bench at the corners with one coupling capacitor; return {corner: figures}."""
    value, stop = spice_farads(capacitance), f"{record_ns(capacitance):g}n"
    command = signoff_command(CONFIG, ["wake"], corners, out,
                              at=[("cblock_in", value), ("wake_stop", stop)], jobs=JOBS)
    run_signoff(command, Path(f"{out}.log"))
    results = {}
    for corner in corners:
        folder = Path(out) / "spec" / "wake" / f"{corner}_cblock_in_{value}_wake_stop_{stop}"
        try:
            results[corner] = records.read_figures(folder, records.BENCH_FIGURES["wake"])
        except MeasurementError as error:
            progress(f"{corner} with {value}: {error}")
            results[corner] = None
    return results


def wake_coupling(out):
    out = Path(out)
    failures = 0
    table = {}
    for capacitance in COUPLING:
        table[capacitance] = wake_run(out / f"cblock_{spice_farads(capacitance)}", CORNERS,
                                      capacitance)
    failures += sum(figures is None for runs in table.values() for figures in runs.values())

    print("| Coupling | Record (ns) | " + " | ".join(CORNERS) + " |")
    print("|---|---|" + "---|" * len(CORNERS))
    for capacitance, runs in table.items():
        cells = []
        for corner in CORNERS:
            figures = runs[corner]
            if figures is None:
                cells.append("not measured")
                continue
            mark = "" if figures["wake_ns"] <= WAKE_BUDGET_NS else " (over)"
            cells.append(f"{figures['wake_ns']:.0f}{mark}")
        print(f"| {spice_farads(capacitance)}F | {record_ns(capacitance):g} | "
              + " | ".join(cells) + " |")
    print()
    print(f"wake_ns in ns, da_core extracted and the bias blocks schematic, at each corner's "
          f"own trimmed code; over marks a wake-up above {WAKE_BUDGET_NS:g} ns.")

    # Search the worst corner at 220 pF for the largest capacitor that meets the budget
    middle = {corner: figures["wake_ns"] for corner, figures in table[COUPLING[1]].items()
              if figures is not None}
    if len(middle) != len(CORNERS):
        progress("the 220 pF runs are incomplete, so the worst corner is unknown")
        return failures + 1
    worst = records.worst_corner(middle)
    low_ns = table[COUPLING[0]][worst]["wake_ns"] if table[COUPLING[0]][worst] else math.inf
    high_ns = table[COUPLING[-1]][worst]["wake_ns"] if table[COUPLING[-1]][worst] else math.inf
    print()
    if low_ns > WAKE_BUDGET_NS:
        print(f"At {worst}, the worst corner, even {spice_farads(COUPLING[0])}F misses "
              f"{WAKE_BUDGET_NS:g} ns.")
        return failures
    if high_ns <= WAKE_BUDGET_NS:
        print(f"At {worst}, the worst corner, {spice_farads(COUPLING[-1])}F meets "
              f"{WAKE_BUDGET_NS:g} ns; no search was needed.")
        return failures

    trials_ns = []

    def meets(capacitance):
        runs = wake_run(out / f"bisect_{len(trials_ns) + 1}", [worst], capacitance)
        if runs[worst] is None:
            raise MeasurementError(f"the wake bench failed with {spice_farads(capacitance)}F")
        trials_ns.append(runs[worst]["wake_ns"])
        return runs[worst]["wake_ns"] <= WAKE_BUDGET_NS

    try:
        largest, smallest, trials = records.bisect_largest(meets, COUPLING[0], COUPLING[-1],
                                                           BISECTION_STEPS)
    except MeasurementError as error:
        progress(str(error))
        return failures + 1
    print(f"| Step | Coupling at {worst} | wake_ns | Meets {WAKE_BUDGET_NS:g} ns |")
    print("|---|---|---|---|")
    for step, ((capacitance, passed), wake_ns) in enumerate(zip(trials, trials_ns), start=1):
        print(f"| {step} | {spice_farads(capacitance)}F | {wake_ns:.0f} | "
              f"{'yes' if passed else 'no'} |")
    print()
    print(f"Largest coupling capacitor meeting {WAKE_BUDGET_NS:g} ns at {worst}: "
          f"{spice_farads(largest)}F ({spice_farads(smallest)}F misses), da_core extracted, "
          f"{len(trials)} bisection steps.")
    return failures


def drift_record(out):
    out = Path(out)
    corners = own_corners(DRIFT)
    names = [corner["name"] for corner in corners]
    for corner in corners:
        if corner["temp"] != DRIFT_TRIM_TEMPERATURE:
            raise MeasurementError(f"{DRIFT}: {corner['name']} is at {corner['temp']:g} C, "
                                   f"but the trim is made at {DRIFT_TRIM_TEMPERATURE} C")

    # Trim every corner at 27 C
    command = signoff_command(DRIFT, ["trim"], names, out / "trim", samples=0, jobs=DRIFT_JOBS)
    run_signoff(command, out / "trim.log")

    # Hold each corner's code over temperature
    failures = 0
    results = {}
    temperatures = ",".join(str(temperature) for temperature in DRIFT_TEMPERATURES)
    for name in names:
        try:
            folder = out / "trim" / "spec" / "trim" / name
            table = trim.read_search(folder / "trim_search.txt")
            code = trim.check_search(table, trim.read_kept(folder / "trim_code.txt"))
            command = signoff_command(DRIFT, ["drift"], [name], out / name,
                                      at=[("drift_code", code), ("temp", temperatures)],
                                      jobs=DRIFT_JOBS)
            run_signoff(command, out / f"{name}.log")
            s21 = records.read_drift(out / name, name, code, DRIFT_TEMPERATURES)
            summary = records.drift_summary(s21, dict(table)[code], DRIFT_TRIM_TEMPERATURE)
            results[name] = (code, s21, summary)
        except MeasurementError as error:
            failures += 1
            progress(f"{name}: {error}")

    # Print one table
    low, high = trim.TARGET_DB - TRIM_WINDOW_DB, trim.TARGET_DB + TRIM_WINDOW_DB
    columns = " | ".join(f"S21 at {temperature} C (dB)" for temperature in DRIFT_TEMPERATURES)
    print(f"| Corner | Process and passives | Code | {columns} | "
          f"Largest excursion from {trim.TARGET_DB:g} dB | Within {low:g} to {high:g} dB |")
    print("|---|---|---|" + "---|" * len(DRIFT_TEMPERATURES) + "---|---|")
    outside = []
    for corner in corners:
        name = corner["name"]
        if name not in results:
            print(f"| {name} | {corner['process']}, passives {passive_words(corner)} | not measured |"
                  + " |" * (len(DRIFT_TEMPERATURES) + 2))
            continue
        code, s21, summary = results[name]
        within = low <= summary["s21_min_db"] and summary["s21_max_db"] <= high
        if not within:
            outside.append(name)
        cells = " | ".join(f"{s21[temperature]:.2f}" for temperature in DRIFT_TEMPERATURES)
        print(f"| {name} | {corner['process']}, passives {passive_words(corner)} | {code} | {cells} | "
              f"{summary['excursion_db']:.2f} at {summary['excursion_temp']} C | "
              f"{'yes' if within else 'no'} |")
    print()
    print(f"VDD {corners[0]['vdd']:g} V. Each corner was trimmed at {DRIFT_TRIM_TEMPERATURE} C "
          "by the trim bench, then held at that code by the drift bench. da_core extracted, "
          "the bias blocks schematic.")
    for name, (code, s21, summary) in results.items():
        print(f"    {name}: from its {DRIFT_TRIM_TEMPERATURE} C value S21 rises by at most "
              f"{summary['rise_db']:.2f} dB and falls by at most {summary['fall_db']:.2f} dB")
    if outside:
        print(f"Outside {low:g} to {high:g} dB at some temperature: {', '.join(outside)}")
    return failures


def vss_spread(out):
    """Print the source spread table at code 15; return the number of corners not measured."""
    command = signoff_command(ESTIMATES, ["vss_spread"], SPREAD_CORNERS, out,
                              schematic=True, jobs=SPREAD_JOBS)
    run_signoff(command, out.parent / f"{out.name}.log")

    failures = 0
    print("| Corner | Source nodes, cells 1 to 4 (mV) | Spread (mV) | "
          "Drain currents, cells 1 to 4 (mA) | Gate path (ohm) |")
    print("|---|---|---|---|---|")
    for corner in SPREAD_CORNERS:
        folder = out / "spec" / "vss_spread" / corner
        try:
            figures = records.read_figures(folder, records.BENCH_FIGURES["vss_spread"])
            spread = records.source_spread(figures)
        except MeasurementError as error:
            failures += 1
            print(f"| {corner} | not measured ({error}) | | | |")
            continue
        sources = ", ".join(f"{figures[name]:.3f}" for name in records.SOURCE_FIGURES)
        currents = ", ".join(f"{figures[f'cell{cell}_ma']:.3f}" for cell in range(1, 5))
        print(f"| {corner} | {sources} | {spread:.3f} | {currents} | "
              f"{figures['rgate_ohm']:.3f} |")
    print()
    try:
        network = ", ".join(f"{name} {records.read_parameter(SPREAD_DECK, name):g}"
                            for name in SPREAD_PARAMETERS)
    except MeasurementError as error:
        failures += 1
        network = f"unknown ({error})"
    print(f"Schematic bias chain at code 15 and the cells of da_core, on the VSS network of "
          f"{SPREAD_DECK} (in ohm: {network}), each cell behind the gate estimate of "
          "circuit/route_estimate.spice. The idle point is taken at the end of a transient. The "
          "gate path is that estimate at each corner's own resistance corner and temperature.")
    return failures


def gate_sensitivity(out):
    """Print the ripple with the gate estimate and with twice it; return the runs not measured."""
    print(f"| Run | {GATE_PARAMETER} | Ripple (dB) | S21 minimum (dB) | "
          "S11 maximum (dB) | Code |")
    print("|---|---|---|---|---|---|")
    values = {"estimate": 1, "doubled": 2}

    # Run the estimate as written, then twice it
    runs = {}
    for label, value in values.items():
        at = [(GATE_PARAMETER, f"{value:g}")] if label == "doubled" else []
        command = signoff_command(CONFIG, ["sparams"], [GATE_CORNER], out / label, at=at)
        run_signoff(command, out / f"{label}.log")
        try:
            runs[label] = records.read_figures(records.only_run(out / label, "sparams"),
                                               GATE_FIGURES)
        except MeasurementError as error:
            progress(f"{label}: {error}")

    for label, value in values.items():
        if label not in runs:
            print(f"| {label} | {value:g} | not measured | | | |")
            continue
        cells = [f"{runs[label][name]:.3f}" for name in GATE_FIGURES[:-1]]
        cells.append(records.format_value("code", runs[label]["code"]))
        print(f"| {label} | {value:g} | {' | '.join(cells)} |")
    print()
    if len(runs) < len(values):
        return len(values) - len(runs)
    change = runs["doubled"]["s21_ripple_db"] - runs["estimate"]["s21_ripple_db"]
    print(f"Doubling every gate estimate moves the ripple at {GATE_CORNER} by {change:+.3f} dB. "
          "da_core is extracted and the bias blocks are schematic, and each run is at its own "
          "trimmed code.")
    return 0


def estimates(out):
    out = Path(out)
    failures = vss_spread(out / "vss_spread")
    print()
    return failures + gate_sensitivity(out / "gate")


def offset_text(offset):
    return f"{offset:+d}" if offset else "0"


def ripple(out, corners=CORNERS, schematic=False):
    """Print S21's ripple and minimum at the kept code, and one code off at the passive extremes."""
    out = Path(out)
    offset_corners = [corner for corner in corners if corner in RIPPLE_OFFSET_CORNERS]

    # Run each corner at its kept code, then the passive extremes one code off
    command = signoff_command(CONFIG, ["sparams"], corners, out / "kept", schematic=schematic,
                              jobs=RIPPLE_JOBS)
    run_signoff(command, out / "kept.log")
    if offset_corners:
        offsets = ",".join(str(offset) for offset in RIPPLE_OFFSETS)
        command = signoff_command(CONFIG, ["sparams"], offset_corners, out / "offset",
                                  schematic=schematic,
                                  at=[(records.OFFSET_PARAMETER, offsets)], jobs=RIPPLE_JOBS)
        run_signoff(command, out / "offset.log")

    # Read every run against its own search
    failures = 0
    runs = {}
    print("| Corner | Offset | Code | S21 ripple (dB) | S21 minimum (dB) | Budgets |")
    print("|---|---|---|---|---|---|")
    for corner in corners:
        offsets = sorted(RIPPLE_OFFSETS + (0,)) if corner in offset_corners else [0]
        for offset in offsets:
            root = out / ("kept" if offset == 0 else "offset")
            try:
                figures = records.read_offset_run(records.offset_folder(root, corner, offset),
                                                  offset)
                misses = records.budget_misses("sparams", figures)
            except MeasurementError as error:
                failures += 1
                print(f"| {corner} | {offset_text(offset)} | not measured ({error}) | | | |")
                continue
            runs[(corner, offset)] = figures
            budget_text = "missed: " + ", ".join(misses) if misses else "met"
            print(f"| {corner} | {offset_text(offset)} | {figures['code']} | "
                  f"{figures['s21_ripple_db']:.2f} | {figures['s21_min_db']:.2f} | {budget_text} |")
    print()

    # Name the worst runs
    source = "every block schematic" if schematic else "da_core extracted, the bias blocks schematic"
    print(f"S21 from 0.5 to 3.5 GHz, {source}. Offset 0 is the code that each run's trim search "
          "kept, and the offsets move the applied code from it.")
    if failures:
        print(f"The worst runs are not named, because {failures} runs gave no figure.")
    else:
        worst = records.ripple_worst(runs)
        for label, (value, (corner, offset)) in (("Largest ripple", worst["ripple"]),
                                                 ("Lowest minimum", worst["minimum"])):
            print(f"{label}: {value:.2f} dB at {corner}, code {runs[(corner, offset)]['code']} "
                  f"(offset {offset_text(offset)}).")
    return failures


def ground_runs(out, corners, inductances, load_on_macro):
    """Run the ground bench; return {(inductance, corner): figures or None}."""
    at = [("ground_inductance", ",".join(records.spice_henries(value) for value in inductances)),
          ("load_on_macro", str(load_on_macro))]
    command = signoff_command(CONFIG, ["ground"], corners, out, at=at, jobs=GROUND_JOBS)
    run_signoff(command, Path(f"{out}.log"))
    results = {}
    for inductance in inductances:
        for corner in corners:
            folder = records.ground_folder(out, corner, inductance, load_on_macro)
            try:
                results[(inductance, corner)] = records.read_figures(
                    folder, records.BENCH_FIGURES["ground"])
            except MeasurementError as error:
                progress(f"{corner} at {nanohenries(inductance)}: {error}")
                results[(inductance, corner)] = None
    return results


def nanohenries(henries):
    return f"{henries * 1e9:.3g} nH"


def limit_text(figure, low, high):
    bounds = []
    if low is not None:
        bounds.append(f"at least {low:g}")
    if high is not None:
        bounds.append(f"at most {high:g}")
    return f"{figure} {' and '.join(bounds)}"


def stable_everywhere(runs, inductance, corners):
    """True if K is above 1 at every corner, None if a corner gave no figure."""
    figures = [runs[(inductance, corner)] for corner in corners]
    if any(entry is None for entry in figures):
        return None
    return all(entry["k_min"] > GROUND_K_MIN for entry in figures)


def ground_record(out):
    out = Path(out)
    rows = records.bench_rows(CONFIG, "ground")

    # Run both load references over the four inductances
    tables = {}
    for load_on_macro, _ in GROUND_LOADS:
        tables[load_on_macro] = ground_runs(out / f"load_on_macro_{load_on_macro}", CORNERS,
                                            GROUND_INDUCTANCES, load_on_macro)
    failures = sum(figures is None for runs in tables.values() for figures in runs.values())

    # Print one table
    print("| Load on | Ground inductance | Corner | Code | K min | K min at (GHz) | "
          "\\|delta\\| max | S21 min (dB) | Ripple (dB) | Ground rows |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for load_on_macro, place in GROUND_LOADS:
        for inductance in GROUND_INDUCTANCES:
            for corner in CORNERS:
                figures = tables[load_on_macro][(inductance, corner)]
                head = f"| {place} | {nanohenries(inductance)} | {corner} |"
                if figures is None:
                    print(head + " not measured | | | | | | |")
                    continue
                misses = records.row_misses(rows, figures)
                print(f"{head} {figures['code']:.0f} | {figures['k_min']:.3g} | "
                      f"{figures['k_min_ghz']:.1f} | {figures['delta_max']:.3f} | "
                      f"{figures['s21_min_db']:.2f} | {figures['s21_ripple_db']:.2f} | "
                      f"{'missed: ' + ', '.join(misses) if misses else 'met'} |")
    print()
    limits = ", ".join(limit_text(figure, low, high) for _, figure, low, high in rows)
    print(f"Each run is at its own trimmed code, with the trim search read across port 2. The "
          f"ground rows of {CONFIG} ({limits}) are judged at every inductance, although they "
          "are signed off at 0.5 nH with the load on the macro's VSS only. da_core is extracted "
          "and the bias blocks are schematic.")

    # Find the largest of the four that keeps K above 1 with the load on the board
    board = tables[0]
    verdicts = [(inductance, stable_everywhere(board, inductance, CORNERS))
                for inductance in GROUND_INDUCTANCES]
    print()
    if any(verdict is None for _, verdict in verdicts):
        print("With the load on the board, some runs gave no K, so the largest inductance is unknown.")
        return failures
    passing = [inductance for inductance, verdict in verdicts if verdict]
    if not passing:
        print(f"With the load on the board, K falls to {GROUND_K_MIN:g} or below at some corner "
              f"even at {nanohenries(GROUND_INDUCTANCES[0])}.")
        return failures
    largest = max(passing)
    print(f"With the load on the board, {nanohenries(largest)} is the largest of the "
          f"four inductances that keeps K above {GROUND_K_MIN:g} at every corner.")
    above = [inductance for inductance in GROUND_INDUCTANCES if inductance > largest]
    if not above:
        return failures
    if any(verdict for inductance, verdict in verdicts if inductance > largest):
        print("A larger inductance passes again, so the threshold is not bracketed and is not "
              "searched.")
        return failures

    # Bisect between it and the next, every corner at each step
    trials_k = []

    def meets(inductance):
        runs = ground_runs(out / f"bisect_{len(trials_k) + 1}", CORNERS, [inductance], 0)
        verdict = stable_everywhere(runs, inductance, CORNERS)
        if verdict is None:
            raise MeasurementError(f"the ground bench failed at {nanohenries(inductance)}")
        worst = min(CORNERS, key=lambda corner: runs[(inductance, corner)]["k_min"])
        trials_k.append((runs[(inductance, worst)]["k_min"], worst))
        return verdict

    try:
        low, high, trials = records.bisect_largest(meets, largest, min(above),
                                                   GROUND_BISECTION_STEPS,
                                                   rounding=records.round_nanohenries)
    except MeasurementError as error:
        progress(str(error))
        return failures + 1
    print()
    print("| Step | Ground inductance | Lowest K over the corners | At | K above 1 everywhere |")
    print("|---|---|---|---|---|")
    for step, ((inductance, passed), (k_min, corner)) in enumerate(zip(trials, trials_k), start=1):
        print(f"| {step} | {nanohenries(inductance)} | {k_min:.3f} | {corner} | "
              f"{'yes' if passed else 'no'} |")
    print()
    print(f"With the load on the board, the largest ground inductance that keeps K above "
          f"{GROUND_K_MIN:g} at every corner is {nanohenries(low)} "
          f"({nanohenries(high)} does not), after {len(trials)} bisection steps.")
    return failures


def channel(out):
    """Print the bottom device's bias and input resistance at every corner's trimmed code."""
    out = Path(out)
    command = signoff_command(CHANNEL, ["channel"], CORNERS, out, schematic=True,
                              jobs=CHANNEL_JOBS)
    run_signoff(command, out.parent / f"{out.name}.log")

    # Read and check every corner
    failures = 0
    runs = {}
    for corner in CORNERS:
        folder = out / "spec" / "channel" / corner
        try:
            figures = records.read_figures(folder, records.BENCH_FIGURES["channel"])
            runs[corner] = (figures, records.channel_summary(figures))
        except MeasurementError as error:
            failures += 1
            progress(f"{corner}: {error}")
            runs[corner] = None

    # Print the bias and the two figures
    print("| Corner | Code | VGS (V) | VDS (V) | Id (mA) | gm (mS) | 1/(5 gm) (ohm) | "
          "Added by rgatemod 2 at 2 GHz (ohm) | Model's 1/gcrg (ohm) | Added over 1/(5 gm) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        if runs[corner] is None:
            print(f"| {corner} | not measured |" + " |" * 8)
            continue
        figures, added = runs[corner]
        print(f"| {corner} | {figures['code']:.0f} | {figures['vgs_v']:.4f} | "
              f"{figures['vds_v']:.4f} | {figures['id_ma']:.3f} | {figures['gm_ms']:.2f} | "
              f"{figures['r_5gm_ohm']:.2f} | {added[2]:.3f} | {figures['rii_ohm']:.3f} | "
              f"{added[2] / figures['r_5gm_ohm']:.2f} |")
    print()

    # Print Re(1/Y11) over frequency
    columns = ("Re(1/Y11), rgatemod 0 (ohm)", "Re(1/Y11), rgatemod 2 (ohm)",
               "Added (ohm)")
    print("| Corner | " + " | ".join(f"{name} at {ghz} GHz" for name in columns
                                     for ghz in records.CHANNEL_GHZ) + " |")
    print("|---|" + "---|" * (len(columns) * len(records.CHANNEL_GHZ)))
    for corner in CORNERS:
        if runs[corner] is None:
            print(f"| {corner} | not measured |" + " |" * (len(columns) * 3 - 1))
            continue
        figures, added = runs[corner]
        cells = [f"{figures[f're_rg0_{ghz}g_ohm']:.3f}" for ghz in records.CHANNEL_GHZ]
        cells += [f"{figures[f're_rg2_{ghz}g_ohm']:.3f}" for ghz in records.CHANNEL_GHZ]
        cells += [f"{added[ghz]:.3f}" for ghz in records.CHANNEL_GHZ]
        print(f"| {corner} | " + " | ".join(cells) + " |")
    print()
    print("One bottom device of a cell (w 160, nf 80, l 0.15) with its drain AC-shorted, at the "
          "VGS of the amplifier's VGB and the middle-node VDS of a copied cell at the amplifier's "
          "VCAS and drain voltage, after each corner's own trim search on the schematic. "
          "rgatemod 2 is set on the device's own model copy in the run, and the added "
          "resistance is the change in Re(1/Y11).")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m almond_line.sweeps",
                                     description="Run a record outside CI and print its table.")
    parser.add_argument("record", choices=["crossings", "mismatch", "headroom-corners",
                                           "wake-coupling", "drift", "estimates", "ripple",
                                           "ground-record", "channel"])
    parser.add_argument("--out", required=True, help="folder for the runs, under build/")
    parser.add_argument("--corner", help="ripple only: some of the five corners, with commas")
    parser.add_argument("--schematic", action="store_true",
                        help="ripple only: simulate da_core's schematic")
    arguments = parser.parse_args(argv)

    # Refuse the ripple record's options on another record
    options = {}
    if arguments.record == "ripple":
        options["schematic"] = arguments.schematic
        if arguments.corner is not None:
            corners = arguments.corner.split(",")
            unknown = [corner for corner in corners if corner not in CORNERS]
            if unknown or not corners or len(set(corners)) != len(corners):
                parser.error(f"--corner {arguments.corner}: give some of {', '.join(CORNERS)}, "
                             "each once")
            options["corners"] = tuple(corners)
    elif arguments.corner is not None or arguments.schematic:
        parser.error("--corner and --schematic serve the ripple record only")

    start = time.monotonic()
    run = {"crossings": crossings, "mismatch": mismatch, "headroom-corners": headroom_corners,
           "wake-coupling": wake_coupling, "drift": drift_record,
           "estimates": estimates, "ripple": ripple,
           "ground-record": ground_record, "channel": channel}[arguments.record]
    try:
        failures = run(arguments.out, **options)
    except MeasurementError as error:
        print(f"sweeps: error: {error}", file=sys.stderr, flush=True)
        return 1
    progress(f"{arguments.record} took {time.monotonic() - start:.0f} s")
    if failures:
        print(f"sweeps: {failures} runs gave no figure or verdict", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
