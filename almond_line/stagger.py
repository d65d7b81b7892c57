"""Stagger tuning of the artificial lines."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from almond_line import network
from almond_line.network import STAGES, Z0, series_resistance

STAGGER = 0.7
BAND = (0.5e9, 3.5e9)
BAND_POINTS = 301
FLATNESS_DB = 0.2
CELL_GM = 27e-3

# Scan the gate cutoff by count
SCAN_START = 6e9
SCAN_STEP = 10e6
SCAN_COUNT = 901


@dataclass(frozen=True)
class Line:
    cutoff: float
    inductance: float
    capacitance: float
    resistance: float

    @property
    def impedance(self):
        return np.sqrt(self.inductance / self.capacitance)


def line_for_cutoff(cutoff, z0=Z0, lossy=True):
    inductance = z0 / (np.pi * cutoff)
    capacitance = 1 / (np.pi * cutoff * z0)
    resistance = series_resistance(inductance) if lossy else 0.0
    return Line(cutoff, inductance, capacitance, resistance)


def propagation(line, freq):
    """Per-section propagation constant of the LC ladder, attenuation first."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    series = line.resistance + 1j * omega * line.inductance
    shunt = 1j * omega * line.capacitance
    theta = np.arccosh(1 + series * shunt / 2 + 0j)
    return np.where(theta.real < 0, -theta, theta)


def gate_peaking(line, freq):
    return 1 / np.sqrt(1 - (np.asarray(freq, dtype=float) / line.cutoff) ** 2 + 0j)


def uniform_gain(line, freq, gm=CELL_GM, stages=STAGES):
    """Equation 2.7 of "Design of a Distributed Amplifier in SiGe 0.35 um Technology for
    Ultra Wide Band", section 2.5, with both lines alike."""
    theta = propagation(line, freq)
    return (-stages * gm / 2 * gate_peaking(line, freq) * line.impedance
            * np.exp(-stages * theta))


def staggered_gain(gate, drain, freq, gm=CELL_GM, stages=STAGES):
    """Equation 2.8 of the same section, with gate and drain lines at their own cutoffs."""
    theta_gate = propagation(gate, freq)
    theta_drain = propagation(drain, freq)
    delta = theta_gate - theta_drain

    # Take the N-cell limit where the two lines match, since sinh(0)/sinh(0) is undefined.
    tiny = np.abs(delta) < 1e-12
    safe = np.where(tiny, 1.0, delta)
    array_factor = np.where(tiny, stages, np.sinh(stages * safe / 2) / np.sinh(safe / 2))

    # Use theta_g + theta_d in the exponent. That is what summing the cells' delayed
    # currents gives, and only this form falls back to equation 2.7 with lossy lines.
    return (-gm / 2 * gate_peaking(gate, freq) * drain.impedance * array_factor
            * np.exp(-stages * (theta_gate + theta_drain) / 2))


def gain_db(gain):
    return 20 * np.log10(np.abs(gain))


def ripple_db(gain):
    level = gain_db(gain)
    return float(level.max() - level.min())


def band_frequencies():
    return np.linspace(BAND[0], BAND[1], BAND_POINTS)


def line_pair(gate_cutoff, stagger=STAGGER, lossy=True):
    return (line_for_cutoff(gate_cutoff, lossy=lossy),
            line_for_cutoff(stagger * gate_cutoff, lossy=lossy))


def choose_gate_cutoff(flatness_db=FLATNESS_DB, stagger=STAGGER):
    """Lowest gate cutoff whose lossy staggered gain stays within +/-flatness_db over the band."""
    freq = band_frequencies()
    for index in range(SCAN_COUNT):
        cutoff = SCAN_START + index * SCAN_STEP
        gate, drain = line_pair(cutoff, stagger)
        if ripple_db(staggered_gain(gate, drain, freq)) <= 2 * flatness_db:
            return cutoff
    raise RuntimeError("no gate cutoff in the scan meets the flatness target")


def derive():
    cutoff = choose_gate_cutoff()
    gate, drain = line_pair(cutoff)
    freq = band_frequencies()
    return {
        "gate": gate,
        "drain": drain,
        "ripple_db": ripple_db(staggered_gain(gate, drain, freq)),
    }


