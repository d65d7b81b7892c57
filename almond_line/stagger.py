"""Stagger tuning of the artificial lines."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

Z0 = 50.0
STAGES = 4
STAGGER = 0.7
Q_FREQUENCY = 3e9
Q_FACTOR = 8.0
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


def series_resistance(inductance):
    return 2 * np.pi * Q_FREQUENCY * inductance / Q_FACTOR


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


def plot(values, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    gate, drain = values["gate"], values["drain"]
    freq = np.linspace(0.1e9, 0.97 * drain.cutoff, 400)
    uniform = line_for_cutoff(drain.cutoff)
    uniform_lossless = line_for_cutoff(drain.cutoff, lossy=False)
    gate_lossless, drain_lossless = line_pair(gate.cutoff, lossy=False)

    # Draw the four responses
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=90)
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
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m almond_line.stagger",
                                     description="Derive the gate and drain line values.")
    parser.add_argument("--plot", metavar="PNG", help="write the S21 comparison to this file")
    args = parser.parse_args(argv)

    values = derive()
    print(report(values))
    if args.plot:
        plot(values, args.plot)
        print(f"wrote {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
