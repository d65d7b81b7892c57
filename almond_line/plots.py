# Datasheet plots

import argparse
import math
import sys
import time
from pathlib import Path

import numpy as np

from almond_line import datasheet_table, noise, picks, records, sweeps, touchstone, trim, wake
from almond_line.errors import MeasurementError
from almond_line.post import NOISE_FREQUENCY, TOUCHSTONE_NAME
from almond_line.wrdata import read_wrdata

CONFIG = "benches/datasheet.toml"
CORNERS = ("tt_27", "ss_m40", "ff_85", "ss_85", "ff_m40")
BENCHES = ("sparams", "noise", "noise_band", "trim", "wake", "model")
JOBS = 2
PLOTS = Path("doc/plots")

# wake bench stimulus
# These follow the wake bench's post line. A stale value fails, because every wake-up
# is compared with the one the bench printed.
WAKE_RELEASE = 10e-9
WAKE_TONE = 2e9
WAKE_EMF = 0.02

NOISE_BAND = (0.5e9, 3.5e9)
NOISE_AGREEMENT_DB = 0.01
PRINTED_TOLERANCE = 1e-4

FIGURE_SIZE = (7, 4.5)
DPI = 100
LARGEST_PNG = 120_000
COLOURS = dict(zip(CORNERS, ("tab:blue", "tab:orange", "tab:red", "tab:purple", "tab:green")))


def progress(message):
    print(f"plots: {message}", file=sys.stderr, flush=True)


def run_folder(out, bench, corner):
    return Path(out) / "runs" / "spec" / bench / corner


def simulate(out):
    command = sweeps.signoff_command(CONFIG, BENCHES, CORNERS, Path(out) / "runs",
                                     samples=0, jobs=JOBS)
    log = sweeps.run_signoff(command, Path(out) / "runs.log")
    for line in sweeps.row_lines(log):
        progress(f"signoff sim: {line}")


def limits(config="signoff/almond_line.toml"):
    """Return {row: spec entry} of the configuration and its includes."""
    _, rows = datasheet_table.read_config(config)
    return {row["name"]: row for row in rows}


def check_printed(folder, name, value, tolerance=PRINTED_TOLERANCE):
    """Refuse a figure that differs from the one the bench printed for the same run."""
    printed = records.read_figures(folder, (name,))[name]
    if not math.isclose(value, printed, rel_tol=tolerance, abs_tol=tolerance):
        raise MeasurementError(
            f"{folder}: {name} is {value:.6g} from the run's own data, "
            f"but the bench printed {printed:.6g}")
    return printed


def read_trim(folder):
    """Return (search table, kept code) after checking the search."""
    table = trim.read_search(Path(folder) / "trim_search.txt")
    kept = trim.check_search(table, trim.read_kept(Path(folder) / "trim_code.txt"))
    return table, kept


def read_sparams(folder):
    folder = Path(folder)
    points, fstart, fstop = touchstone.read_sweep(folder / "sweep.txt")
    network = touchstone.read_s2p(folder / TOUCHSTONE_NAME, points, fstart, fstop)
    figures = picks.sparams_figures(network.f, network.s)
    check_printed(folder, "s21_min_db", figures["s21_min_db"])
    return network.f, network.s


def read_noise_band(folder):
    """Return (frequency, noise figure in dB, noise figure at 2 GHz) of the swept deck."""
    freq, values = read_wrdata(Path(folder) / "noise_band.txt", vectors=1)
    low, high = NOISE_BAND
    if freq[0] > low * (1 + touchstone.END_TOLERANCE) or freq[-1] < high * (1 - touchstone.END_TOLERANCE):
        raise MeasurementError(
            f"{folder}: noise sweep {freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz does not cover "
            f"{low / 1e9:g} to {high / 1e9:g} GHz")
    inoise = values[:, 0]
    at_2g = float(noise.noise_figure_db(noise.density_at(freq, inoise, NOISE_FREQUENCY)))
    return freq, noise.noise_figure_db(inoise), at_2g