def spice_params(values):
    gate, drain = values["gate"], values["drain"]
    return "\n".join([
        f".param lg={gate.inductance * 1e9:.4g}n lg_half={gate.inductance * 0.5e9:.4g}n "
        f"cg={gate.capacitance * 1e12:.4g}p",
        f".param ld={drain.inductance * 1e9:.4g}n ld_half={drain.inductance * 0.5e9:.4g}n "
        f"cd={drain.capacitance * 1e12:.4g}p",
        f"* rg={gate.resistance:.3g} rd={drain.resistance:.3g} (series R of lg and ld)",
    ])


def report(values):
    gate, drain = values["gate"], values["drain"]
    lines = [
        f"criterion: lowest gate cutoff with lossy equation 2.8 within +/-{FLATNESS_DB} dB "
        f"from {BAND[0] / 1e9:.1f} to {BAND[1] / 1e9:.1f} GHz, stagger {STAGGER}",
        f"{'line':6} {'fc GHz':>7} {'L nH':>7} {'C pF':>7} {'R ohm':>7} {'Z0 ohm':>7}",
    ]
    for name, line in (("gate", gate), ("drain", drain)):
        lines.append(f"{name:6} {line.cutoff / 1e9:7.3f} {line.inductance * 1e9:7.3f} "
                     f"{line.capacitance * 1e12:7.3f} {line.resistance:7.2f} {line.impedance:7.2f}")
    lines.append(f"staggered ripple over the band: {values['ripple_db']:.3f} dB")
    lines.append(spice_params(values))
    return "\n".join(lines)


# Centre the band between the passive corners
# Bounds of gate cutoff (Hz), gate and drain Z0 (ohm), RG and RD (ohm), VGB decap and drain
# block (F). The drain cutoff stays at STAGGER of the gate's.
CENTRE_BOUNDS = ((8e9, 13e9), (40.0, 75.0), (40.0, 75.0), (20.0, 150.0), (20.0, 150.0),
                 (1e-12, 40e-12), (1e-12, 50e-12))
CENTRE_SEED = 1
CENTRE_GENERATIONS = 30
CENTRE_POPULATION = 12
CENTRE_POINTS = 31
MATCH_LIMIT_DB = -10.0
RIPPLE_LIMIT_DB = 2.0
S21_MIN_LIMIT_DB = 5.5
TRIM_TARGET_DB = 7.0
TRIM_ERROR_DB = 0.25
MIN_PADDING = 50e-15


def design_from(vector, stagger=STAGGER):
    """Core values for one point of the search: cutoffs and Z0 set L and the padding."""
    gate_cutoff, gate_z0, drain_z0, gate_termination, drain_termination, decap, block = vector
    gate = line_for_cutoff(gate_cutoff, z0=gate_z0)
    drain = line_for_cutoff(stagger * gate_cutoff, z0=drain_z0)
    cell = network.Design(0, 0, 0, 0, 0, 0, 0, 0)
    return network.Design(
        gate_inductance=gate.inductance,
        drain_inductance=drain.inductance,
        gate_padding=gate.capacitance - cell.gate_device - cell.gate_wire,
        drain_padding=drain.capacitance - cell.drain_device - cell.drain_wire,
        gate_termination=gate_termination,
        drain_termination=drain_termination,
        gate_decap=decap,
        drain_block=block)


def corner_figures(design, points=CENTRE_POINTS):
    """Ripple, S21 minimum, S11 and S22 maxima (dB) and gm at each corner, gm trimmed at 2 GHz."""
    freq = np.linspace(BAND[0], BAND[1], points)
    figures = {}
    for corner in network.CORNERS:
        trimmed = network.trim_gm(network.at_corner(design, corner), target_db=TRIM_TARGET_DB)
        s = network.sparameters(trimmed, freq)
        s21 = gain_db(s[:, 1, 0])
        figures[corner.name] = {
            "ripple_db": float(s21.max() - s21.min()),
            "s21_min_db": float(s21.min()),
            "s11_max_db": float(gain_db(s[:, 0, 0]).max()),
            "s22_max_db": float(gain_db(s[:, 1, 1]).max()),
            "gm_ms": trimmed.gm * 1e3,
        }
    return figures


