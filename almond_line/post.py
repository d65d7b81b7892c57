# Bench post scripts

import argparse
import math
import os
import shutil
import sys
from pathlib import Path

import numpy as np

from almond_line import noise, picks, touchstone, trim, wake
from almond_line.errors import MeasurementError
from almond_line.wrdata import read_wrdata

TOUCHSTONE_NAME = "almond_line.s2p"
NOISE_FREQUENCY = 2e9
TRIM_FREQUENCY = 2e9
PORT_AGREEMENT_DB = 0.01
TONE_AGREEMENT_DB = 0.25


def progress(message):
    print(f"post: {message}", file=sys.stderr, flush=True)


def run_folder():
    name = os.environ.get("SIGNOFF_DIR")
    if not name:
        raise MeasurementError("SIGNOFF_DIR is not set, so there is no run folder to read")
    folder = Path(name)
    if not folder.is_dir():
        raise MeasurementError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def print_figures(figures):
    # Check every figure before printing any, so a failure leaves no partial result
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite ({value})")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def check_trim(folder):
    """Check the deck's trim search and return the kept code with its S21 at 2 GHz."""
    progress("checking the trim search")
    table = trim.read_search(folder / "trim_search.txt")
    kept = trim.read_kept(folder / "trim_code.txt")
    code = trim.check_search(table, kept)
    progress(f"trim code {code} is nearest {trim.TARGET_DB:g} dB")
    return code, dict(table)[code]


