# Merged extraction of a drawn cell

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from almond_line.errors import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "extract.tcl"
MAGIC_LOG = "magic.log"
FLAT_NETLIST = "flat.spice"
FEEDBACK = "feedback.txt"
FINISHED = "extract: finished"

INLINE_COMMENT = re.compile(r"\s\$")
MOS_MODEL = re.compile(r"sky130_fd_pr__[np]fet_\w+")
MOS_SIZES = ("w", "l", "ad", "as", "pd", "ps")
COPY_KEYS = ("m", "mult")
MULTIPLIER = "multiplier"
TOTAL = "total"
FORMS = (MULTIPLIER, TOTAL)
NUMBER = re.compile(r"([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)(meg|[afpnumkgt])?",
                    re.IGNORECASE)
SCALES = {None: 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def progress(message):
    print(f"extraction: {message}", file=sys.stderr, flush=True)


def parse_value(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise MeasurementError(f"{where}: {text!r} is not a number")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALES[suffix]


def format_value(value):
    return f"{value:.10g}"


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    parameters: dict
    where: str

    def line(self):
        sizes = " ".join(f"{key}={format_value(value)}" for key, value in self.parameters.items())
        return f"{self.name} {' '.join(self.nodes)} {self.model} {sizes}"


@dataclass
class Capacitor:
    name: str
    nodes: list
    value: float

    def line(self):
        return f"{self.name} {' '.join(self.nodes)} {format_value(self.value)}"


def logical_lines(text, source):
    """Yield (line number, line) with continuations joined and comments dropped."""
    pending = None
    for number, raw in enumerate(text.splitlines(), start=1):
        line = INLINE_COMMENT.split(raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if pending is None:
                raise MeasurementError(f"{source}:{number}: continuation with no line before it")
            pending = (pending[0], pending[1] + " " + line[1:].strip())
            continue
        if pending is not None:
            yield pending
        pending = (number, line)
    if pending is not None:
        yield pending


def read_subcircuit(text, source, name=None):
    """Return (name, ports, element lines) of the one subcircuit in a netlist, or of the named one."""
    found = []
    current = None
    for number, line in logical_lines(text, source):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MeasurementError(f"{source}:{number}: .subckt inside {current[0]}")
            if len(fields) < 2:
                raise MeasurementError(f"{source}:{number}: .subckt with no name")
            ports = [field for field in fields[2:] if "=" not in field]
            current = (fields[1], ports, [])
        elif keyword == ".ends":
            if current is None:
                raise MeasurementError(f"{source}:{number}: .ends outside a subcircuit")
            found.append(current)
            current = None
        elif current is not None:
            current[2].append((f"{source}:{number}", line))
        elif keyword != ".end":
            if name is None:
                raise MeasurementError(f"{source}:{number}: {fields[0]} outside the subcircuit")
    if current is not None:
        raise MeasurementError(f"{source}: subcircuit {current[0]} has no .ends")
    if name is not None:
        found = [entry for entry in found if entry[0].lower() == name.lower()]
        if len(found) != 1:
            raise MeasurementError(f"{source}: expected one subcircuit {name}, found {len(found)}")
    elif len(found) != 1:
        raise MeasurementError(f"{source}: expected one subcircuit, found {len(found)}")
    return found[0]


def parse_elements(lines):
    """Split the extracted elements into devices and capacitors, refusing any other kind."""
    devices, capacitors = [], []
    for where, line in lines:
        fields = line.split()
        kind = fields[0][0].upper()
        if kind == "C":
            if len(fields) != 4:
                raise MeasurementError(f"{where}: capacitor is not 'C name node node value': {line}")
            value = parse_value(fields[3], where)
            if value < 0:
                raise MeasurementError(f"{where}: negative capacitance: {line}")
            capacitors.append(Capacitor(fields[0], fields[1:3], value))
        elif kind == "X":
            plain = [field for field in fields[1:] if "=" not in field]
            settings = [field for field in fields[1:] if "=" in field]
            if len(plain) < 2 or fields[1:1 + len(plain)] != plain:
                raise MeasurementError(f"{where}: device has no model before its parameters: {line}")
            parameters = {}
            for setting in settings:
                key, _, text = setting.partition("=")
                key = key.lower()
                if key in parameters:
                    raise MeasurementError(f"{where}: {key} given twice: {line}")
                if key in COPY_KEYS:
                    raise MeasurementError(
                        f"{where}: {key}={text} would share one mismatch draw among the copies, "
                        f"so the netlist cannot be converted: {line}")
                parameters[key] = parse_value(text, where)
            devices.append(Device(fields[0], plain[:-1], plain[-1], parameters, where))
        else:
            raise MeasurementError(f"{where}: cannot convert element {fields[0]}: {line}")
    return devices, capacitors


def is_mos(device):
    if not MOS_MODEL.fullmatch(device.model):
        return False
    if len(device.nodes) != 4:
        raise MeasurementError(f"{device.where}: {device.name} has {len(device.nodes)} nodes, "
                               f"a transistor needs drain, gate, source and body")
    missing = [key for key in MOS_SIZES if key not in device.parameters]
    other = [key for key in device.parameters if key not in MOS_SIZES + ("nf",)]
    if missing or other:
        raise MeasurementError(f"{device.where}: {device.name} lacks {missing} or has "
                               f"unexpected {other}, so its fingers cannot be summed")
    if device.parameters["w"] <= 0 or device.parameters["l"] <= 0:
        raise MeasurementError(f"{device.where}: {device.name} has no positive w and l")
    return True


def group_fingers(devices):
    """Return the devices with parallel fingers gathered, each group as a list of fingers.

    Fingers are parallel when their model, length, width, gate and body agree and their
    diffusion nets agree in either order. Each finger is returned oriented like the first of
    its group, with its areas exchanged where its drain and source were.
    """
    groups = {}
    entries = []
    for device in devices:
        if not is_mos(device):
            entries.append(device)
            continue
        drain, gate, source, body = device.nodes
        key = (device.model, gate, body, frozenset((drain, source)), device.parameters["l"],
               device.parameters["w"], device.parameters.get("nf", 1))
        if key not in groups:
            groups[key] = []
            entries.append(groups[key])
        fingers = groups[key]
        sizes = dict(device.parameters)
        if fingers and drain != source and drain == fingers[0].nodes[2]:
            sizes["ad"], sizes["as"] = sizes["as"], sizes["ad"]
            sizes["pd"], sizes["ps"] = sizes["ps"], sizes["pd"]
        first = fingers[0] if fingers else device
        fingers.append(Device(device.name, list(first.nodes), device.model, sizes, device.where))
    return entries


def clipped(finger):
    """Whether the kit's cards would clip a side's perimeter of this finger at zero.

    The cards subtract the gate edge from each side's perimeter and clip the rest at zero, so
    a sum or mean of perimeters is exact only over fingers that are not clipped. A finger whose
    nets are all one carries no junction bias and cannot matter.
    """
    if len(set(finger.nodes)) == 1:
        return False
    width = finger.parameters["w"] / finger.parameters.get("nf", 1)
    return finger.parameters["pd"] < width or finger.parameters["ps"] < width


def merge_fingers(devices, form=MULTIPLIER):
    """Write each group of parallel fingers as one device.

    In the multiplier form a group keeps one finger's w and mean junction sizes, with m and the
    kit's mult both set to the finger count. The copies then share one mismatch draw whose
    spread is that of the whole gate area, while the kit's width-dependent corner shift, the
    body resistance network and the finger width stay those of the drawn fingers. In the total
    form a group carries the summed w, nf and junction sizes, as a schematic writes it.
    """
    if form not in FORMS:
        raise MeasurementError(f"unknown finger form {form!r}, expected one of {FORMS}")
    merged = []
    for entry in group_fingers(devices):
        if isinstance(entry, Device):
            merged.append(entry)
            continue

        # Keep a clipped finger as it is, beside the merged rest of its group
        merged += [finger for finger in entry if clipped(finger)]
        entry = [finger for finger in entry if not clipped(finger)]
        if len(entry) <= 1:
            merged += entry
            continue
        first = entry[0]
        count = len(entry)
        sums = {key: sum(finger.parameters[key] for finger in entry) for key in MOS_SIZES[2:]}
        sizes = {"l": first.parameters["l"]}
        if form == TOTAL:
            fingers = sum(int(round(finger.parameters.get("nf", 1))) for finger in entry)
            sizes.update(w=first.parameters["w"] * count, nf=fingers, **sums)
        else:
            if first.parameters.get("nf", 1) != 1:
                raise MeasurementError(f"{first.where}: {first.name} already has nf, so its "
                                       f"copies cannot be written with one finger's sizes")
            means = {key: value / count for key, value in sums.items()}
            sizes.update(w=first.parameters["w"], **means, m=count, mult=count)
        merged.append(Device(first.name, list(first.nodes), first.model, sizes, first.where))
    return merged


def check_kit_multiplier(devices, models):
    """Refuse a multiplied device whose kit subcircuit has no mult to scale its mismatch."""
    names = {device.model for device in devices if "mult" in device.parameters}
    if not names:
        return
    text = read_file(models)
    for name in sorted(names):
        header = re.search(rf"^\.subckt\s+{re.escape(name)}\s[^\n]*", text,
                           re.MULTILINE | re.IGNORECASE)
        if not header or not re.search(r"\bmult\s*=", header.group(0), re.IGNORECASE):
            raise MeasurementError(f"{models}: {name} has no mult parameter, so one mismatch "
                                   f"draw would be shared by its copies at a finger's spread")


def read_file(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None


def schematic_ports(path, cell):
    _, ports, _ = read_subcircuit(read_file(path), str(path), cell)
    return ports


def write_netlist(path, cell, ports, devices, capacitors, source, form=MULTIPLIER):
    text = [f"* {cell}, extracted by Magic from {source} with parallel fingers merged ({form} form)",
            "* Generated by python3 -m almond_line.extraction; do not edit.",
            f".subckt {cell} {' '.join(ports)}"]
    text += [device.line() for device in devices]

    # Sort and renumber the capacitors, because Magic lists its coupling capacitors in another
    # order on every run
    ordered = sorted(capacitors, key=lambda capacitor: (sorted(capacitor.nodes), capacitor.value))
    text += [Capacitor(f"C{index}", sorted(capacitor.nodes), capacitor.value).line()
             for index, capacitor in enumerate(ordered)]
    text += [f".ends {cell}", ""]
    temporary = Path(path).with_suffix(".partial")
    temporary.write_text("\n".join(text))
    temporary.replace(path)


def convert(flat_text, source, cell, ports, form=MULTIPLIER):
    """Return the extracted devices, the merged devices and the capacitors of a flat netlist."""
    _, extracted_ports, lines = read_subcircuit(flat_text, source)
    if sorted(extracted_ports) != sorted(ports) or len(set(ports)) != len(ports):
        raise MeasurementError(
            f"{source}: ports {extracted_ports} differ from the schematic's {ports}")
    devices, capacitors = parse_elements(lines)
    if not devices:
        raise MeasurementError(f"{source}: no devices extracted")
    merged = merge_fingers(devices, form)
    return devices, merged, capacitors


def run_magic(gds, cell, work, rcfile):
    work.mkdir(parents=True, exist_ok=True)
    for name in (FLAT_NETLIST, FEEDBACK):
        (work / name).unlink(missing_ok=True)
    environment = dict(os.environ, EXTRACT_GDS=str(Path(gds).resolve()), EXTRACT_CELL=cell)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)]
    progress(f"extracting {gds} in {work}")
    with open(work / MAGIC_LOG, "w") as log:
        result = subprocess.run(command, cwd=work, env=environment, stdin=subprocess.DEVNULL,
                                stdout=log, stderr=subprocess.STDOUT, check=False)
    text = (work / MAGIC_LOG).read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.startswith("extract: error")]
    if result.returncode != 0 or errors or FINISHED not in text:
        raise MeasurementError(f"Magic did not finish the extraction "
                               f"({errors or result.returncode}); see {work / MAGIC_LOG}")
    if not (work / FLAT_NETLIST).is_file():
        raise MeasurementError(f"Magic wrote no {work / FLAT_NETLIST}")

    # Report Magic's own warnings, such as the dummies' missing terminal
    feedback = read_file(work / FEEDBACK) if (work / FEEDBACK).is_file() else ""
    warnings = re.findall(r'feedback add "([^"]*)"', feedback)
    for message in sorted(set(warnings)):
        progress(f"Magic warned {warnings.count(message)} times: {' '.join(message.split())}")
    return read_file(work / FLAT_NETLIST)


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m almond_line.extraction",
        description="Extract a drawn cell flat with Magic, capacitance only, and write each "
                    "group of parallel fingers as one device.")
    parser.add_argument("--gds", default="build/layout/da_core.gds")
    parser.add_argument("--cell", default="da_core")
    parser.add_argument("--schematic", default="circuit/da_core.spice",
                        help="the schematic whose port order the netlist takes")
    parser.add_argument("--out", default="build/pex/da_core.spice")
    parser.add_argument("--work", help="Magic's folder (default: beside --out)")
    parser.add_argument("--rcfile", default=None, help="Magic's rc file (default: the kit's)")
    parser.add_argument("--fingers", choices=FORMS, default=MULTIPLIER,
                        help="write a group of fingers as copies of one finger with m and mult "
                             "(default), or as one device of total w and nf")
    parser.add_argument("--models", default=None,
                        help="the kit's transistor subcircuits, checked for mult "
                             "(default: the kit's combined continuous models_fet.spice)")
    return parser.parse_args(argv)