def compare_noise(swept, bench, tolerance=NOISE_AGREEMENT_DB):
    """Return the largest difference at 2 GHz between the sweep and the noise bench, by corner."""
    if set(swept) != set(bench):
        raise MeasurementError(
            f"the sweep has corners {sorted(swept)}, the noise bench {sorted(bench)}")
    differences = {corner: swept[corner] - bench[corner] for corner in swept}
    worst = max(differences, key=lambda corner: abs(differences[corner]))
    if abs(differences[worst]) > tolerance:
        raise MeasurementError(
            f"at {worst} the sweep gives {swept[worst]:.4f} dB at 2 GHz and the noise bench "
            f"{bench[worst]:.4f} dB, {abs(differences[worst]):.4f} dB apart "
            f"(more than {tolerance:g} dB)")
    return differences


def envelope(time_axis, voltage, release=WAKE_RELEASE, tone=WAKE_TONE, emf=WAKE_EMF):
    """Return (period starts after release, tone amplitude of each period, wake time)."""
    wake_time, _, _ = wake.measure_wake(time_axis, voltage, release, tone, emf)
    count = int(math.floor((time_axis[-1] - release) * tone + 1e-9))
    starts, amplitude = wake.cycle_amplitudes(time_axis, voltage, tone, release, count)
    return starts - release, amplitude, wake_time


def read_wake(folder):
    time_axis, values = read_wrdata(Path(folder) / "wake.txt", vectors=1)
    after, amplitude, wake_time = envelope(time_axis, values[:, 0])
    check_printed(folder, "wake_ns", wake_time * 1e9)
    return after, amplitude, wake_time


def read_model(folder):
    """Return the frequencies and S21 of the transistors and of the model at the kept code."""
    folder = Path(folder)
    freq, transistors = read_wrdata(folder / "s21_band.txt", complex_values=True)
    model_freq, model = read_wrdata(folder / "model_s21_band.txt", complex_values=True)
    if len(freq) != len(model_freq) or not np.allclose(freq, model_freq, rtol=1e-9):
        raise MeasurementError(f"{folder}: the two S21 sweeps have different frequencies")
    log = folder / "command.log"
    if not log.is_file() or "s21_error_db = " not in log.read_text(errors="replace"):
        raise MeasurementError(f"{log}: the model bench did not finish")
    return freq, picks.decibels(transistors[:, 0]), picks.decibels(model[:, 0])


def check_codes(codes):
    """Refuse benches that kept different codes at one corner."""
    for corner, kept in codes.items():
        if len(set(kept.values())) != 1:
            listed = ", ".join(f"{bench} {code}" for bench, code in kept.items())
            raise MeasurementError(f"at {corner} the benches kept different codes: {listed}")
    return {corner: next(iter(kept.values())) for corner, kept in codes.items()}


def collect(out):
    """Read and check every run folder; return the data of each plot by corner."""
    data = {"sparams": {}, "noise_band": {}, "noise_2g": {}, "bench_nf": {}, "trim": {},
            "wake": {}, "model": {}}
    codes = {}
    for corner in CORNERS:
        codes[corner] = {}
        for bench in BENCHES:
            folder = run_folder(out, bench, corner)
            _, codes[corner][bench] = read_trim(folder)

        # Read each bench's own output
        data["sparams"][corner] = read_sparams(run_folder(out, "sparams", corner))
        freq, figure, at_2g = read_noise_band(run_folder(out, "noise_band", corner))
        data["noise_band"][corner] = (freq, figure)
        data["noise_2g"][corner] = at_2g
        data["bench_nf"][corner] = records.read_figures(
            run_folder(out, "noise", corner), ("nf_2g_db",))["nf_2g_db"]
        data["trim"][corner] = read_trim(run_folder(out, "trim", corner))
        data["wake"][corner] = read_wake(run_folder(out, "wake", corner))
        data["model"][corner] = read_model(run_folder(out, "model", corner))
        progress(f"{corner}: read and checked {', '.join(BENCHES)}")
    data["codes"] = check_codes(codes)
    return data


def new_figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    axes.grid(True, linewidth=0.5, color="0.85")
    return plt, figure, axes


def save(plt, figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, bbox_inches="tight", metadata={"Software": None})
    plt.close(figure)
    size = path.stat().st_size
    if size > LARGEST_PNG:
        raise MeasurementError(f"{path} is {size / 1000:.0f} kB, more than {LARGEST_PNG / 1000:g} kB")
    progress(f"wrote {path} ({size / 1000:.0f} kB)")
    return path