def plot_sparams(path, freq, s):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    for (row, column), label in (((1, 0), "S21"), ((0, 0), "S11"), ((1, 1), "S22")):
        axes.plot(freq / 1e9, picks.decibels(s[:, row, column]), label=label)
    axes.axvspan(picks.GAIN_BAND[0] / 1e9, picks.GAIN_BAND[1] / 1e9, color="0.9")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("magnitude (dB)")
    axes.grid(True, linewidth=0.5)
    axes.legend(loc="lower left")
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def read_network(folder):
    """Write the deck's sweep as a Touchstone file and return its checked read-back."""

    # Read the sweep and the deck's S-parameters
    points, fstart, fstop = touchstone.read_sweep(folder / "sweep.txt")
    progress(f"sweep of {points} points from {fstart / 1e9:g} to {fstop / 1e9:g} GHz")
    freq, values = read_wrdata(folder / "sparams.txt", vectors=4, complex_values=True)
    touchstone.check_linear_sweep(freq, points, fstart, fstop, str(folder / "sparams.txt"))
    low, high = picks.STABILITY_BAND
    if fstart > low * (1 + touchstone.END_TOLERANCE) or fstop < high * (1 - touchstone.END_TOLERANCE):
        raise MeasurementError(
            f"sweep {fstart / 1e9:g} to {fstop / 1e9:g} GHz does not cover "
            f"{low / 1e9:g} to {high / 1e9:g} GHz")
    s = np.empty((points, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = values.T

    # Write the Touchstone file and take every figure from its read-back
    path = folder / TOUCHSTONE_NAME
    touchstone.write_s2p(path, freq, s)
    network = touchstone.read_s2p(path, points, fstart, fstop)
    if not np.allclose(network.s, s, rtol=1e-12, atol=1e-15):
        raise MeasurementError(f"{path}: read-back differs from the data written")
    progress(f"wrote and read back {path}")
    return network


def run_sparams(folder, copy=None, plot=None):
    check_trim(folder)
    network = read_network(folder)
    figures = picks.sparams_figures(network.f, network.s)
    path = folder / TOUCHSTONE_NAME

    if copy:
        Path(copy).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(path, copy)
        progress(f"copied the Touchstone file to {copy}")
    if plot:
        plot_sparams(plot, network.f, network.s)
        progress(f"plotted S-parameters to {plot}")
    print_figures(figures)


def check_port_reference(network, code, s21_db):
    """Refuse a sweep whose S21 at the trim frequency differs from the trim search's.

    The search reads S21 in AC across port 2 and the sp analysis from the ports themselves, so
    the two agree only if both refer port 2 to the same return node.
    """
    index = int(np.argmin(np.abs(network.f - TRIM_FREQUENCY)))
    if abs(network.f[index] - TRIM_FREQUENCY) > touchstone.END_TOLERANCE * TRIM_FREQUENCY:
        raise MeasurementError(f"the sweep has no point at {TRIM_FREQUENCY / 1e9:g} GHz")
    swept = float(picks.decibels(network.s[index, 1, 0]))
    progress(f"S21 at {TRIM_FREQUENCY / 1e9:g} GHz is {swept:.4f} dB in the sweep and "
             f"{s21_db:.4f} dB in the search at code {code}")
    if abs(swept - s21_db) > PORT_AGREEMENT_DB:
        raise MeasurementError(
            f"S21 at {TRIM_FREQUENCY / 1e9:g} GHz is {swept:.4f} dB in the sweep but "
            f"{s21_db:.4f} dB in the trim search at code {code}, so port 2 is read against "
            f"another node than its own return, or the sweep ran at another code")


def run_ground(folder):
    code, s21_db = check_trim(folder)
    network = read_network(folder)
    check_port_reference(network, code, s21_db)
    print_figures(picks.ground_figures(network.f, network.s))


def run_noise(folder):
    check_trim(folder)
    freq, values = read_wrdata(folder / "noise.txt", vectors=1)
    density = noise.density_at(freq, values[:, 0], NOISE_FREQUENCY)
    progress(f"input-referred noise {density * 1e9:.4g} nV/sqrt(Hz) at 2 GHz")
    print_figures({"nf_2g_db": float(noise.noise_figure_db(density))})


def run_wake(folder, release, tone, emf):
    code, s21 = check_trim(folder)
    time, values = read_wrdata(folder / "wake.txt", vectors=1)
    progress(f"{len(time)} samples from {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns")
    wake_time, final, gain = wake.measure_wake(time, values[:, 0], release, tone, emf)
    progress(f"final tone amplitude {final * 1e3:.4g} mV, {gain:.3f} dB against "
             f"{s21:.3f} dB in AC at code {code}")

    # Refuse a final tone away from the AC gain at the same code, which a record that ends on
    # a level the part has not yet reached would show
    if abs(gain - s21) > TONE_AGREEMENT_DB:
        raise MeasurementError(
            f"final tone gain {gain:.3f} dB differs from the AC S21 of {s21:.3f} dB at code "
            f"{code} by more than {TONE_AGREEMENT_DB:g} dB, so the record does not end on the "
            f"woken part's level")
    print_figures({"wake_ns": wake_time * 1e9, "tone_gain_db": gain})


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m almond_line.post",
        description="Check a bench's run folder ($SIGNOFF_DIR) and print its figures.")
    benches = parser.add_subparsers(dest="bench", required=True)
    benches.add_parser("trim", help="the trim search check alone")
    sparams = benches.add_parser("sparams", help="Touchstone file, S-parameters and stability")
    sparams.add_argument("--copy", metavar="PATH", help="also copy the Touchstone file here")
    sparams.add_argument("--plot", metavar="PATH", help="write a PNG of S21, S11 and S22")
    benches.add_parser("ground", help="S-parameters and stability behind the package ground")
    benches.add_parser("noise", help="noise figure at 2 GHz")
    wake_parser = benches.add_parser("wake", help="wake-up time and tone gain")
    wake_parser.add_argument("--release", type=float, default=10e-9, help="PD release time (s)")
    wake_parser.add_argument("--tone", type=float, default=2e9, help="tone frequency (Hz)")
    wake_parser.add_argument("--emf", type=float, default=0.02, help="source EMF amplitude (V)")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        folder = run_folder()
        progress(f"{arguments.bench} in {folder}")
        if arguments.bench == "trim":
            check_trim(folder)
        elif arguments.bench == "sparams":
            run_sparams(folder, arguments.copy, arguments.plot)
        elif arguments.bench == "ground":
            run_ground(folder)
        elif arguments.bench == "noise":
            run_noise(folder)
        elif arguments.bench == "wake":
            run_wake(folder, arguments.release, arguments.tone, arguments.emf)
    except MeasurementError as error:
        print(f"post: error: {error}", file=sys.stderr, flush=True)
        return 1
    progress("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
