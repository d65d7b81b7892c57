# Model parameter extraction

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import optimize, signal

from almond_line.errors import MeasurementError
from almond_line.records import param_assignment, parse_number

CORE = "da_core"
MIM = "sky130_fd_pr__cap_mim_m3_1"
TERMINALS = {"C": 2, "R": 2, "L": 2, "D": 2, "V": 2, "I": 2, "E": 4, "G": 4, "F": 2, "H": 2,
             "M": 4, "Q": 3, "J": 3, "K": 0, "B": 2}


def subcircuit_lines(netlist, name=CORE):
    """Return the lines of one subcircuit in a netlist."""
    lines = netlist.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", name]), None)
    if start is None:
        raise MeasurementError(f"netlist has no .subckt {name}")
    body = []
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            return body
        body.append(line)
    raise MeasurementError(f"netlist: .subckt {name} has no .ends")


@dataclass
class Element:
    name: str
    nodes: list
    model: str = ""
    options: dict = field(default_factory=dict)

    def describe(self):
        return f"{self.name} {' '.join(self.nodes)} {self.model}".rstrip()


def elements(netlist, name=CORE):
    """Return every element of one subcircuit with its nodes, model and options."""
    lines = []
    for text in subcircuit_lines(netlist, name):
        text = text.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise MeasurementError(f"netlist: continuation with no line before it: {text}")
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)

    found = []
    for line in lines:
        fields = line.split()
        letter = fields[0][0].upper()
        if letter == ".":
            continue
        options = dict(word.split("=", 1) for word in fields[1:] if "=" in word)
        words = [word for word in fields[1:] if "=" not in word]
        if letter == "X":
            if len(words) < 2:
                raise MeasurementError(f"netlist: subcircuit instance without nodes and model: {line}")
            found.append(Element(fields[0], words[:-1], words[-1], options))
        elif letter in TERMINALS:
            count = TERMINALS[letter]
            if len(words) < count:
                raise MeasurementError(f"netlist: element with too few nodes: {line}")
            found.append(Element(fields[0], words[:count], " ".join(words[count:]), options))
        else:
            raise MeasurementError(f"netlist: unknown element: {line}")
    return found


def mim_sizes(netlist):
    """Return {node: [(w, l), ...]} for every MIM capacitor of the core."""
    sizes = {}
    for element in elements(netlist):
        if element.model != MIM:
            continue
        try:
            size = (float(element.options["w"]), float(element.options["l"]))
        except (KeyError, ValueError):
            raise MeasurementError(
                f"netlist: MIM capacitor without a readable w and l: {element.describe()}") from None
        for node in element.nodes:
            if node != "VSS":
                sizes.setdefault(node, []).append(size)
    return sizes


def pad_sizes(netlist):
    """Return the gate and drain pad sizes, which every line node must share."""
    sizes = mim_sizes(netlist)
    pads = {}
    for kind, nodes in (("gate", ("G1", "G2", "G3", "G4")), ("drain", ("D1", "D2", "D3", "D4"))):
        found = {tuple(sizes.get(node, [])) for node in nodes}
        if len(found) != 1 or len(next(iter(found))) != 1:
            raise MeasurementError(f"netlist: the {kind} nodes do not each hold one equal pad: {found}")
        width, length = next(iter(found))[0]
        pads[f"{kind}_pad_w"] = f"{width:g}"
        pads[f"{kind}_pad_l"] = f"{length:g}"
    return pads


def wire_caps(netlist, nodes, name=CORE):
    """Return each node's wiring capacitance to VSS, from the C lines of one subcircuit."""
    caps = {node: 0.0 for node in nodes}
    for line in subcircuit_lines(netlist, name):
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C") or len(fields) != 4:
            continue
        ends = fields[1:3]
        if "VSS" not in ends:
            continue
        node = ends[0] if ends[1] == "VSS" else ends[1]
        if node not in caps:
            continue
        match = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", fields[3])
        if not match:
            raise MeasurementError(f"netlist: capacitor value unparsed: {line}")
        value = parse_number(match.group(1), line) * suffix_scale(match.group(2), line)
        if value < 0:
            raise MeasurementError(f"netlist: capacitor value out of range: {line}")
        caps[node] += value
    return caps


# Y-parameters of the core fixture
PORTS = ("g1", "g2", "g3", "g4", "gt", "d1", "d2", "d3", "d4", "dt", "padg", "padd")


