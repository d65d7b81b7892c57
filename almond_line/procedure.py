# Trim procedure for a tester

import sys
from pathlib import Path

from almond_line.errors import MeasurementError
from almond_line.trim import check_search, read_kept, read_search

CORNERS = ("tt_27", "ss_m40", "ff_85", "ss_85", "ff_m40")

STEPS = """\
Trim procedure (one part at a time):
  1. Hold PD low, apply VDD and wait 1 us for the bias to settle.
  2. Set TRIM[3:0] to code 0, measure S21 at 2 GHz between 50 ohm ports.
  3. Step the code from 0 to 15, measuring S21 at 2 GHz at each code.
  4. Reject the part if S21 moves by less than 2 dB over the codes (the amplifier is off).
  5. Keep the code whose S21 is nearest 7.0 dB (the lower code on a tie).
  6. Reject the part if that S21 lies outside 6.25 to 7.75 dB, or if the kept code is 0 or 15 (range used up).
  7. Drive TRIM[3:0] with the kept code in the application, and record it with the part.
"""


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m almond_line.procedure RUN_FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[0])

    # Summarise each corner's search
    print("Trim search at each corner (da_core extracted, bias blocks schematic):")
    print(f"  {'corner':8s} {'code':>4s} {'S21 dB':>7s} {'code 0':>7s} {'code 15':>7s}")
    try:
        for corner in CORNERS:
            run = folder / corner
            table = read_search(run / "trim_search.txt")
            kept = read_kept(run / "trim_code.txt")
            check_search(table, kept)
            s21 = dict(table)
            print(f"  {corner:8s} {kept:4d} {s21[kept]:7.2f} {s21[0]:7.2f} {s21[15]:7.2f}")
    except MeasurementError as error:
        print(f"procedure: {error}", file=sys.stderr)
        return 1

    print()
    print(STEPS)
    return 0


if __name__ == "__main__":
    sys.exit(main())
