"""Tests of the loop bench: the netlist edit that breaks the common-mode loop, and the loop gain."""

import cmath
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import loop_runs  # noqa: E402

SCHEMATIC = """.subckt sas_preamp vdd vss ibias inp inm outp outm
XM19 outm out_cm vss vss sky130_fd_pr__nfet_01v8 L=12 W=24 nf=1
+ mult=1 m=1
XM20 outp out_cm vss vss sky130_fd_pr__nfet_01v8 L=12 W=24 nf=1 mult=1 m=1
XR1 out_cm outm vss sky130_fd_pr__res_high_po W=0.35 L=240 mult=1 m=1
.ends
"""

EXTRACTED = """.subckt sas_core vdd vss ibias vcm vth
X38 outp xpre_out_cm vss vss sky130_fd_pr__nfet_01v8 ad=6.96 w=24 l=12
X46 outm xpre_out_cm vss vss sky130_fd_pr__nfet_01v8 ad=6.96 w=24 l=12
X2 net_1 xpre_out_cm vss sky130_fd_pr__res_high_po_0p35 l=24
.ends
"""


def test_schematic_gates_move_to_the_probe():
    text, forward, back, probe = loop_runs.split_gate_net(SCHEMATIC)
    assert (forward, back, probe) == ("xcore.xpre.out_cm_gate", "xcore.xpre.out_cm", "v.xcore.xpre.vcm_probe")
    lines = text.splitlines()
    assert lines[1].split()[:3] == ["XM19", "outm", "out_cm_gate"]
    assert lines[2].split()[:3] == ["XM20", "outp", "out_cm_gate"]
    # the resistor keeps the common-mode net, and the probes sit ahead of .ends
    assert lines[3].split()[1] == "out_cm"
    assert lines[4:6] == ["vcm_probe out_cm_gate out_cm dc 0 ac {cm_v}", "icm_probe 0 out_cm_gate dc 0 ac {cm_i}"]
    assert lines[6] == ".ends"


def test_extracted_net_is_found():
    text, forward, back, probe = loop_runs.split_gate_net(EXTRACTED)
    assert (forward, back, probe) == ("xcore.xpre_out_cm_gate", "xcore.xpre_out_cm", "v.xcore.vcm_probe")
    assert text.count("xpre_out_cm_gate") == 4


@pytest.mark.parametrize("text", ["", SCHEMATIC.replace("XM20 outp out_cm", "XM20 outp other"),
                                  SCHEMATIC.replace("out_cm", "cm_net")])
def test_missing_or_single_gate_fails(text):
    with pytest.raises(ValueError):
        loop_runs.split_gate_net(text)


def test_figures_are_read_and_garbage_is_not():
    log = "pm_cm_deg = 6.7958e+01\nugf_cm_mhz = 6.8546\ndc_gain_db = -1.5e+00\nvout_v = nan\nbad line = 3 4\n"
    assert dict(loop_runs.FIGURE.findall(log)) == {"pm_cm_deg": "6.7958e+01", "ugf_cm_mhz": "6.8546",
                                                   "dc_gain_db": "-1.5e+00"}


def toy_margin():
    """Phase margin of 100 / ((1 + s/w1)(1 + s/w2)) with poles at 100 kHz and 10 MHz."""
    loop = lambda f: 100 / ((1 + 1j * f / 1e5) * (1 + 1j * f / 1e7))
    low, high = 1e5, 1e9
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(loop(low))), low / 1e6


def test_double_injection_gives_the_margin_of_a_known_loop(tmp_path):
    deck = (ROOT / "benches/cm_loop.sp").read_text()
    control = deck[deck.index(".control"):deck.index(".endc") + len(".endc")]
    control = control.replace("$FORWARD", "b").replace("$RETURN", "a").replace("$PROBE", "vcm_probe")
    (tmp_path / "toy.sp").write_text((ROOT / "tests/cases/cm_loop_toy.cir").read_text() + control + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", "toy.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {name: float(value) for name, value in loop_runs.FIGURE.findall(result.stdout)}
    margin, crossing_mhz = toy_margin()
    assert figures["pm_cm_deg"] == pytest.approx(margin, abs=1.0)
    assert figures["ugf_cm_mhz"] == pytest.approx(crossing_mhz, rel=0.03)
    assert figures["dc_gain_db"] == pytest.approx(40.0, abs=0.1)