def centre_cost(vector):
    """Worst margin to the ripple and S21-minimum limits over the corners, with penalties."""
    design = design_from(vector)
    penalty = 0.0
    for padding in (design.gate_padding, design.drain_padding):
        penalty += max(0.0, MIN_PADDING - padding) * 1e13
    worst = -np.inf
    for figure in corner_figures(design).values():
        # Leave half a trim step below 7 dB for the code search
        worst = max(worst, figure["ripple_db"] - RIPPLE_LIMIT_DB,
                    S21_MIN_LIMIT_DB + TRIM_ERROR_DB - figure["s21_min_db"])
        penalty += max(0.0, figure["s11_max_db"] - MATCH_LIMIT_DB)
        penalty += max(0.0, figure["s22_max_db"] - MATCH_LIMIT_DB)
    return worst + penalty


def centre():
    """Search the cutoffs, Z0, terminations and low-band reactances over the five corners."""
    from scipy.optimize import differential_evolution

    result = differential_evolution(
        centre_cost, CENTRE_BOUNDS, seed=CENTRE_SEED, maxiter=CENTRE_GENERATIONS,
        popsize=CENTRE_POPULATION, tol=1e-6, polish=True)
    return result.x, design_from(result.x)


def mim_side(capacitance, plates=1, density=2e-15, shrink=0.15):
    """Side (um) of each of plates square cap_mim_m3_1 plates for a total capacitance."""
    return float(np.sqrt(capacitance / plates / density) - shrink)


def high_po_length(resistance, devices=4, width=5.73):
    """Length (um) of each of devices parallel res_high_po for a total resistance."""
    head = 345.8312 / (width + 0.1558)
    body = resistance * devices - head
    return float(body * width / 325.0 - 0.247)


def centre_report(vector, design):
    gate_cutoff = vector[0]
    lines = [
        f"centred over {len(network.CORNERS)} corners: S11 and S22 at most {MATCH_LIMIT_DB:g} dB, "
        f"stagger {STAGGER}",
        f"gate  {gate_cutoff / 1e9:6.3f} GHz  Z0 {vector[1]:5.1f} ohm  L {design.gate_inductance * 1e9:.4g} nH  "
        f"padding {design.gate_padding * 1e15:.0f} fF (w = l = {mim_side(design.gate_padding):.2f} um)",
        f"drain {STAGGER * gate_cutoff / 1e9:6.3f} GHz  Z0 {vector[2]:5.1f} ohm  L {design.drain_inductance * 1e9:.4g} nH  "
        f"padding {design.drain_padding * 1e15:.0f} fF (w = l = {mim_side(design.drain_padding):.2f} um)",
        f"RG {design.gate_termination:.1f} ohm (4 x l = {high_po_length(design.gate_termination):.2f} um)  "
        f"RD {design.drain_termination:.1f} ohm (4 x l = {high_po_length(design.drain_termination):.2f} um)",
        f"VGB decap {design.gate_decap * 1e12:.2f} pF (2 x {mim_side(design.gate_decap, 2):.1f} um)  "
        f"drain block {design.drain_block * 1e12:.2f} pF (5 x {mim_side(design.drain_block, 5):.1f} um)",
        f"{'corner':8} {'ripple':>7} {'S21 min':>8} {'S11 max':>8} {'S22 max':>8} {'gm mS':>6}",
    ]
    for name, figure in corner_figures(design).items():
        lines.append(f"{name:8} {figure['ripple_db']:7.2f} {figure['s21_min_db']:8.2f} "
                     f"{figure['s11_max_db']:8.2f} {figure['s22_max_db']:8.2f} {figure['gm_ms']:6.1f}")
    return "\n".join(lines)


# Trade the two lines' MIM shares against the band
# The search sets each share and the gate cutoff, so every point meets the stagger. The
# channel's input resistance sits behind the bottom device's 194 fF only, so it is referred to
# the whole gate node as R*(194 fF/Cg)^2, with R the card's rgatemod = 2 figure at ss_85.
SHARE_GAPS = (0.24, 0.39, 0.7)
SHARE_BOUNDS = ((9e9, 14e9), (0.03, 0.6), (30.0, 150.0), (30.0, 150.0), (2e-12, 40e-12),
                (2e-12, 50e-12), (0.35, 0.65), (0.35, 0.65))
