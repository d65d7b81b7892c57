# Linear model of the amplifier and its board

from dataclasses import dataclass, replace

import numpy as np

Z0 = 50.0
STAGES = 4
Q_FREQUENCY = 3e9
Q_FACTOR = 8.0

# Board, as in benches/board.spice
BLOCK_IN = 47e-12
PAD_IN = 100e-15
PAD_OUT = 100e-15
CHOKE = 100e-9
CHOKE_DC = 1.0
CHOKE_PARALLEL = 37.7e3
BLOCK_OUT = 47e-12
MIXER = 150e-15


@dataclass(frozen=True)
class Design:
    """Line, termination and cell values of the core. Capacitances are per section."""
    gate_inductance: float
    drain_inductance: float
    gate_padding: float
    drain_padding: float
    gate_termination: float
    drain_termination: float
    gate_decap: float
    drain_block: float
    gm: float = 27e-3
    # Fitted to the sparams bench on the extracted core at tt_27
    gate_device: float = 271e-15
    drain_device: float = 72e-15
    # Extracted in the drawn core, plus about 10 fF of route from its edge to each spiral
    gate_wire: float = 36e-15
    drain_wire: float = 93e-15
    # Gate estimate at tt_27 and the channel's input resistance, from each gate-line node
    gate_resistance: float = 3.1
    end_wire: float = 10e-15
    replica_resistance: float = 300.0
    output_resistance: float = 20e3
    cascode_pole: float = 9.3e9
    gate_end: float = 0.5
    drain_end: float = 0.5


@dataclass(frozen=True)
class Corner:
    """Scale of every res_high_po and cap_mim_m3_1 value at one kit corner, and the cells' pole."""
    name: str
    resistor: float
    capacitor: float
    pole: float = 1.0


# res_high_po of the terminations: head and body shares, corner moves and body tempco
HEAD_SHARE = 0.31
HEAD_CORNER = 0.125
BODY_CORNER = 45.0 / 325.0
BODY_TC1 = 0.514e-3
BODY_TC2 = 0.122e-5
BODY_TNOM = 30.0
MIM_CORNER = 0.15


def termination_scale(corner, temp):
    """res_high_po value against typical at 27 C; corner is -1, 0 or 1 (low, typical, high)."""
    def body(t):
        return 1 + BODY_TC1 * (t - BODY_TNOM) + BODY_TC2 * (t - BODY_TNOM) ** 2

    typical = HEAD_SHARE + (1 - HEAD_SHARE) * body(27.0)
    value = (HEAD_SHARE * (1 + corner * HEAD_CORNER)
             + (1 - HEAD_SHARE) * (1 + corner * BODY_CORNER) * body(temp))
    return value / typical


def kit_corner(name, corner, temp, pole):
    return Corner(name, termination_scale(corner, temp), 1 + corner * MIM_CORNER, pole)


# The pole scales were fitted to the sparams bench on the extracted core at each corner
TYPICAL = kit_corner("tt_27", 0, 27.0, 1.0)
CORNERS = (
    TYPICAL,
    kit_corner("ss_m40", 1, -40.0, 0.953),
    kit_corner("ff_85", -1, 85.0, 1.172),
    kit_corner("ss_85", 1, 85.0, 0.91),
    kit_corner("ff_m40", -1, -40.0, 1.256),
)


def series_resistance(inductance):
    return 2 * np.pi * Q_FREQUENCY * inductance / Q_FACTOR


def at_corner(design, corner):
    """Scale the kit's passives and the cells' pole; the inductor models stay put."""
    return replace(
        design,
        gate_padding=design.gate_padding * corner.capacitor,
        drain_padding=design.drain_padding * corner.capacitor,
        gate_termination=design.gate_termination * corner.resistor,
        drain_termination=design.drain_termination * corner.resistor,
        gate_decap=design.gate_decap * corner.capacitor,
        drain_block=design.drain_block * corner.capacitor,
        cascode_pole=design.cascode_pole * corner.pole)


class _Nodal:
    """Admittance matrix at one frequency; node 0 is ground and is dropped."""

    def __init__(self, names, omega):
        self.index = {name: number for number, name in enumerate(names)}
        self.omega = omega
        self.matrix = np.zeros((len(names), len(names)), dtype=complex)

    def admittance(self, a, b, value):
        for node, sign in ((a, 1), (b, -1)):
            if node is None:
                continue
            i = self.index[node]
            self.matrix[i, i] += value
            other = b if sign == 1 else a
            if other is not None:
                self.matrix[i, self.index[other]] -= value

    def resistor(self, a, b, value):
        self.admittance(a, b, 1 / value)

    def capacitor(self, a, b, value):
        self.admittance(a, b, 1j * self.omega * value)

    def inductor(self, a, b, inductance, resistance):
        self.admittance(a, b, 1 / (resistance + 1j * self.omega * inductance))

    def transconductance(self, control, out, gm):
        """Current gm * v(control) drawn out of node out to ground."""
        self.matrix[self.index[out], self.index[control]] += gm


