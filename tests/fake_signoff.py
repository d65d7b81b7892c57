# Stand-in for signoff sim in the sweep tests

import argparse
import os
import sys
from pathlib import Path

# Wake-up grows with the coupling capacitor, scaled by corner (ff_m40 slowest)
WAKE_FACTOR = {"tt_27": 1.0, "ss_m40": 1.1, "ff_85": 0.9, "ss_85": 1.05, "ff_m40": 1.4}
HEADROOM_HEADER = "code vcas_v vdd_minus_vcas_v nfet_margin_mv dac_margin_mv"


def picofarads(text):
    if not text.endswith("p"):
        raise SystemExit(f"fake signoff: {text} is not in pF")
    return float(text[:-1])


def wake_ns(corner, capacitance_pf):
    return WAKE_FACTOR.get(corner, 1.2) * (150 + 3 * capacitance_pf)


def write(folder, run_log, post_log=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(run_log)
    if post_log is not None:
        (folder / "post.log").write_text(post_log)


def trim_search(folder, code0):
    gains = [code0 + 0.35 * code for code in range(16)]
    kept = min(range(16), key=lambda code: abs(gains[code] - 7.0))
    (folder / "trim_search.txt").write_text(
        "".join(f"{code} {gain:.6g}\n" for code, gain in enumerate(gains)))
    (folder / "trim_code.txt").write_text(f"{kept}\n")
    return kept, gains


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("command")
    parser.add_argument("config")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--corner")
    parser.add_argument("--out")
    parser.add_argument("-j")
    parser.add_argument("--samples", type=int)
    parser.add_argument("--schematic", action="store_true")
    parser.add_argument("--at", action="append", default=[])
    arguments = parser.parse_args()
    if os.environ.get("FAKE_SIGNOFF_EXIT"):
        print("SIGNOFF ERROR: asked to fail")
        return int(os.environ["FAKE_SIGNOFF_EXIT"])

    out = Path(arguments.out)
    at = dict(entry.split("=", 1) for entry in arguments.at)
    suffix = "".join(f"_{name}_{value}" for name, value in at.items())
    missed = False
    for bench in arguments.benches:
        for corner in arguments.corner.split(","):
            folder = out / "spec" / bench / (corner + suffix)
            if bench == "sparams":
                write(folder, "code = 6\nsupply_mw = 15.7\n",
                      "s21_min_db = 6.61\ns21_min_ghz = 3.5\ns21_max_ghz = 0.5\ns21_ripple_db = 1.92\ns11_max_db = -15.3\n"
                      "s22_max_db = -15.3\nk_min = 102\ndelta_max = 0.736\n")
                print(f"row s21_min, met on the schematic: 6.61 dB (at least 5.5) at {corner}")
                print(f"row s21_ripple, met on the schematic: 1.92 dB (at most 2) at {corner}")
            elif bench == "startup":
                write(folder, "iref_ua = 412\n")
                print(f"row startup, met on the schematic: 412 uA (at least 10) at {corner}")
            elif bench == "trim":
                folder.mkdir(parents=True, exist_ok=True)
                kept, gains = trim_search(folder, 3.7)
                write(folder, f"code = {kept}\ns21_2g_db = {gains[kept]:.6g}\n"
                              f"s21_code0_db = {gains[0]:.6g}\ns21_code15_db = {gains[15]:.6g}\n")
                print(f"row trim, met on the schematic: {gains[kept]:.6g} dB at {corner}")
                for sample in range(1, (arguments.samples or 0) + 1):
                    sample_folder = out / "spec" / bench / f"{corner}_sample_{sample}"
                    sample_folder.mkdir(parents=True)
                    trim_search(sample_folder, 3.0 + 0.1 * sample)
                if arguments.samples:
                    print(f"row trim_mismatch, met on the schematic: 7.1 dB at {corner} sample 3; "
                          f"{arguments.samples} values")
            elif bench == "powerdown":
                write(folder, "code = 6\nipd_ua = 0.02\nrf_out_peak_mv = 55.2\nvdg_max_v = 1.7\n")
                print(f"row rf_out_peak, missed on the schematic: 55.2 mV (at most 50) at {corner}")
                missed = True
            elif bench == "headroom":
                lines = [HEADROOM_HEADER]
                margins = [120.0 + 4 * code for code in range(16)]
                margins[3] = 84.0
                for code in range(16):
                    lines += ["No. of Data Rows : 1",
                              f"{code} {1.0 + 0.01 * code:.6g} {0.7 - 0.01 * code:.6g} "
                              f"{margins[code]:.6g} {400.0 - 10 * code:.6g}"]
                lines.append(f"nfet_margin_min_mv = {min(margins):.6g}")
                write(folder, "\n".join(lines) + "\n")
            elif bench == "wake":
                value = wake_ns(corner, picofarads(at.get("cblock_in", "47p")))
                write(folder, "code = 6\n", f"wake_ns = {value:.6g}\ntone_gain_db = 6.98\n")
                missed = missed or value > 500
    print("Not a sign-off.")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
