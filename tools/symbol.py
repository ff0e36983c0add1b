#!/usr/bin/env python3
"""Writes the xschem symbols of the channel's blocks from their pin lists."""

import sys
from pathlib import Path

# Pin lists, in .subckt order; the left column lists inputs, the right one the rest
BLOCKS = {
    "sas_tgate": (["on", "on_b"], ["a", "b", "vdd", "vss"]),
    "sas_tgate_lvt": (["on", "on_b"], ["a", "b", "vdd", "vss"]),
    "sas_tgate_out": (["on", "on_b"], ["a", "b", "vdd", "vss"]),
    "sas_cell": (["ph_in", "ph_in_b", "ph_out", "ph_out_b", "ph_ref", "ph_ref_b",
                  "ph_share", "ph_share_b", "ph_empty", "ph_empty_b"],
                 ["vdd", "vss", "vcm", "tia_in", "tia_out", "stor", "vdd_pair"]),
    "sas_preamp": (["inp", "inm", "ibias"], ["vdd", "vss", "outp", "outm"]),
    "sas_latch": (["strobe", "inp", "inm"], ["vdd", "vss", "cmp"]),
    "sas_core": (["ph_in", "ph_in_b", "ph_out", "ph_out_b", "ph_ref", "ph_ref_b",
                  "ph_share", "ph_share_b", "ph_empty", "ph_empty_b", "strobe", "vth", "ibias"],
                 ["vdd", "vss", "vcm", "tia_in", "tia_out", "cmp"]),
    "sas_tia": (["ibias", "vcm"], ["vdd", "vss", "inn", "out", "ibias_core"]),
    "sasskinlog": (["ph_in", "ph_out", "ph_ref", "ph_share", "ph_empty", "strobe", "vcm", "vth", "ibias"],
                   ["vdd", "vss", "elec", "cmp"]),
}

# Port order of each .subckt, which benches follow
ORDER = {
    "sas_tgate": "a b on on_b vdd vss",
    "sas_tgate_lvt": "a b on on_b vdd vss",
    "sas_tgate_out": "a b on on_b vdd vss",
    "sas_cell": "vdd vss vcm tia_in tia_out stor ph_in ph_in_b ph_out ph_out_b ph_ref ph_ref_b "
                "ph_share ph_share_b ph_empty ph_empty_b vdd_pair",
    "sas_preamp": "vdd vss ibias inp inm outp outm",
    "sas_latch": "vdd vss strobe inp inm cmp",
    "sas_core": "vdd vss ibias vcm vth tia_in tia_out ph_in ph_in_b ph_out ph_out_b ph_ref ph_ref_b "
                "ph_share ph_share_b ph_empty ph_empty_b strobe cmp",
    "sas_tia": "vdd vss ibias vcm inn out ibias_core",
    "sasskinlog": "vdd vss elec vcm vth ibias ph_in ph_out ph_ref ph_share ph_empty strobe cmp",
}

PITCH = 20

# Output pins, as each schematic declares them; other pins on the right are inout
OUTPUTS = {"sas_core": {"cmp"}, "sasskinlog": {"cmp"}}


def symbol(name):
    left, right = BLOCKS[name]
    assert sorted(left + right) == sorted(ORDER[name].split()), name
    rows = max(len(left), len(right))
    height = PITCH * (rows + 1)
    top, width = -height / 2, 140
    lines = ["v {xschem version=3.4.5 file_version=1.2}",
             "G {}",
             "K {type=subcircuit",
             'format="@name @pinlist @symname"',
             'template="name=x1"',
             "}",
             "V {}", "S {}", "E {}",
             f"B 4 {-width / 2} {top} {width / 2} {-top} {{}}"]
    position = {}
    for index, pin in enumerate(left):
        position[pin] = (-width / 2 - 20, top + PITCH * (index + 1), 0)
    for index, pin in enumerate(right):
        position[pin] = (width / 2 + 20, top + PITCH * (index + 1), 1)
    # pins are written in port order so that @pinlist matches the .subckt
    for pin in ORDER[name].split():
        x, y, side = position[pin]
        direction = "in" if pin in left else "out" if pin in OUTPUTS.get(name, ()) else "inout"
        inner = x + 20 if side == 0 else x - 20
        lines.append(f"L 4 {min(x, inner)} {y} {max(x, inner)} {y} {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={pin} dir={direction}}}")
        anchor = inner + 4 if side == 0 else inner - 4
        lines.append(f"T {{{pin}}} {anchor} {y - 6} 0 {side} 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} {-width / 2} {top - 20} 0 0 0.25 0.25 {{}}")
    lines.append(f"T {{@name}} {-width / 2} {-top + 5} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def main(folder):
    for name in BLOCKS:
        Path(folder, f"{name}.sym").write_text(symbol(name))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "xschem")
