# Trim search check

import math
from pathlib import Path

from almond_line.errors import MeasurementError

TARGET_DB = 7.0
MINIMUM_SPAN_DB = 2.0
CODES = tuple(range(16))
TIE_TOLERANCE = 1e-9


def parse_code(field, where):
    try:
        value = float(field)
    except ValueError:
        raise MeasurementError(f"{where}: code {field!r} is not a number") from None
    if not math.isfinite(value) or value != int(value) or int(value) not in CODES:
        raise MeasurementError(f"{where}: code {field!r} is not one of 0 to 15")
    return int(value)


def read_lines(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    return [(number, line.split()) for number, line in
            enumerate(path.read_text().splitlines(), start=1) if line.strip()]


def read_search(path):
    """Return the search as a list of (code, s21_db) in file order."""
    table = []
    for number, fields in read_lines(path):
        where = f"{path}:{number}"
        if len(fields) != 2:
            raise MeasurementError(f"{where}: expected 'code s21_db', found {' '.join(fields)!r}")
        code = parse_code(fields[0], where)
        try:
            gain = float(fields[1])
        except ValueError:
            raise MeasurementError(f"{where}: S21 {fields[1]!r} is not a number") from None
        if not math.isfinite(gain):
            raise MeasurementError(f"{where}: S21 is not finite")
        table.append((code, gain))
    return table


def read_kept(path):
    lines = read_lines(path)
    if len(lines) != 1 or len(lines[0][1]) != 1:
        raise MeasurementError(f"{path}: expected a single code")
    number, fields = lines[0]
    return parse_code(fields[0], f"{path}:{number}")


def complete(table):
    """Return the table as a dict, refusing a missing or repeated code."""
    gains = {}
    for code, gain in table:
        if code in gains:
            raise MeasurementError(f"code {code} appears twice in the search")
        gains[code] = gain
    missing = [code for code in CODES if code not in gains]
    if missing:
        raise MeasurementError(f"search lacks codes {missing}")
    return gains


def nearest_code(table, target=TARGET_DB):
    """Return the code whose S21 is nearest target; a tie goes to the lower code."""
    gains = complete(table)
    best = None
    for code in sorted(gains):
        distance = abs(gains[code] - target)
        if best is None or distance < best[0] - TIE_TOLERANCE:
            best = (distance, code)
    return best[1]


def check_search(table, kept):
    """Return the kept code after checking it against the search."""
    gains = complete(table)
    span = max(gains.values()) - min(gains.values())
    if span < MINIMUM_SPAN_DB:
        raise MeasurementError(
            f"S21 moves by {span:.3g} dB over the codes, less than {MINIMUM_SPAN_DB:g} dB, "
            "so the amplifier was off during the search")
    expected = nearest_code(table)
    if kept != expected:
        raise MeasurementError(
            f"the deck kept code {kept}, but code {expected} is nearest {TARGET_DB:g} dB "
            f"({gains[expected]:.4g} dB against {gains[kept]:.4g} dB)")
    return kept