def _check(design):
    for name in ("gate_inductance", "drain_inductance", "gate_termination", "drain_termination",
                 "gate_decap", "drain_block", "replica_resistance", "output_resistance",
                 "cascode_pole", "gate_end", "drain_end"):
        value = getattr(design, name)
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be positive and finite, not {value}")
    for name in ("gate_padding", "drain_padding", "gate_device", "drain_device", "gate_wire", "drain_wire",
                 "end_wire", "gate_resistance"):
        value = getattr(design, name)
        if not np.isfinite(value) or value < 0:
            raise ValueError(f"{name} must not be negative, not {value}")


def _line(net, chain, inductance, end):
    """Sections of a line between the nodes of chain, the first and last end times as long."""
    for k, (a, b) in enumerate(zip(chain, chain[1:])):
        value = inductance * end if k in (0, STAGES) else inductance
        net.inductor(a, b, value, series_resistance(value))


def _build(design, omega):
    gates = [f"g{k}" for k in range(1, STAGES + 1)]
    inner = [f"gc{k}" for k in range(1, STAGES + 1)] if design.gate_resistance > 0 else []
    drains = [f"d{k}" for k in range(1, STAGES + 1)]
    names = ["p1", "in", *gates, *inner, "gt", "vgb", "dt", "dtb", *drains, "out", "choke", "p2"]
    net = _Nodal(names, omega)

    # Board
    net.capacitor("p1", "in", BLOCK_IN)
    net.capacitor("in", None, PAD_IN)
    net.capacitor("out", None, PAD_OUT)
    net.admittance("out", "choke", 1 / CHOKE_PARALLEL + 1 / (1j * omega * CHOKE))
    net.resistor("choke", None, CHOKE_DC)
    net.capacitor("out", "p2", BLOCK_OUT)
    net.capacitor("p2", None, MIXER)

    # Gate line and its termination
    _line(net, ["in", *gates, "gt"], design.gate_inductance, design.gate_end)
    net.resistor("gt", "vgb", design.gate_termination)
    net.capacitor("vgb", None, design.gate_decap)
    net.resistor("vgb", None, design.replica_resistance)
    net.capacitor("gt", None, design.end_wire)

    # Drain line and its termination
    _line(net, ["dt", *drains, "out"], design.drain_inductance, design.drain_end)
    net.resistor("dt", "dtb", design.drain_termination)
    net.capacitor("dtb", None, design.drain_block)
    net.capacitor("dt", None, design.end_wire)

    # Cells, each behind its gate resistance
    for gate, core, drain in zip(gates, inner or gates, drains):
        if core != gate:
            net.resistor(gate, core, design.gate_resistance)
        net.capacitor(core, None, design.gate_device + design.gate_wire + design.gate_padding)
        net.capacitor(drain, None, design.drain_device + design.drain_wire + design.drain_padding)
        net.resistor(drain, None, design.output_resistance)
        # The cascode's inner node rolls the cell's current off above the band
        net.transconductance(core, drain, design.gm / (1 + 1j * omega / (2 * np.pi * design.cascode_pole)))
    return net


def sparameters(design, freq):
    """S-matrix (n, 2, 2) between 50 ohm ports, from nodal analysis at each frequency."""
    _check(design)
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    if freq.ndim != 1 or not np.all(np.isfinite(freq)) or np.any(freq <= 0):
        raise ValueError("frequencies must be positive and finite")
    s = np.empty((len(freq), 2, 2), dtype=complex)
    for n, f in enumerate(freq):
        net = _build(design, 2 * np.pi * f)
        net.resistor("p1", None, Z0)
        net.resistor("p2", None, Z0)
        ports = (net.index["p1"], net.index["p2"])
        for column, port in enumerate(ports):
            # Drive one port with a 1 V EMF behind Z0 as a Norton source
            current = np.zeros(len(net.index), dtype=complex)
            current[port] = 1 / Z0
            voltage = np.linalg.solve(net.matrix, current)
            for row, other in enumerate(ports):
                incident = 1.0 if row == column else 0.0
                s[n, row, column] = 2 * voltage[other] - incident
    return s


def trim_gm(design, freq=2e9, target_db=7.0, iterations=30):
    """Scale gm so that S21 at freq equals target_db; S21 is nearly linear in gm."""
    for _ in range(iterations):
        level = 20 * np.log10(abs(sparameters(design, freq)[0, 1, 0]))
        error = level - target_db
        if abs(error) < 1e-4:
            return design
        design = replace(design, gm=design.gm * 10 ** (-error / 20))
    raise ValueError(f"gm trim did not converge at {freq / 1e9:g} GHz")