def legend(axes, inside=None):
    if inside:
        axes.legend(loc=inside, fontsize=8)
    else:
        axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1), fontsize=8, frameon=False)


def shade_band(axes):
    low, high = picks.GAIN_BAND
    axes.axvspan(low / 1e9, high / 1e9, color="0.92", zorder=0, label="0.5 to 3.5 GHz band")


def plot_sparameter(data, codes, rows, name, index, path, mark_start=False):
    plt, figure, axes = new_figure()
    shade_band(axes)
    starts = []
    for corner in CORNERS:
        freq, s = data[corner]
        magnitude = picks.decibels(s[:, index[0], index[1]])
        axes.plot(freq / 1e9, magnitude, color=COLOURS[corner], linewidth=1.2,
                  label=f"{corner}, code {codes[corner]}")
        starts.append((freq[0], magnitude[0]))

    # Label the highest point at the sweep's start, which lies outside the band
    if mark_start:
        start, value = max(starts, key=lambda point: point[1])
        axes.annotate(f"{value:.1f} dB at {start / 1e9:g} GHz", (start / 1e9, value),
                      xytext=(12, -4), textcoords="offset points", fontsize=8)

    # Mark the row's bound across the band
    low, high = picks.GAIN_BAND
    for row in rows:
        for key, word in (("min", "at least"), ("max", "at most")):
            if key in row:
                axes.hlines(row[key], low / 1e9, high / 1e9, colors="black", linestyles="--",
                            linewidth=1, label=f"limit in band, {word} {row[key]:g} dB")
    axes.set_xlim(0, 10)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel(f"{name} (dB)")
    axes.set_title(f"{name} at the trimmed code, extracted core")
    legend(axes)
    return save(plt, figure, path)


def plot_noise(data, bench_nf, codes, row, path):
    plt, figure, axes = new_figure()
    for corner in CORNERS:
        freq, figure_db = data[corner]
        axes.plot(freq / 1e9, figure_db, color=COLOURS[corner], linewidth=1.2,
                  label=f"{corner}, code {codes[corner]}")
        axes.plot(NOISE_FREQUENCY / 1e9, bench_nf[corner], marker="o", markersize=6,
                  markerfacecolor="none", color=COLOURS[corner])
    axes.plot([], [], marker="o", markerfacecolor="none", linestyle="none", color="black",
              label="noise bench at 2 GHz")
    axes.axhline(row["max"], color="black", linestyle="--", linewidth=1,
                 label=f"limit at 2 GHz, at most {row['max']:g} dB")
    axes.set_xlim(NOISE_BAND[0] / 1e9, NOISE_BAND[1] / 1e9)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("noise figure (dB)")
    axes.set_title("Noise figure at the trimmed code, extracted core")
    legend(axes)
    return save(plt, figure, path)


def plot_wake(data, codes, row, path):
    plt, figure, axes = new_figure()
    for corner in CORNERS:
        after, amplitude, wake_time = data[corner]
        axes.plot(after * 1e9, amplitude * 1e3, color=COLOURS[corner], linewidth=1.2,
                  label=f"{corner}, code {codes[corner]}, awake at {wake_time * 1e9:.0f} ns")
        axes.plot(wake_time * 1e9, np.interp(wake_time, after, amplitude) * 1e3, marker="o",
                  color=COLOURS[corner])
    axes.axvline(row["max"], color="black", linestyle="--", linewidth=1,
                 label=f"limit, at most {row['max']:g} ns")
    axes.set_xlim(0, max(after[-1] for after, _, _ in data.values()) * 1e9)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("time after PD release (ns)")
    axes.set_ylabel("2 GHz tone amplitude at the mixer (mV)")
    axes.set_title("Wake-up with a −30 dBm tone and 47 pF input coupling, extracted core")
    legend(axes, "lower right")
    return save(plt, figure, path)


