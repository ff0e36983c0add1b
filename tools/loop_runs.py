#!/usr/bin/env python3
"""Loop bench: the amplifier's loop gain with the electrode, then the preamplifier's common-mode loop."""

import os
import re
import subprocess
import sys
from pathlib import Path

AMPLIFIER_DECK = "benches/loop.sp"
COMMON_MODE_DECK = "benches/cm_loop.sp"

# The common-mode net as the schematic names it and as the extracted core names it, with the
# path from the deck's core instance to the subcircuit that holds it
COMMON_MODE_NETS = {"sas_preamp": ("out_cm", "xcore.xpre."), "sas_core": ("xpre_out_cm", "xcore.")}

FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(?:e[-+]?\d+)?)\s*$", re.MULTILINE)


def statements(text):
    """Netlist lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def is_transistor(words):
    return words[0][0] in "mMxX" and len(words) > 5 and "fet" in words[5].lower()


def split_gate_net(text):
    """Moves every transistor gate on the common-mode net to NET_gate and puts the two probes between.

    Returns the new netlist and the forward node, return node and probe of the deck.
    """
    lines = statements(text)
    found = []
    subckt = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            subckt = words[1]
        elif words[0].lower() == ".ends":
            subckt = None
        elif subckt in COMMON_MODE_NETS and is_transistor(words) and words[2] == COMMON_MODE_NETS[subckt][0]:
            found.append((index, subckt))
    subckts = {subckt for _, subckt in found}
    if len(found) < 2 or len(subckts) != 1:
        raise ValueError(f"expected the gates of the load pair on one common-mode net, found {len(found)}")

    subckt = subckts.pop()
    net, path = COMMON_MODE_NETS[subckt]
    for index, _ in found:
        words = lines[index].split()
        words[2] = f"{net}_gate"
        lines[index] = " ".join(words)
    end = next(index for index in range(found[-1][0], len(lines)) if lines[index].lower().startswith(".ends"))
    lines[end:end] = [f"vcm_probe {net}_gate {net} dc 0 ac {{cm_v}}", f"icm_probe 0 {net}_gate dc 0 ac {{cm_i}}"]
    return "\n".join(lines) + "\n", f"{path}{net}_gate", f"{path}{net}", f"v.{path}vcm_probe"


def simulate(folder, name, text):
    path = Path(folder, f"{name}.sp")
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    Path(folder, f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "ERROR" in result.stdout:
        raise RuntimeError(f"ngspice failed on {path.name}")
    return dict(FIGURE.findall(result.stdout))


def with_kit(text, header, netlist):
    text = text.replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    title, rest = text.split("\n", 1)
    kit_cells = Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    include = f".include {kit_cells}\n" if str(kit_cells) not in rest else ""
    return f"{title}\n.include {header}\n.include {netlist}\n{include}{rest}"


def main():
    header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))

    amplifier = Path(AMPLIFIER_DECK).read_text()
    if "SIGNOFF_GSKIN" in os.environ:
        amplifier = re.sub(r"^\.param gskin=\S+", f".param gskin={os.environ['SIGNOFF_GSKIN']}", amplifier,
                           flags=re.MULTILINE)

    try:
        cells, forward, back, probe = split_gate_net(Path(netlist).read_text())
        Path(folder, "cm_cells.spice").write_text(cells)
        common_mode = Path(COMMON_MODE_DECK).read_text()
        common_mode = common_mode.replace("$FORWARD", forward).replace("$RETURN", back).replace("$PROBE", probe)
        figures = simulate(folder, "loop", with_kit(amplifier, header, netlist))
        figures |= simulate(folder, "cm_loop", with_kit(common_mode, header, Path(folder, "cm_cells.spice")))
    except (RuntimeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