def kit_file(given, *parts):
    if given is not None:
        return Path(given)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasurementError(f"PDK_ROOT is not set, so {parts[-1]} cannot be found")
    return Path(pdk, "sky130A", "libs.tech", *parts)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        if not Path(arguments.gds).is_file():
            raise MeasurementError(f"{arguments.gds}: file not found")
        rcfile = kit_file(arguments.rcfile, "magic", "sky130A.magicrc")
        models = kit_file(arguments.models, "combined", "continuous", "models_fet.spice")
        out = Path(arguments.out)
        work = Path(arguments.work) if arguments.work else out.parent / f"{arguments.cell}.magic"
        ports = schematic_ports(arguments.schematic, arguments.cell)

        # Extract flat and merge the fingers
        flat = run_magic(arguments.gds, arguments.cell, work, rcfile)
        devices, merged, capacitors = convert(flat, str(work / FLAT_NETLIST), arguments.cell,
                                              ports, arguments.fingers)
        check_kit_multiplier(merged, models)
        progress(f"{len(devices)} devices extracted, {len(merged)} after merging parallel "
                 f"fingers ({arguments.fingers} form)")
        for device in merged:
            count = device.parameters.get("m", device.parameters.get("nf", 1))
            if count > 1:
                progress(f"{device.name} {' '.join(device.nodes)}: {count:g} fingers")
        total = sum(capacitor.value for capacitor in capacitors)
        progress(f"{len(capacitors)} capacitors, {total * 1e15:.1f} fF in all")

        out.parent.mkdir(parents=True, exist_ok=True)
        write_netlist(out, arguments.cell, ports, merged, capacitors, arguments.gds,
                      arguments.fingers)
        progress(f"wrote {out}")
    except MeasurementError as error:
        print(f"extraction: error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
