# Records outside CI

import math
import re
import tomllib
from pathlib import Path

import numpy as np

from almond_line import trim
from almond_line.errors import MeasurementError

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
HEADROOM_HEADER = "code vcas_v vdd_minus_vcas_v nfet_margin_mv dac_margin_mv"
SAMPLE_FOLDER = re.compile(r"^(?P<corner>\w+?)_sample_(?P<sample>[0-9]+)$")
SOURCE_FIGURES = ("vs1_mv", "vs2_mv", "vs3_mv", "vs4_mv")

# Figures quoted for each bench
BENCH_FIGURES = {
    "sparams": ("code", "s21_min_db", "s21_min_ghz", "s21_max_ghz", "s21_ripple_db",
                "s11_max_db", "s22_max_db", "k_min", "delta_max", "supply_mw"),
    "startup": ("iref_ua",),
    "trim": ("code", "s21_2g_db", "s21_code0_db", "s21_code15_db"),
    "powerdown": ("code", "ipd_ua", "rf_out_peak_mv", "vdg_max_v"),
    "headroom": ("nfet_margin_min_mv",),
    "wake": ("code", "wake_ns", "tone_gain_db"),
    "ground": ("code", "k_min", "k_min_ghz", "delta_max", "s21_min_db", "s21_ripple_db"),
    "vss_spread": SOURCE_FIGURES + ("spread_mv", "cell1_ma", "cell2_ma", "cell3_ma", "cell4_ma",
                                    "rgate_ohm"),
}

# Channel input resistance of one bottom device
CHANNEL_GHZ = (1, 2, 3)
CHANNEL_RESISTANCES = tuple(f"{kind}_{ghz}g_ohm" for kind in ("re_rg0", "re_rg2", "r_rg2")
                            for ghz in CHANNEL_GHZ)
BENCH_FIGURES["channel"] = ("code", "vgs_v", "vcas_v", "vds_v", "cell_ma", "amp_cell_ma",
                            "id_ma", "id2_ma", "gm_ms", "r_5gm_ohm", "rii_ohm") + CHANNEL_RESISTANCES
CELL_CURRENT_TOLERANCE = 0.02
RII_TOLERANCE = 0.02

# S21 across the band at the kept code and one code off it
OFFSET_PARAMETER = "trim_offset"
RIPPLE_FIGURES = ("code", "s21_ripple_db", "s21_min_db")

# Schematic budgets of the architecture, tighter than the specification's limits
BUDGETS = (
    ("sparams", "s21_ripple_db", None, 1.7),
    ("sparams", "s21_min_db", 5.8, None),
    ("trim", "code", 1, 14),
)


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: {text!r} is not finite")
    return value


def read_figures(folder, names):
    """Return {name: value} for each name printed as 'name = number' in run.log or post.log."""
    folder = Path(folder)
    run_log = folder / "run.log"
    if not run_log.is_file():
        raise MeasurementError(f"{run_log}: file not found")

    # Collect the wanted names from both logs
    found = {}
    for path in (run_log, folder / "post.log"):
        if not path.is_file():
            continue
        for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
            match = FIGURE_LINE.match(line)
            if not match or match.group(1) not in names:
                continue
            name = match.group(1)
            value = parse_number(match.group(2), f"{path}:{number}")
            if name in found and found[name] != value:
                raise MeasurementError(
                    f"{path}:{number}: {name} printed again with another value "
                    f"({found[name]:.6g}, then {value:.6g})")
            found[name] = value

    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{folder}: no figure {', '.join(missing)}")
    return {name: found[name] for name in names}


def budget_misses(bench, figures):
    """Return a description of each schematic budget that the figures miss."""
    misses = []
    for budget_bench, name, low, high in BUDGETS:
        if budget_bench != bench:
            continue
        if name not in figures:
            raise MeasurementError(f"{bench} has no figure {name} for its budget")
        value = figures[name]
        if low is not None and value < low:
            misses.append(f"{name} {format_value(name, value)} below {low:g}")
        if high is not None and value > high:
            misses.append(f"{name} {format_value(name, value)} above {high:g}")
    return misses