def read_ports(folder):
    """Return the frequencies and the (points, 12, 12) admittance matrix of the fixture.

    Column k is the run that drove port k with 1 V; each source's current flows out of the
    core, so the current into port j is its negative.
    """
    from almond_line.wrdata import read_wrdata

    columns = []
    scale = None
    for port in PORTS:
        path = Path(folder) / f"y_v{port}"
        freq, values = read_wrdata(path, vectors=len(PORTS), complex_values=True)
        if scale is None:
            scale = freq
        elif len(freq) != len(scale) or not np.allclose(freq, scale, rtol=1e-9):
            raise MeasurementError(f"{path}: frequencies differ from the first port's")
        columns.append(-values)
    return scale, np.stack(columns, axis=2)


def at_frequency(freq, matrix, frequency):
    """Interpolate each entry of the matrix to one frequency inside the sweep."""
    if not freq[0] <= frequency <= freq[-1]:
        raise MeasurementError(f"{frequency:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    flat = matrix.reshape(len(freq), -1)
    real = [np.interp(frequency, freq, flat[:, index].real) for index in range(flat.shape[1])]
    imag = [np.interp(frequency, freq, flat[:, index].imag) for index in range(flat.shape[1])]
    return (np.array(real) + 1j * np.array(imag)).reshape(matrix.shape[1:])


def cell_parameters(matrix, frequency, gate=0, drain=5):
    """Return one cell's two-port parameters from the fixture's admittances at one frequency.

    The cell's transconductance lags by its cascode node, so it is split into a DC value and
    the time constant of one pole that gives the same magnitude and phase.
    """
    omega = 2 * math.pi * frequency
    cgd = -matrix[gate, drain].imag / omega
    forward = matrix[drain, gate] + 1j * omega * cgd
    phase = -np.angle(forward)
    if not 0 <= phase < math.pi / 2:
        raise MeasurementError(f"cell transconductance phase {math.degrees(-phase):.1f} deg is "
                               "not a lag of less than 90 deg")
    tau = math.tan(phase) / omega
    return {
        "cgd": cgd,
        "c_gate_node": matrix[gate, gate].imag / omega - cgd,
        "c_drain_node": matrix[drain, drain].imag / omega - cgd,
        "gm": abs(forward) * math.hypot(1.0, omega * tau),
        "gm_at_frequency": abs(forward),
        "tau_cell": tau,
        "gds": matrix[drain, drain].real,
        "gate_loss": matrix[gate, gate].real,
    }


def pad_capacitance(matrix, frequency, port):
    return matrix[port, port].imag / (2 * math.pi * frequency)


def fit_termination(freq, admittance, wire_cap, shunt_conductance=True):
    """Fit R, C and, if asked, the shunt conductance G of Y = jwCwire + 1/(R + 1/(G + jwC))."""
    omega = 2 * math.pi * np.asarray(freq)
    impedance = 1 / (np.asarray(admittance) - 1j * omega * wire_cap)

    def model(values):
        resistance, capacitance, conductance = values
        return resistance + 1 / (conductance + 1j * omega * capacitance)

    def residual(logs):
        values = np.exp(logs)
        if not shunt_conductance:
            values[2] = 0.0
        error = (model(values) - impedance) / np.abs(impedance)
        return np.concatenate([error.real, error.imag])

    # Start from the top resistance, the bottom shunt and the median reactance, at three scales
    resistance = max(impedance[-1].real, 1e-3)
    conductance = 1 / max(impedance[0].real - resistance, 1e-3) if shunt_conductance else 1.0
    estimates = -1 / (omega * (impedance - resistance).imag)
    capacitance = float(np.median(estimates[estimates > 0])) if np.any(estimates > 0) else 1e-12
    fit = min((optimize.least_squares(residual, np.log([resistance, capacitance * scale,
                                                        conductance]))
               for scale in (0.3, 1.0, 3.0)), key=lambda result: result.cost)
    values = np.exp(fit.x)
    if not shunt_conductance:
        values[2] = 0.0
    worst = float(np.max(np.abs(residual(fit.x))))
    if not fit.success or worst > 0.05:
        raise MeasurementError(f"termination fit misses the simulated impedance by {worst:.1%}")
    return {"r": float(values[0]), "c": float(values[1]), "g": float(values[2]), "error": worst}


# Compression law
def softplus(x):
    x = np.asarray(x, dtype=float)
    return np.where(x > 40, x, np.log1p(np.exp(np.minimum(x, 40))))


def law_current(gate, i_spec, v_th, v_slope, i_max):
    """Square law from weak to strong inversion, limited by a ceiling that the cascode sets."""
    square = i_spec * softplus((np.asarray(gate) - v_th) / v_slope) ** 2
    return square / (1 + square / i_max)


def pin_law(bias, current, gm, v_slope, i_max):
    """Return (i_spec, v_th) that give the law this current and gm at the bias."""
    if not current < i_max:
        raise MeasurementError(f"ceiling {i_max:g} A lies below the bias current {current:g} A")
    headroom = 1 - current / i_max
    ratio = gm * v_slope / (current * headroom)
    if not 0 < ratio < 2:
        raise MeasurementError(f"gm/I = {gm / current:.3g} /V cannot be met with a slope of "
                               f"{v_slope:.3g} V")

    def mismatch(u):
        return 2 / (1 + math.exp(-u)) / float(softplus(u)) - ratio

    u = optimize.brentq(mismatch, -60.0, 1e4)
    square = current / headroom
    return square / float(softplus(u)) ** 2, bias - u * v_slope


def fit_law(offsets, currents, bias, current, gm, window=0.45):
    """Fit the cell's law to its transfer curve, holding its current and gm at the bias.

    offsets are the gate's steps from the bias and currents the drain current at each.
    """
    offsets = np.asarray(offsets, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if offsets.shape != currents.shape or offsets.ndim != 1:
        raise MeasurementError("transfer curve: offsets and currents differ in shape")
    inside = np.abs(offsets) <= window + 1e-9
    if np.count_nonzero(inside) < 10 or offsets.min() > -window + 1e-9 \
            or offsets.max() < window - 1e-9:
        raise MeasurementError(f"transfer curve does not span +/-{window:g} V around the bias")
    if current <= 0 or gm <= 0:
        raise MeasurementError(f"cell current {current:g} A and gm {gm:g} S must be positive")

    def unpack(logs):
        i_max = current * (1 + math.exp(logs[1]))
        highest = 2 * current * (1 - current / i_max) / gm
        return highest / (1 + math.exp(-logs[0])), i_max

    def error(logs):
        v_slope, i_max = unpack(logs)
        i_spec, v_th = pin_law(bias, current, gm, v_slope, i_max)
        model = law_current(bias + offsets[inside], i_spec, v_th, v_slope, i_max)
        return float(np.sqrt(np.mean(((model - currents[inside]) / current) ** 2)))

    fit = optimize.minimize(error, [0.0, math.log(10.0)], method="Nelder-Mead",
                            options={"xatol": 1e-7, "fatol": 1e-10, "maxiter": 4000})
    v_slope, i_max = unpack(fit.x)
    i_spec, v_th = pin_law(bias, current, gm, v_slope, i_max)
    return {"i_spec": i_spec, "v_th": v_th, "v_slope": v_slope, "i_max": i_max,
            "error": float(fit.fun)}


def fit_drain(sweeps, bias_current, gds, i_max):
    """Fit the drain's pull on the cell current, i = i_law (1 - lambda (VDD - VD)).

    lambda = lambda_0 + lambda_1 (i_law / i_max)^2, with lambda_0 held so that the cell keeps
    its small-signal gds at the bias. sweeps holds (drops, currents) at several gate levels,
    each starting with the drain at VDD.
    """
    shares, slopes, weights = [], [], []
    for drops, currents in sweeps:
        drops = np.asarray(drops, dtype=float)
        currents = np.asarray(currents, dtype=float)
        if drops.shape != currents.shape or len(drops) < 5 or abs(drops[0]) > 1e-9:
            raise MeasurementError("drain sweep must start at VDD and hold five points or more")
        if currents[0] <= 0:
            raise MeasurementError("drain sweep starts with no current")
        inside = drops > 0
        shares.append(np.full(np.count_nonzero(inside), currents[0] / i_max))
        slopes.append((1 - currents[inside] / currents[0]) / drops[inside])
        weights.append(np.full(np.count_nonzero(inside), currents[0]))
    shares, slopes, weights = (np.concatenate(values) for values in (shares, slopes, weights))
    lambda_base = gds / bias_current
    base_share = bias_current / i_max

    # Solve the weighted least squares for lambda_1 in closed form
    basis = shares ** 2 - base_share ** 2
    lambda_1 = float(np.sum(weights ** 2 * basis * (slopes - lambda_base))
                     / np.sum(weights ** 2 * basis ** 2))
    lambda_0 = lambda_base - lambda_1 * base_share ** 2
    if lambda_0 < 0 or lambda_1 < 0:
        raise MeasurementError(f"drain fit gave negative terms ({lambda_0:.3g}, {lambda_1:.3g} /V)")
    model = lambda_0 + lambda_1 * shares ** 2
    error = float(np.sqrt(np.mean(((model - slopes) * shares * i_max / bias_current) ** 2)))
    return {"lambda_0": lambda_0, "lambda_1": lambda_1, "error": error}


# Bias settling
SETTLE_BAND = 0.01


def settling_time(time, value, start, band=SETTLE_BAND, tail=50e-9):
    """Time from start until the value last enters a band of +/-band around its final value."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time[-1] - tail <= start:
        raise MeasurementError("settling record is too short to read a final value")
    window = value[time >= time[-1] - tail]
    final = float(np.mean(window))
    if final <= 0:
        raise MeasurementError(f"settled value {final:g} V is not positive")

    # Refuse a final value that still drifts, since a short record would then read settling early
    half = len(window) // 2
    if half == 0:
        raise MeasurementError("settling record holds one sample in its final window")
    drift = abs(np.mean(window[-half:]) - np.mean(window[:half])) / final
    if drift > band / 10:
        raise MeasurementError(f"value still drifts {drift:.2%} across the final {tail * 1e9:g} ns, "
                               f"so the settling record is too short")
    outside = np.nonzero(np.abs(value - final) > band * final)[0]
    if len(outside) == 0 or time[outside[0]] > start:
        raise MeasurementError("the record starts inside its settling band, so nothing settles")
    last = outside[-1]
    if last + 1 >= len(time) or time[last + 1] >= time[-1] - tail:
        raise MeasurementError("the value leaves its band inside the final window")
    return float(time[last + 1] - start), final


def chain_settling(tau, tau_node, band=SETTLE_BAND):
    """Settling time of two equal RC stages of tau followed by one pole of tau_node."""
    system = signal.lti([1.0], np.polymul(np.polymul([tau, 1.0], [tau, 1.0]), [tau_node, 1.0]))
    stop = 20 * (2 * tau + tau_node)
    time = np.linspace(0.0, stop, 20001)
    _, response = signal.step(system, T=time)
    outside = np.nonzero(np.abs(response - 1.0) > band)[0]
    return float(time[outside[-1] + 1])


def fit_settling(target, tau_node, band=SETTLE_BAND):
    """Return the stage time constant whose chain settles in the target time."""
    if chain_settling(1e-15, tau_node, band) >= target:
        raise MeasurementError(f"VGB's own pole ({tau_node:.3g} s) alone settles slower than "
                               f"the {target:.3g} s that the transistors take")
    return optimize.brentq(lambda tau: chain_settling(tau, tau_node, band) - target,
                           1e-15, target, xtol=1e-12)


# Compression point
def fundamental(time, value, frequency, periods):
    """Amplitude of the tone at frequency over the last whole periods of a uniform record."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    start = time[-1] - periods / frequency
    if start < time[0]:
        raise MeasurementError("tone record is shorter than its analysis window")
    inside = time >= start - 1e-15
    step = np.diff(time[inside])
    if len(step) < 8 * periods or np.ptp(step) > 1e-3 * np.mean(step):
        raise MeasurementError("tone record is not uniformly sampled at 8 points a period or more")
    phase = 2j * math.pi * frequency * time[inside]
    samples = value[inside][:-1] * np.exp(-phase[:-1])
    return float(2 * abs(np.sum(samples)) / len(samples))


def available_dbm(amplitude, resistance=50.0):
    return 10 * math.log10(amplitude ** 2 / (8 * resistance) / 1e-3)


def compression_point(levels_dbm, gains_db, compression=1.0):
    """Input level at which the gain has fallen by compression dB from the lowest level's."""
    levels = np.asarray(levels_dbm, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if levels.shape != gains.shape or len(levels) < 3:
        raise MeasurementError("compression sweep needs three levels or more")
    if not np.all(np.diff(levels) > 0):
        raise MeasurementError("compression sweep levels must rise")
    drop = gains[0] - gains
    beyond = np.nonzero(drop >= compression)[0]
    if len(beyond) == 0:
        raise MeasurementError(f"gain fell only {drop.max():.2f} dB by {levels[-1]:g} dBm, "
                               f"so the {compression:g} dB point lies above the sweep")
    index = int(beyond[0])
    if index == 0:
        raise MeasurementError("gain is already compressed at the lowest level")
    fraction = (compression - drop[index - 1]) / (drop[index] - drop[index - 1])
    return float(levels[index - 1] + fraction * (levels[index] - levels[index - 1]))


def amplitude_for(level_dbm, resistance=50.0):
    """EMF amplitude behind the resistance that makes the available power level_dbm."""
    return math.sqrt(8 * resistance * 1e-3 * 10 ** (level_dbm / 10))


# Run files
def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    return path.read_text()


def read_pairs(path, meaning):
    """Yield (where, first, second) for each line of two fields, refusing any other line."""
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        where = f"{path}:{number}"
        if len(fields) != 2:
            raise MeasurementError(f"{where}: expected '{meaning}', found {line.strip()!r}")
        yield where, fields[0], fields[1]


def read_printed(path, names):
    """Read the 'name = value' lines that ngspice's print writes, one for each name."""
    values = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        where = f"{path}:{number}"
        name, equals, field = line.partition("=")
        name = name.strip()
        if not equals or name not in names:
            raise MeasurementError(f"{where}: expected one of {', '.join(names)} = value, "
                                   f"found {line.strip()!r}")
        if name in values:
            raise MeasurementError(f"{where}: {name} is repeated")
        values[name] = parse_number(field.strip(), where)
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{path}: {', '.join(missing)} missing")
    return values


def read_values(path):
    """Read 'name value' lines into a dict, refusing repeats and garbled lines."""
    values = {}
    for where, name, field in read_pairs(path, "name value"):
        if name in values:
            raise MeasurementError(f"{where}: {name} is repeated")
        values[name] = parse_number(field, where)
    for name in ("code", "s21_2g_db", "supply_current", "vgb", "vcas"):
        if name not in values:
            raise MeasurementError(f"{path}: {name} is missing")
    return values


def read_code_table(path):
    """Read VGB at each of the 16 codes, in code order."""
    table = {}
    for where, code_field, field in read_pairs(path, "code vgb"):
        code = parse_number(code_field, where)
        if code != int(code) or not 0 <= code <= 15 or int(code) in table:
            raise MeasurementError(f"{where}: code {code_field!r} is out of range or repeated")
        table[int(code)] = parse_number(field, where)
    if sorted(table) != list(range(16)):
        raise MeasurementError(f"{path}: codes {sorted(set(range(16)) - set(table))} are missing")
    return [table[code] for code in range(16)]


def read_row(path, count):
    rows = [line.split() for line in read_text(path).splitlines() if line.strip()]
    if len(rows) != 1 or len(rows[0]) != count:
        raise MeasurementError(f"{path}: expected one line of {count} numbers")
    return [parse_number(field, path) for field in rows[0]]


def read_single(path):
    return read_row(path, 1)[0]


def read_transfer(path):
    """Read a two-column wrdata file as a (points, 2) array."""
    from almond_line.wrdata import read_wrdata

    scale, values = read_wrdata(path)
    return np.column_stack([scale, values[:, 0]])


def read_param(path, name):
    """Read a numeric .param of a SPICE file, such as lg=1.868n."""
    number, text = param_assignment(path, name)
    match = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", text)
    if match is None:
        raise MeasurementError(f"{path}:{number}: {name} = {text!r} is not a number")
    return parse_number(match.group(1), path) * suffix_scale(match.group(2), path)


SUFFIXES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
            "meg": 1e6, "g": 1e9}


def suffix_scale(suffix, where):
    suffix = suffix.lower()
    if suffix not in SUFFIXES:
        raise MeasurementError(f"{where}: unit suffix {suffix!r} is not understood")
    return SUFFIXES[suffix]


def read_series_resistance(path):
    """Read the line inductor's series resistance per henry, written as R ... {K*l}."""
    pattern = re.compile(r"^R\S*\s+\S+\s+\S+\s+\{\s*([0-9.eE+-]+)\s*\*\s*l\s*\}", re.IGNORECASE)
    found = [match.group(1) for line in read_text(path).splitlines()
             if (match := pattern.match(line.strip()))]
    if len(found) != 1:
        raise MeasurementError(f"{path}: expected one series resistor written as {{K*l}}")
    return parse_number(found[0], path)
