# Trim procedure for a tester

import sys
from pathlib import Path

from almond_line import records
from almond_line.errors import MeasurementError
from almond_line.trim import CODES, TARGET_DB, check_search, read_kept, read_search

CORNERS = ("tt_27", "ss_m40", "ff_85", "ss_85", "ff_m40")
MISMATCH_CORNER = "tt_27"
MISMATCH_SAMPLES = 20
WINDOW_DB = 0.75
LOW_DB, HIGH_DB = TARGET_DB - WINDOW_DB, TARGET_DB + WINDOW_DB

# Folders of the two runs under the trim folder
CORNER_RUNS = "corners"
SAMPLE_RUNS = "mismatch"

CONDITIONS = (
    ("Supply", "VDD 1.8 V"),
    ("Temperature", "27 C, part soaked"),
    ("PD", "low (active)"),
    ("Ports", "50 ohm source at RF_IN, 50 ohm load at RF_OUT, both AC coupled"),
    ("Input coupling", "47 pF, as on the benches"),
    ("Stimulus", "2 GHz continuous wave, -30 dBm available at RF_IN"),
    ("Measured", "S21 at 2 GHz, referred to the package pins"),
)

LEVEL_REASON = """\
The input level of -30 dBm is 18 dB below the specification's least input P1dB
(-12 dBm), so the part is measured in small signal, as the benches simulate it,
while its output (about -23 dBm) stays far above the analyser's noise floor. The
wake bench drives the same level in transient, and its tone gain agrees with S21
from the AC search within 0.05 dB at the five corners (signoff run, extracted)."""

STEPS = f"""\
  1. Apply VDD with PD low and TRIM[3:0] at 0, and wait 1 us for the bias to settle.
  2. Step TRIM[3:0] from code 0 to 15 (TRIM3 is the MSB). After each step, wait
     1 us and measure S21 at 2 GHz.
  3. Reject the part if S21 moves by less than 2 dB over the 16 codes, because the
     amplifier was then off.
  4. Keep the code whose S21 is nearest {TARGET_DB:.1f} dB. If two codes are equally near,
     keep the lower one.
  5. Reject the part if S21 at the kept code lies outside {LOW_DB:g} to {HIGH_DB:g} dB.
  6. Reject the part if the kept code is 0 or 15, even inside the window. Its best
     code may lie outside the range, so its S21 at 27 C can sit anywhere in the
     window instead of within half a step of {TARGET_DB:g} dB, and a held code moves S21
     by up to 0.21 dB from its 27 C value between -40 and 85 C at 1.8 V (fixed-code
     drift record, make drift, extracted), which such a part may not have to spare.
  7. Record the kept code with the part. The application drives TRIM[3:0] with it
     at every temperature."""


def progress(message):
    print(f"procedure: {message}", file=sys.stderr, flush=True)


def read_run(folder):
    """Return (search table, kept code) of one trim run, after checking the kept code."""
    folder = Path(folder)
    table = read_search(folder / "trim_search.txt")
    kept = check_search(table, read_kept(folder / "trim_code.txt"))
    return table, kept


def read_corners(root, corners=CORNERS):
    """Return {corner: (table, kept)} from the corner runs under root."""
    found = {}
    for corner in corners:
        folder = Path(root) / CORNER_RUNS / "spec" / "trim" / corner
        progress(f"reading {folder}")
        found[corner] = read_run(folder)
    return found


def read_mismatch(root, corner=MISMATCH_CORNER, count=MISMATCH_SAMPLES):
    folder = Path(root) / SAMPLE_RUNS / "spec" / "trim"
    progress(f"reading {count} samples at {corner} in {folder}")
    return records.read_samples(folder, corner, count)


def code_histogram(codes):
    """Return [(code, count)] from the lowest to the highest code used, zeros included."""
    codes = list(codes)
    if not codes:
        raise MeasurementError("no codes to count")
    for code in codes:
        if code not in CODES:
            raise MeasurementError(f"code {code!r} is not one of 0 to 15")
    return [(code, codes.count(code)) for code in range(min(codes), max(codes) + 1)]


def within(gain):
    return LOW_DB <= gain <= HIGH_DB


def print_procedure(corners, samples):
    """Print the procedure and the codes of the runs; return the number of runs outside the window."""
    outside = 0
    print("almond-line trim procedure")
    print()
    print("Conditions:")
    for name, value in CONDITIONS:
        print(f"  {name:15s} {value}")
    print()
    print(LEVEL_REASON)
    print()
    print("Steps:")
    print(STEPS)
    print()

    # Codes of the five corners
    print("Codes at the five corners (make trim, da_core extracted, bias blocks schematic).")
    print("The bench trims each corner at its own supply and temperature.")
    print(f"  {'Corner':8s} {'Code':>4s} {'S21 (dB)':>8s} {'At code 0':>9s} {'At code 15':>10s}  Window")
    for corner, (table, kept) in corners.items():
        gains = dict(table)
        verdict = "pass" if within(gains[kept]) else "outside"
        outside += verdict == "outside"
        end = ", range end" if kept in (CODES[0], CODES[-1]) else ""
        print(f"  {corner:8s} {kept:4d} {gains[kept]:8.2f} {gains[0]:9.2f} {gains[15]:10.2f}  "
              f"{verdict}{end}")
    print()

    # Codes of the mismatch samples
    kept_codes = [kept for _, kept in samples]
    trimmed = [dict(table)[kept] for table, kept in samples]
    outside += sum(not within(gain) for gain in trimmed)
    print(f"Codes of {len(samples)} fixed-seed mismatch samples at {MISMATCH_CORNER} (make trim, "
          "extracted):")
    for code, count in code_histogram(kept_codes):
        print(f"  code {code:2d}  {count:2d}  {'#' * count}")
    ends = sum(code in (CODES[0], CODES[-1]) for code in kept_codes)
    print(f"  S21 at the kept code {min(trimmed):.2f} to {max(trimmed):.2f} dB, "
          f"{ends} samples at code 0 or 15.")
    print()
    print("At the ends of the trim range, the record Corners and crossings (section Mismatch")
    print("at the ends of the trim range, make mismatch, extracted) gives codes 6 to 8 over 20")
    print("samples at ff_m40 and 9 to 10 at ss_85.")
    return outside


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m almond_line.procedure TRIM_FOLDER", file=sys.stderr)
        return 2
    root = Path(argv[0])

    try:
        corners = read_corners(root)
        samples = read_mismatch(root)
    except MeasurementError as error:
        print(f"procedure: {error}", file=sys.stderr)
        return 1

    outside = print_procedure(corners, samples)
    if outside:
        progress(f"{outside} runs keep a code outside {LOW_DB:g} to {HIGH_DB:g} dB")
        return 1
    progress("every run keeps a code inside the window")
    return 0


if __name__ == "__main__":
    sys.exit(main())
