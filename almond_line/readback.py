# Touchstone read-back

import sys

from almond_line.errors import MeasurementError
from almond_line.picks import sparams_figures
from almond_line.touchstone import read_s2p

SWEEP = (100, 1e8, 1e10)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m almond_line.readback FILE.s2p", file=sys.stderr)
        return 2

    # Read the file back and refuse a cut or wrong sweep
    try:
        network = read_s2p(argv[0], *SWEEP)
        figures = sparams_figures(network.f, network.s)
    except MeasurementError as error:
        print(f"readback: refused {error}", file=sys.stderr)
        return 1

    # Report stability over the whole sweep
    print(f"read {argv[0]}: {len(network.f)} points, {network.f[0] / 1e9:g} to {network.f[-1] / 1e9:g} GHz")
    for name in ("k_min", "delta_max", "s21_min_db", "s21_ripple_db", "s11_max_db", "s22_max_db"):
        print(f"{name} = {figures[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
