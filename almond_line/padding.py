# Line padding and termination devices

import argparse
import re
import sys
from pathlib import Path

from almond_line.errors import MeasurementError
from almond_line.model_fit import MIM, elements

CELL_FET = "sky130_fd_pr__nfet_01v8"
HIGH_PO = re.compile(r"^sky130_fd_pr__res_high_po(_\d+p\d+)?$")
GROUND = "VSS"
GATE_LINE = ("G1", "G2", "G3", "G4")
DRAIN_LINE = ("D1", "D2", "D3", "D4")
LINE_ENDS = ("GT", "DT")


def is_cell_device(element, node):
    """Return whether the element is a gain-cell transistor on its own line node."""
    if element.model != CELL_FET or len(element.nodes) != 4:
        return False
    drain, gate, source, _ = element.nodes
    if node in GATE_LINE:
        return gate == node and node not in (drain, source)
    return node in (drain, source) and gate != node


def line_faults(netlist, extracted=False):
    """Return (pads, terminations, faults) of the core's line nodes and line ends.

    Every device on a gate-line or drain-line node, other than its gain-cell transistor, must be
    a cap_mim_m3_1 pad to VSS, and every node must hold one. Every device on a line end must be
    a res_high_po termination, and each end must hold one. Wiring capacitors are allowed only in
    an extraction.
    """
    pads = {node: 0 for node in GATE_LINE + DRAIN_LINE}
    ends = {node: 0 for node in LINE_ENDS}
    faults = []
    for element in elements(netlist):
        if extracted and element.name[0].upper() == "C":
            continue
        for node in pads:
            if node not in element.nodes or is_cell_device(element, node):
                continue
            if element.model == MIM and sorted(element.nodes) == sorted([node, GROUND]):
                pads[node] += 1
            else:
                faults.append(f"{node}: {element.describe()} is not a {MIM} pad to {GROUND}")
        for node in ends:
            if node not in element.nodes:
                continue
            if HIGH_PO.match(element.model):
                ends[node] += 1
            else:
                faults.append(f"{node}: {element.describe()} is not a res_high_po termination")
    faults += [f"{node}: no {MIM} pad" for node, count in pads.items() if not count]
    faults += [f"{node}: no res_high_po termination" for node, count in ends.items() if not count]
    return sum(pads.values()), sum(ends.values()), faults


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m almond_line.padding")
    parser.add_argument("netlist", help="a netlist holding .subckt da_core")
    parser.add_argument("--extracted", action="store_true",
                        help="the netlist is an extraction, whose wiring capacitors are allowed")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    view = "extraction" if arguments.extracted else "schematic"
    print(f"padding: reading the {view} {arguments.netlist}", file=sys.stderr, flush=True)
    try:
        path = Path(arguments.netlist)
        if not path.is_file():
            raise MeasurementError(f"{path}: file not found")
        pads, terminations, faults = line_faults(path.read_text(), arguments.extracted)
    except MeasurementError as error:
        print(f"padding: error: {error}", file=sys.stderr, flush=True)
        return 1

    # Print each fault, then the figures
    for fault in faults:
        print(f"padding: fault: {fault}", file=sys.stderr, flush=True)
    print(f"line_pads = {pads}")
    print(f"line_terminations = {terminations}")
    print(f"line_faults = {len(faults)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
