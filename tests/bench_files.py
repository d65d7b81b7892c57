# Run folder writers for tests

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

TRIM_TABLE = [(code, 4.6 + 0.33 * code) for code in range(16)]
TRIM_CODE = 7
SIZE_KEYS = ("l", "w", "nf", "ad", "as", "pd", "ps")


def write_wrdata(path, scale, *vectors):
    """Write vectors the way ngspice wrdata does: the scale repeated beside each vector."""
    lines = []
    for index, x in enumerate(scale):
        fields = []
        for vector in vectors:
            value = vector[index]
            if np.iscomplexobj(vector):
                fields += [x, value.real, value.imag]
            else:
                fields += [x, value]
        lines.append(" " + " ".join(f"{field: .8e}" for field in fields) + " \n")
    Path(path).write_text("".join(lines))


def write_trim(folder, table=TRIM_TABLE, code=TRIM_CODE):
    Path(folder, "trim_search.txt").write_text(
        "".join(f"{entry} {gain:.6g}\n" for entry, gain in table))
    Path(folder, "trim_code.txt").write_text(f"{code}\n")


def run_post(folder, *arguments, environment=True):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if environment:
        env["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run([sys.executable, "-m", "almond_line.post", *arguments],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    print(result.stderr.strip())
    return result


def figures(result):
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def run_stand_in(folder, deck, names, pattern):
    """Run a stand-in deck in ngspice and return {name: value or None} for each printed name.

    pattern holds {name} and one group for the value.
    """
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    path = Path(folder) / "stand_in.spice"
    path.write_text(deck)
    result = subprocess.run([ngspice, "-b", str(path)], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    values = {}
    for name in names:
        match = re.search(pattern.format(name=name), result.stdout, re.MULTILINE)
        values[name] = float(match.group(1)) if match else None
    return values


def device_sizes(path, name):
    """Return (model, sizes) of one device line, continuation lines joined."""
    statements = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    for statement in statements:
        fields = statement.split()
        if fields[:1] != [name]:
            continue
        sizes = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        missing = [key for key in SIZE_KEYS if key not in sizes]
        if len(fields) < 6 or missing:
            raise ValueError(f"{path}: {name} lacks its model or {', '.join(missing)}")
        return fields[5], {key: float(sizes[key]) for key in SIZE_KEYS}
    raise ValueError(f"{path}: no device {name}")