def format_value(name, value):
    if name == "code":
        return f"{value:.0f}"
    return f"{value:.3g}"


def read_headroom(path):
    """Return {code: (vcas, vdd_minus_vcas, nfet_margin_mv, dac_margin_mv)} from the deck's table."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    lines = path.read_text(errors="replace").splitlines()
    headers = [index for index, line in enumerate(lines) if line.strip() == HEADROOM_HEADER]
    if len(headers) != 1:
        raise MeasurementError(f"{path}: {len(headers)} headroom table headers, expected one")
    start = headers[0]

    # Keep the lines of five numbers that start with a code
    rows = {}
    for number, line in enumerate(lines[start + 1:], start=start + 2):
        fields = line.split()
        if len(fields) != 5 or not fields[0].isdigit():
            continue
        code = trim.parse_code(fields[0], f"{path}:{number}")
        values = tuple(parse_number(field, f"{path}:{number}") for field in fields[1:])
        if code in rows:
            raise MeasurementError(f"{path}:{number}: code {code} appears twice")
        rows[code] = values

    missing = [code for code in trim.CODES if code not in rows]
    if missing:
        raise MeasurementError(f"{path}: headroom table lacks codes {missing}")
    return rows


def lowest_code(rows, column):
    """Return (value, code) of the smallest entry of a column; a tie goes to the lower code."""
    if not rows:
        raise MeasurementError("no codes to pick from")
    code = min(sorted(rows), key=lambda key: rows[key][column])
    return rows[code][column], code


def headroom_summary(rows):
    nfet, nfet_code = lowest_code(rows, 2)
    dac, dac_code = lowest_code(rows, 3)
    vcas = [values[0] for values in rows.values()]
    return {
        "nfet_margin_min_mv": nfet,
        "nfet_code": nfet_code,
        "dac_margin_min_mv": dac,
        "dac_code": dac_code,
        "vcas_min_v": min(vcas),
        "vcas_max_v": max(vcas),
    }


def read_samples(folder, corner, count):
    """Return [(table, kept)] of the trim search in each mismatch sample's run folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: folder not found")
    found = {}
    for path in folder.iterdir():
        match = SAMPLE_FOLDER.match(path.name)
        if match and match.group("corner") == corner:
            found[int(match.group("sample"))] = path
    if sorted(found) != list(range(1, count + 1)):
        raise MeasurementError(
            f"{folder}: expected samples 1 to {count} at {corner}, found {sorted(found)}")

    samples = []
    for sample in sorted(found):
        table = trim.read_search(found[sample] / "trim_search.txt")
        kept = trim.check_search(table, trim.read_kept(found[sample] / "trim_code.txt"))
        samples.append((table, kept))
    return samples


def mismatch_summary(samples):
    """Return the code range, S21 after trim, S21 at code 0 and the largest step over the samples."""
    if len(samples) < 2:
        raise MeasurementError(f"{len(samples)} samples, a spread needs at least 2")
    codes, trimmed, code0, steps = [], [], [], []
    for table, kept in samples:
        gains = trim.complete(table)
        codes.append(kept)
        trimmed.append(gains[kept])
        code0.append(gains[0])
        steps.append(max(gains[code + 1] - gains[code] for code in trim.CODES[:-1]))
    return {
        "samples": len(samples),
        "code_min": min(codes),
        "code_max": max(codes),
        "range_ends": sum(code in (trim.CODES[0], trim.CODES[-1]) for code in codes),
        "s21_2g_min_db": min(trimmed),
        "s21_2g_max_db": max(trimmed),
        "s21_code0_min_db": min(code0),
        "s21_code0_max_db": max(code0),
        "s21_code0_sigma_db": float(np.std(code0, ddof=1)),
        "step_max_db": max(steps),
    }


def worst_corner(wake_ns):
    """Return the corner with the longest wake-up; a tie goes to the corner listed first."""
    if not wake_ns:
        raise MeasurementError("no wake-up figures to pick from")
    worst = None
    for corner, value in wake_ns.items():
        if not math.isfinite(value):
            raise MeasurementError(f"wake-up at {corner} is not finite")
        if worst is None or value > wake_ns[worst]:
            worst = corner
    return worst