def plot_trim(data, row, path):
    plt, figure, axes = new_figure()
    axes.axhspan(row["min"], row["max"], color="0.92", zorder=0,
                 label=f"window, {row['min']:g} to {row['max']:g} dB")
    axes.axhline(trim.TARGET_DB, color="0.5", linewidth=0.8)
    for index, corner in enumerate(CORNERS):
        table, kept = data[corner]
        gains = trim.complete(table)
        axes.plot(trim.CODES, [gains[code] for code in trim.CODES], color=COLOURS[corner],
                  marker=".", linewidth=1.2, label=f"{corner}, kept code {kept}")
        # Shrink each ring, so corners that keep the same code stay visible
        axes.plot(kept, gains[kept], marker="o", markersize=16 - 2 * index, markerfacecolor="none",
                  markeredgewidth=1.5, color=COLOURS[corner])
    axes.plot([], [], marker="o", markerfacecolor="none", linestyle="none", color="black",
              label="code kept by the search")
    axes.set_xticks(trim.CODES)
    axes.set_xlabel("trim code TRIM[3:0]")
    axes.set_ylabel("S21 at 2 GHz (dB)")
    axes.set_title("Trim search at 2 GHz, extracted core")
    legend(axes, "upper left")
    return save(plt, figure, path)


def plot_model(data, codes, path):
    plt, figure, axes = new_figure()
    shade_band(axes)
    for corner in CORNERS:
        freq, transistors, model = data[corner]
        axes.semilogx(freq / 1e9, transistors, color=COLOURS[corner], linewidth=1.4,
                      label=f"{corner}, code {codes[corner]}")
        axes.semilogx(freq / 1e9, model, color=COLOURS[corner], linewidth=1.2, linestyle="--")
    axes.plot([], [], color="black", linewidth=1.4, label="transistors, extracted core")
    axes.plot([], [], color="black", linewidth=1.2, linestyle="--", label="Verilog-A model")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S21 (dB)")
    axes.set_ylim(-5, 12)
    axes.set_title("S21 of the model against the transistors, model bench")
    legend(axes, "lower left")
    return save(plt, figure, path)


def draw(data, plots):
    rows = limits()
    codes = data["codes"]
    plots = Path(plots)
    return [
        plot_sparameter(data["sparams"], codes, [rows["s21_min"]], "S21", (1, 0),
                        plots / "sparams_s21.png", mark_start=True),
        plot_sparameter(data["sparams"], codes, [rows["s11_max"]], "S11", (0, 0),
                        plots / "sparams_s11.png"),
        plot_sparameter(data["sparams"], codes, [rows["s22_max"]], "S22", (1, 1),
                        plots / "sparams_s22.png"),
        plot_noise(data["noise_band"], data["bench_nf"], codes, rows["nf_2g"],
                   plots / "noise_figure.png"),
        plot_wake(data["wake"], codes, rows["wake"], plots / "wake_envelope.png"),
        plot_trim(data["trim"], rows["trim"], plots / "trim_codes.png"),
        plot_model(data["model"], codes, plots / "model_s21.png"),
    ]


def report(data, paths):
    print("| Corner | Code | NF at 2 GHz, sweep (dB) | NF at 2 GHz, noise bench (dB) | Difference (dB) |")
    print("|---|---|---|---|---|")
    for corner in CORNERS:
        swept, bench = data["noise_2g"][corner], data["bench_nf"][corner]
        print(f"| {corner} | {data['codes'][corner]} | {swept:.4f} | {bench:.4f} | "
              f"{swept - bench:+.4f} |")
    print()
    print(f"The swept noise deck agrees with the noise bench at 2 GHz within "
          f"{NOISE_AGREEMENT_DB:g} dB at every corner.")
    print()
    for path in paths:
        print(f"{path}: {Path(path).stat().st_size / 1000:.0f} kB")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m almond_line.plots",
                                     description="Run the datasheet's benches and draw its plots.")
    parser.add_argument("--out", default="build/plots", help="folder for the runs, under build/")
    parser.add_argument("--plots", default=str(PLOTS), help="folder for the PNG files")
    parser.add_argument("--redraw", action="store_true",
                        help="draw from the runs already in --out, without simulating")
    arguments = parser.parse_args(argv)

    start = time.monotonic()
    try:
        if arguments.redraw:
            progress(f"reading the runs in {arguments.out}")
        else:
            simulate(arguments.out)
        data = collect(arguments.out)
        compare_noise(data["noise_2g"], data["bench_nf"])
        progress("the swept noise figure agrees with the noise bench at 2 GHz")
        paths = draw(data, arguments.plots)
    except MeasurementError as error:
        print(f"plots: error: {error}", file=sys.stderr, flush=True)
        return 1
    report(data, paths)
    progress(f"took {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
