#!/usr/bin/env python3
"""Writes a Yosys JSON netlist as a SPICE subcircuit of the kit's transistor-level cells."""

import argparse
import json
import re
import sys
from pathlib import Path


class NetlistError(Exception):
    pass


def cell_pins(spice_path):
    """Pin order of every .subckt in the kit's cell library."""
    pins = {}
    text = Path(spice_path).read_text()
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)", text, re.MULTILINE | re.IGNORECASE):
        pins[match.group(1)] = match.group(2).split()
    if not pins:
        raise NetlistError(f"no .subckt in {spice_path}")
    return pins


def net_names(module):
    """Bit number to net name; buses become name_index."""
    names = {}
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            clean = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\$"))
            names[bit] = clean if len(bits) == 1 else f"{clean}_{index + net.get('offset', 0)}"
    return names


def convert(module_name, module, pins, supplies):
    names = net_names(module)

    def node(bit):
        if bit == "0":
            return supplies["VGND"]
        if bit == "1":
            return supplies["VPWR"]
        if bit in ("x", "z"):
            raise NetlistError("the netlist holds an undriven or unknown constant")
        return names[bit]

    ports = []
    for name, port in module["ports"].items():
        ports += [node(bit) for bit in port["bits"]]
    lines = [f".subckt {module_name} {' '.join(ports)} {supplies['VPWR']} {supplies['VGND']}"]
    for number, (instance, cell) in enumerate(sorted(module["cells"].items()), 1):
        kind = cell["type"]
        if kind not in pins:
            raise NetlistError(f"cell {kind} of {instance} is not in the kit's SPICE library")
        nodes = []
        for pin in pins[kind]:
            if pin in supplies:
                nodes.append(supplies[pin])
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    raise NetlistError(f"{instance}.{pin} is {len(bits)} bits wide")
                nodes.append(node(bits[0]))
            else:
                raise NetlistError(f"{instance} leaves pin {pin} of {kind} unconnected")
        lines.append(f"xg{number} {' '.join(nodes)} {kind}")
    lines.append(f".ends {module_name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json")
    parser.add_argument("library", help="the kit's sky130_fd_sc_hd.spice")
    parser.add_argument("--top", default="sas_ctrl")
    parser.add_argument("--name", default="sas_ctrl_gates")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args(argv)
    supplies = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}
    try:
        design = json.loads(Path(arguments.json).read_text())
        if arguments.top not in design.get("modules", {}):
            raise NetlistError(f"no module {arguments.top} in {arguments.json}")
        text = convert(arguments.name, design["modules"][arguments.top], cell_pins(arguments.library), supplies)
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"gate_spice.py: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(f"* Written by tools/gate_spice.py from {arguments.json}\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