def round_picofarads(farads):
    """Round a capacitance to three significant figures in pF."""
    picofarads = farads * 1e12
    digits = 2 - int(math.floor(math.log10(picofarads)))
    return round(picofarads, digits) * 1e-12


def round_nanohenries(henries):
    """Round an inductance to three significant figures in nH."""
    nanohenries = henries * 1e9
    digits = 2 - int(math.floor(math.log10(nanohenries)))
    return round(nanohenries, digits) * 1e-9


def bisect_largest(meets, low, high, steps, rounding=round_picofarads):
    """Return (largest passing, smallest failing, trials) of a geometric bisection by count.

    low must pass and high must fail; meets(value) runs one trial on a value rounded by rounding.
    """
    if not 0 < low < high:
        raise MeasurementError(f"bisection bounds {low:g} and {high:g} are not increasing")
    if steps < 1:
        raise MeasurementError("a bisection needs at least one step")
    trials = []
    for _ in range(steps):
        middle = rounding(math.sqrt(low * high))
        if not low < middle < high:
            break
        passed = bool(meets(middle))
        trials.append((middle, passed))
        if passed:
            low = middle
        else:
            high = middle
    return low, high, trials


def drift_folder(root, corner, code, temperature):
    """Return the run folder of one held-code run.

    signoff sim names the folder after the corner and its --at values in name order, with
    numbers written as floats (tt_1v8_typ_drift_code_8.0_temp_-40.0).
    """
    return Path(root) / "spec" / "drift" / f"{corner}_drift_code_{float(code)}_temp_{float(temperature)}"


def read_drift(root, corner, code, temperatures):
    """Return {temperature: S21 at 2 GHz} of the held-code runs of one corner."""
    if not temperatures:
        raise MeasurementError(f"{corner}: no temperatures to read")
    s21 = {}
    for temperature in temperatures:
        folder = drift_folder(root, corner, code, temperature)
        figures = read_figures(folder, ("code", "s21_2g_db"))

        # Refuse a run whose pins held another code
        if abs(figures["code"] - code) > 0.01:
            raise MeasurementError(
                f"{folder}: the pins held code {figures['code']:g}, not {code}")
        s21[temperature] = figures["s21_2g_db"]
    return s21


def drift_summary(s21, trimmed_db, trim_temperature, target=trim.TARGET_DB, tolerance=0.01):
    """Return the excursion from target over temperature at a held code.

    The run at the trim temperature must give the S21 that the trim search kept within
    tolerance, which shows that the held code is the trimmed one. A tie in the excursion goes
    to the lower temperature.
    """
    if trim_temperature not in s21:
        raise MeasurementError(f"no run at the trim temperature of {trim_temperature:g} C")
    if abs(s21[trim_temperature] - trimmed_db) > tolerance:
        raise MeasurementError(
            f"S21 at {trim_temperature:g} C is {s21[trim_temperature]:.4g} dB at the held code, "
            f"but the trim search kept {trimmed_db:.4g} dB")
    worst = None
    for temperature in sorted(s21):
        excursion = abs(s21[temperature] - target)
        if worst is None or excursion > worst[0]:
            worst = (excursion, temperature)
    shifts = [value - s21[trim_temperature] for value in s21.values()]
    return {
        "excursion_db": worst[0],
        "excursion_temp": worst[1],
        "s21_min_db": min(s21.values()),
        "s21_max_db": max(s21.values()),
        "rise_db": max(shifts),
        "fall_db": -min(shifts),
    }


def offset_folder(root, corner, offset):
    """Return the sparams run folder of one corner, at the kept code or one offset from it.

    signoff sim names a run without --at after its corner alone, and one with --at after the
    corner and the value written as a float (ss_85_trim_offset_-1.0).
    """
    name = corner if offset == 0 else f"{corner}_{OFFSET_PARAMETER}_{float(offset)}"
    return Path(root) / "spec" / "sparams" / name