SHARE_GENERATIONS = 50
SHARE_RIPPLE_TARGET_DB = 1.5
SHARE_MINIMUM_TARGET_DB = 5.9
MATCH_TARGET_DB = -10.5
ROUTE_RESISTANCE = 1.91
CHANNEL_RESISTANCE = 3.84
CHANNEL_CAPACITANCE = 194e-15


def shared_design(vector, gap):
    """Core values for a gate share and a drain share gap above it; returns (design, Zg, Zd)."""
    gate_cutoff, gate_share, gate_termination, drain_termination, decap, block, gate_end, \
        drain_end = vector
    cell = network.Design(0, 0, 0, 0, 0, 0, 0, 0)
    gate_fixed = cell.gate_device + cell.gate_wire
    drain_fixed = cell.drain_device + cell.drain_wire
    drain_share = min(gate_share + gap, 0.9)
    gate_node = gate_fixed / (1 - gate_share)
    drain_node = drain_fixed / (1 - drain_share)
    drain_cutoff = STAGGER * gate_cutoff
    gate_z0 = 1 / (np.pi * gate_cutoff * gate_node)
    drain_z0 = 1 / (np.pi * drain_cutoff * drain_node)
    channel = CHANNEL_RESISTANCE * (CHANNEL_CAPACITANCE / gate_node) ** 2
    design = network.Design(
        gate_inductance=gate_z0 / (np.pi * gate_cutoff),
        drain_inductance=drain_z0 / (np.pi * drain_cutoff),
        gate_padding=gate_node - gate_fixed, drain_padding=drain_node - drain_fixed,
        gate_termination=gate_termination, drain_termination=drain_termination,
        gate_decap=decap, drain_block=block, gate_resistance=ROUTE_RESISTANCE + channel,
        gate_end=gate_end, drain_end=drain_end)
    return design, gate_z0, drain_z0


def share_cost(vector, gap):
    design = shared_design(vector, gap)[0]
    worst = -np.inf
    penalty = 0.0
    for figure in corner_figures(design).values():
        worst = max(worst, figure["ripple_db"] - SHARE_RIPPLE_TARGET_DB,
                    SHARE_MINIMUM_TARGET_DB - figure["s21_min_db"])
        penalty += max(0.0, figure["s11_max_db"] - MATCH_TARGET_DB)
        penalty += max(0.0, figure["s22_max_db"] - MATCH_TARGET_DB)
    return worst + penalty


def share_sweep(gaps=SHARE_GAPS):
    """Centre the core at each share gap; return [(gap, design, Zg, Zd, figures)]."""
    from scipy.optimize import differential_evolution

    rows = []
    for gap in gaps:
        print(f"centring with drain share {gap:.2f} above the gate share", flush=True)
        result = differential_evolution(
            share_cost, SHARE_BOUNDS, args=(gap,), seed=CENTRE_SEED,
            maxiter=SHARE_GENERATIONS, popsize=14, tol=1e-7, polish=True)
        design, gate_z0, drain_z0 = shared_design(result.x, gap)
        rows.append((gap, design, gate_z0, drain_z0, corner_figures(design, points=61)))
    return rows


def share_report(rows):
    lines = [f"{'gap':>5} {'gate':>5} {'drain':>6} {'Zg':>5} {'Zd':>5} {'Lg nH':>6} {'Ld nH':>6} "
             f"{'RG':>5} {'RD':>5} {'worst ripple':>13} {'lowest S21':>11} {'worst S11':>10} "
             f"{'worst S22':>10}"]
    for gap, design, gate_z0, drain_z0, figures in rows:
        cell = network.Design(0, 0, 0, 0, 0, 0, 0, 0)
        gate_share = design.gate_padding / (design.gate_padding + cell.gate_device + cell.gate_wire)
        drain_share = design.drain_padding / (design.drain_padding + cell.drain_device
                                              + cell.drain_wire)
        ripple = max(figures.items(), key=lambda item: item[1]["ripple_db"])
        minimum = min(figures.items(), key=lambda item: item[1]["s21_min_db"])
        s11 = max(figure["s11_max_db"] for figure in figures.values())
        s22 = max(figure["s22_max_db"] for figure in figures.values())
        lines.append(
            f"{drain_share - gate_share:5.2f} {gate_share:5.2f} {drain_share:6.2f} "
            f"{gate_z0:5.1f} {drain_z0:5.1f} {design.gate_inductance * 1e9:6.3f} "
            f"{design.drain_inductance * 1e9:6.3f} {design.gate_termination:5.1f} "
            f"{design.drain_termination:5.1f} {ripple[1]['ripple_db']:6.2f} {ripple[0]:>6} "
            f"{minimum[1]['s21_min_db']:5.2f} {minimum[0]:>5} {s11:10.2f} {s22:10.2f}")
    return "\n".join(lines)


def plot(values, path, centred=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    gate, drain = values["gate"], values["drain"]
    freq = np.linspace(0.1e9, 0.97 * drain.cutoff, 400)
    uniform = line_for_cutoff(drain.cutoff)
    uniform_lossless = line_for_cutoff(drain.cutoff, lossy=False)
    gate_lossless, drain_lossless = line_pair(gate.cutoff, lossy=False)

    # Draw the four responses
    panels = 2 if centred is not None else 1
    figure, grid = plt.subplots(1, panels, figsize=(6.4 * panels, 4.0), dpi=90, squeeze=False)
    axes = grid[0, 0]
    axes.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.92", label="band")
    axes.plot(freq / 1e9, gain_db(staggered_gain(gate, drain, freq)), "C0",
              label=f"staggered {gate.cutoff / 1e9:.1f}/{drain.cutoff / 1e9:.1f} GHz, lossy")
    axes.plot(freq / 1e9, gain_db(staggered_gain(gate_lossless, drain_lossless, freq)), "C0--",
              label="staggered, lossless")
    axes.plot(freq / 1e9, gain_db(uniform_gain(uniform, freq)), "C3",
              label=f"unstaggered {drain.cutoff / 1e9:.1f} GHz, lossy")
    axes.plot(freq / 1e9, gain_db(uniform_gain(uniform_lossless, freq)), "C3--",
              label="unstaggered, lossless")

    # Label and save
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.set_title(f"Equations 2.7 and 2.8, N = {STAGES}, gm = {CELL_GM * 1e3:.0f} mS")
    axes.set_ylim(4, 14)
    axes.grid(True, alpha=0.4)
    axes.legend(loc="upper left", fontsize=8)

    # Draw the centred core at the corners
    if centred is not None:
        axes = grid[0, 1]
        freq = np.linspace(0.1e9, 6e9, 300)
        axes.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.92", label="band")
        for corner, style in zip(network.CORNERS, ("k", "C1--", "C2--", "C1", "C2")):
            trimmed = network.trim_gm(network.at_corner(centred, corner), target_db=TRIM_TARGET_DB)
            s21 = gain_db(network.sparameters(trimmed, freq)[:, 1, 0])
            label = f"{corner.name} (R x{corner.resistor:.2f}, C x{corner.capacitor:.2f})"
            axes.plot(freq / 1e9, s21, style, label=label)
        axes.set_xlabel("frequency (GHz)")
        axes.set_ylabel("|S21| (dB)")
        axes.set_title("Centred core, nodal model, gm trimmed to 7 dB at 2 GHz")
        axes.set_ylim(4, 12)
        axes.grid(True, alpha=0.4)
        axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m almond_line.stagger",
                                     description="Derive the gate and drain line values.")
    parser.add_argument("--plot", metavar="PNG", help="write the S21 comparison to this file")
    parser.add_argument("--centre", action="store_true",
                        help="also centre the core over the five corners (about a minute)")
    parser.add_argument("--shares", action="store_true",
                        help="also centre at three MIM share gaps (about ten minutes)")
    args = parser.parse_args(argv)

    values = derive()
    print(report(values))
    centred = None
    if args.centre:
        print(f"centring over the corners: {CENTRE_GENERATIONS} generations, seed {CENTRE_SEED}",
              flush=True)
        vector, centred = centre()
        print(centre_report(vector, centred))
    if args.shares:
        print(share_report(share_sweep()))
    if args.plot:
        plot(values, args.plot, centred)
        print(f"wrote {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