def read_offset_run(folder, offset):
    """Return the kept code, the applied code, the ripple and the minimum of one sparams run.

    The applied code must be the one that the run's own search kept, plus the offset.
    """
    folder = Path(folder)
    figures = read_figures(folder, RIPPLE_FIGURES)
    kept = trim.check_search(trim.read_search(folder / "trim_search.txt"),
                             trim.read_kept(folder / "trim_code.txt"))
    code = figures["code"]
    if code == -1:
        raise MeasurementError(f"{folder}: offset {offset:+d} moves code {kept} outside 0 to 15")
    if code != kept + offset:
        raise MeasurementError(f"{folder}: the run applied code {code:g}, but its search kept "
                               f"{kept} and the offset is {offset:+d}")
    return dict(figures, code=int(code), kept=kept)


def ripple_worst(runs):
    """Return the largest ripple and the lowest minimum of {(corner, offset): figures}.

    Each is (value, (corner, offset)); a tie goes to the run listed first.
    """
    if not runs:
        raise MeasurementError("no sparams runs to pick from")
    ripple = minimum = None
    for key, figures in runs.items():
        for name in ("s21_ripple_db", "s21_min_db"):
            if not math.isfinite(figures[name]):
                raise MeasurementError(f"{name} of {key[0]} at offset {key[1]:+d} is not finite")
        if ripple is None or figures["s21_ripple_db"] > ripple[0]:
            ripple = (figures["s21_ripple_db"], key)
        if minimum is None or figures["s21_min_db"] < minimum[0]:
            minimum = (figures["s21_min_db"], key)
    return {"ripple": ripple, "minimum": minimum}


def param_assignment(path, name):
    """Return the line number and value text of the one .param assignment of name in a netlist."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")

    # Join continuation lines to their .param line
    statements = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if line.startswith("+") and statements:
            statements[-1] = (statements[-1][0], statements[-1][1] + " " + line[1:])
        else:
            statements.append((number, line))

    # Find every assignment of the name
    assignment = re.compile(rf"(?:^|\s){re.escape(name)}\s*=\s*(\S*)", re.IGNORECASE)
    found = []
    for number, statement in statements:
        if statement.lower().split()[:1] == [".param"]:
            found += [(number, value) for value in assignment.findall(statement)]
    if not found:
        raise MeasurementError(f"{path}: no '.param {name}=' line")
    if len(found) > 1:
        lines = ", ".join(str(number) for number, _ in found)
        raise MeasurementError(f"{path}: {name} is assigned {len(found)} times (lines {lines})")
    return found[0]


def read_parameter(path, name):
    """Return the value of a .param assignment that the netlist makes exactly once.

    Only a plain number is taken, because an expression or a scale suffix would need the
    simulator to evaluate it.
    """
    number, text = param_assignment(path, name)
    value = parse_number(text, f"{path}:{number}: {name}")
    if value <= 0:
        raise MeasurementError(f"{path}:{number}: {name} = {text} is not positive")
    return value


def only_run(root, bench):
    """Return the one run folder that a run of one bench at one corner leaves under root."""
    folder = Path(root) / "spec" / bench
    runs = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    if len(runs) != 1:
        raise MeasurementError(f"{folder}: {len(runs)} run folders, expected one")
    return runs[0]


def source_spread(figures, tolerance=1e-3):
    """Return the spread of the cells' source nodes in mV, checked against the printed one."""
    sources = [figures[name] for name in SOURCE_FIGURES]
    spread = max(sources) - min(sources)
    if not math.isclose(spread, figures["spread_mv"], abs_tol=tolerance):
        raise MeasurementError(
            f"the deck printed spread_mv = {figures['spread_mv']:.6g}, but its source nodes "
            f"give {spread:.6g}")
    return spread


def spice_henries(henries):
    """Write an inductance as the ground bench's --at value, in nH (0.25n)."""
    return f"{henries * 1e9:.4g}n"


def ground_folder(root, corner, henries, load_on_macro):
    """Return the ground run folder of one corner, inductance and load reference.

    signoff sim names it after the corner and its --at values in name order, keeping a value
    with a scale suffix as written and writing a plain number as a float
    (ff_m40_ground_inductance_0.25n_load_on_macro_0.0).
    """
    name = (f"{corner}_ground_inductance_{spice_henries(henries)}"
            f"_load_on_macro_{float(load_on_macro)}")
    return Path(root) / "spec" / "ground" / name


def own_entries(path, key):
    """Return the entries under key written in a configuration itself, not in its includes."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    try:
        return tomllib.loads(path.read_text()).get(key, [])
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from None


def bench_rows(config, bench):
    """Return [(name, figure, min, max)] of the rows on one bench's figures in a configuration.

    Only the file itself is read, not its includes.
    """
    path = Path(config)
    specs = own_entries(path, "spec")
    rows = []
    for spec in specs:
        figure = spec.get("figure", "")
        if figure.startswith(f"{bench}.") and not spec.get("stretch", False):
            rows.append((spec["name"], figure.split(".", 1)[1], spec.get("min"), spec.get("max")))
    if not rows:
        raise MeasurementError(f"{path}: no rows on the figures of {bench}")
    return rows


def row_misses(rows, figures):
    """Return a description of each row that the figures miss, as '<name> <value>'."""
    misses = []
    for name, figure, low, high in rows:
        if figure not in figures:
            raise MeasurementError(f"row {name} needs the figure {figure}, which was not read")
        value = figures[figure]
        if (low is not None and value < low) or (high is not None and value > high):
            misses.append(f"{name} {format_value(figure, value)}")
    return misses


def channel_summary(figures, tolerance=1e-3):
    """Check a channel run against itself; return the added resistance at each frequency.

    The copied cell must carry the amplifier's average cell current, both devices under test
    the same current, and the resistance that rgatemod 2 adds must be the model's own 1/gcrg.
    """
    if not math.isclose(figures["cell_ma"], figures["amp_cell_ma"],
                        rel_tol=CELL_CURRENT_TOLERANCE):
        raise MeasurementError(
            f"the copied cell carries {figures['cell_ma']:.4g} mA, but the amplifier's cells "
            f"average {figures['amp_cell_ma']:.4g} mA, so its middle node is not theirs")
    if not math.isclose(figures["id_ma"], figures["id2_ma"], rel_tol=1e-4):
        raise MeasurementError(
            f"the devices under test carry {figures['id_ma']:.6g} and {figures['id2_ma']:.6g} mA, "
            "so they are not at one bias")
    if figures["gm_ms"] <= 0:
        raise MeasurementError(f"gm of {figures['gm_ms']:.4g} mS is not positive")
    if not math.isclose(figures["r_5gm_ohm"], 1e3 / (5 * figures["gm_ms"]), rel_tol=1e-4):
        raise MeasurementError(
            f"the deck printed r_5gm_ohm = {figures['r_5gm_ohm']:.6g}, but gm gives "
            f"{1e3 / (5 * figures['gm_ms']):.6g}")

    # Take the added resistance from the two real parts
    added = {}
    for ghz in CHANNEL_GHZ:
        value = figures[f"re_rg2_{ghz}g_ohm"] - figures[f"re_rg0_{ghz}g_ohm"]
        printed = figures[f"r_rg2_{ghz}g_ohm"]
        if not math.isclose(value, printed, abs_tol=tolerance):
            raise MeasurementError(
                f"the deck printed r_rg2_{ghz}g_ohm = {printed:.6g}, but its real parts give "
                f"{value:.6g}")
        if value <= 0:
            raise MeasurementError(
                f"rgatemod 2 changed Re(1/Y11) at {ghz} GHz by {value:.4g} ohm, so the override "
                "did not take")
        added[ghz] = value

    # Compare with the model's own intrinsic input resistance
    if not math.isclose(added[2], figures["rii_ohm"], rel_tol=RII_TOLERANCE):
        raise MeasurementError(
            f"rgatemod 2 adds {added[2]:.4g} ohm at 2 GHz, but the model's 1/gcrg is "
            f"{figures['rii_ohm']:.4g} ohm")
    return added
