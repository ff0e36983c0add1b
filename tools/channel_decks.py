#!/usr/bin/env python3
"""Writes the whole-channel benches (conversion, ripple), which run many channels under one d_cosim."""

import sys
from pathlib import Path

HEADER = "* Written by tools/channel_decks.py; edit the generator, then run make decks\n"

CHANNEL = """
* Channel with its electrode and its own references
* The far electrode sits at vcm - 0.4 V, so skin current flows out of elec.
.subckt channel vdd vss ph_in ph_out ph_ref ph_share ph_empty strobe cmp g=2e-6 dvth=0
xdut vdd vss elec vcm vth ibias ph_in ph_out ph_ref ph_share ph_empty strobe cmp sasskinlog
vfar far vss dc 0.45
rseries far skin 1k
rskin skin elec {1/g - 1k}
cskin skin elec 47n
cpin elec vss 10p
vcm_src vcm_in vss dc 0.85
rvcm vcm_in vcm 1k
vth_src vth_in vss dc {0.866 + dvth}
rvth vth_in vth 1k
ibias_src vdd ibias dc 10u
.ends
"""

STIMULUS = """
* Clock, reset and start, through their source impedances
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 49n 100n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 450n 0 451n {vdd})
rrst rst_src rst_n 50
vstart start_src 0 pwl(0 0 1000n 0 1001n {vdd} 1100n {vdd} 1101n 0)
rstart start_src start 50
"""

PHASES = ["in", "out", "ref", "share", "empty", "strobe"]


def wrap(words, indent="+ ", width=100):
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = ""
        line = f"{line} {word}" if line else word
    lines.append(line)
    return "\n".join(indent + line for line in lines)


def logic(names):
    """One d_cosim instance for every channel, with its bridges."""
    inputs = ["d_clk", "d_rst_n", "d_start"] + [f"d_cmp_{name}" for name in names]
    outputs, phases_digital, phases, code_digital, code = [], [], [], [], []
    for name in names:
        bits = [f"c{name}_{bit}" for bit in range(7, -1, -1)]
        outputs += [f"d_{phase}_{name}" for phase in PHASES[:5]] + [f"d_strobe_{name}"] + bits
        outputs += [f"d_eoc_{name}", f"d_busy_{name}"]
        phases_digital += [f"d_{phase}_{name}" for phase in PHASES]
        phases += [f"{phase}_{name}" for phase in PHASES]
        code_digital += bits + [f"d_eoc_{name}"]
        code += [f"b{name}_{bit}" for bit in range(7, -1, -1)] + [f"eoc_{name}"]
    analog_inputs = ["clk", "rst_n", "start"] + [f"cmp_{name}" for name in names]
    return "\n".join([
        f"\n* Control logic, {len(names)} copies of sas_ctrl in one d_cosim instance",
        "aadc [" + " ".join(analog_inputs) + "]",
        "+ [" + " ".join(inputs) + "] logic_in",
        ".model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)",
        "actrl [" + " ".join(inputs) + "]",
        wrap(["["] + outputs + ["]"]),
        "+ control",
        f'.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sas_ctrl_x{len(names)}"]',
        "",
        "* Phases into the channels, code and end of conversion out to be read",
        "aphase",
        wrap(["["] + phases_digital + ["]"]),
        wrap(["["] + phases + ["]"]),
        "+ logic_out",
        "aread",
        wrap(["["] + code_digital + ["]"]),
        wrap(["["] + code + ["]"]),
        "+ logic_out",
        ".model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)",
    ]) + "\n"


def instance(name, supply, conductance, dvth=None):
    nodes = " ".join(f"{phase}_{name}" for phase in PHASES)
    extra = f" dvth={dvth}" if dvth else ""
    return f"xc{name} {supply} 0 {nodes} cmp_{name} channel g={conductance}{extra}\n"


def read_codes(names, stop):
    """Control lines that read every code once every conversion has ended."""
    saves = [f"b{name}_{bit}" for name in names for bit in range(8)] + [f"eoc_{name}" for name in names]
    lines = [".control", wrap(["save"] + saves, indent="").replace("\n", "\n+ "), ".options method=gear", f"tran 20n {stop}", "",
             "* Codes, read once every conversion has ended",
             "let half = vsupply/2", "let last = length(time) - 1", "let ended = 1"]
    for name in names:
        bits = " + ".join(f"{2 ** bit}*v(b{name}_{bit})" for bit in range(8))
        lines.append(f"let ended = ended * (vecmax(v(eoc_{name})) gt half)")
        lines.append(f"let code_{name} = floor(({bits})[last]/vsupply + 0.5)")
    lines += ["if ended = 0", '  echo "error: a conversion did not end within the transient"', "  quit 1", "end", ""]
    return "\n".join(lines) + "\n"


def conversion():
    names = ["2", "5", "50"]
    text = [HEADER, "* sasskinlog conversion bench: codes at 2, 5 and 50 uS\n",
            "\n.include $ROOT/build/spice/sasskinlog.top.spice\n", CHANNEL,
            "\nvdd vdd 0 {vdd}\n.csparam vsupply = {vdd}\n", STIMULUS, "\n"]
    text += [instance("2", "vdd", "2e-6"), instance("5", "vdd", "5e-6"), instance("50", "vdd", "50e-6")]
    text += [logic(names), "\n", read_codes(names, "78u")]
    text.append("""* Ideal codes, N = floor(ln(V0 / 16 mV) / ln(51/50)) with V0 = G x 0.4 V x 25 kOhm
let ideal_2 = floor(ln(2e-6*0.4*25e3/0.016)/ln(51/50))
let ideal_5 = floor(ln(5e-6*0.4*25e3/0.016)/ln(51/50))
let ideal_50 = floor(ln(50e-6*0.4*25e3/0.016)/ln(51/50))
let code_error = abs(code_2 - ideal_2)
if abs(code_5 - ideal_5) gt code_error
  let code_error = abs(code_5 - ideal_5)
end
if abs(code_50 - ideal_50) gt code_error
  let code_error = abs(code_50 - ideal_50)
end
let span_2_5 = code_5 - code_2
let span_5_50 = code_50 - code_5

echo "code_2 = $&code_2"
echo "code_5 = $&code_5"
echo "code_50 = $&code_50"
echo "span_2_5 = $&span_2_5"
echo "span_5_50 = $&span_5_50"
echo "code_error = $&code_error"
.endc
.end
""")
    return "".join(text)


def span_offset():
    names = ["2", "5"]
    text = [HEADER, "* sasskinlog span with the comparator threshold raised by 2.7 mV, as a part with a 3-sigma offset\n",
            "\n.include $ROOT/build/spice/sasskinlog.top.spice\n", CHANNEL,
            "\nvdd vdd 0 {vdd}\n.csparam vsupply = {vdd}\n", STIMULUS, "\n"]
    text += [instance("2", "vdd", "2e-6", "2.7m"), instance("5", "vdd", "5e-6", "2.7m")]
    text += [logic(names), "\n", read_codes(names, "30u")]
    text.append("""let span_2_5_offset = code_5 - code_2
echo "code_2 = $&code_2"
echo "code_5 = $&code_5"
echo "span_2_5_offset = $&span_2_5_offset"
.endc
.end
""")
    return "".join(text)


def ripple():
    delays = range(10)
    # in and out open 50 ns after a supply edge at delays 3 (falling) and 8 (rising)
    worst = (3, 8)
    names = [f"r2_{delay}" for delay in delays] + ["q2"] + [f"r5_{delay}" for delay in worst] + ["q5"]
    text = [HEADER, "* sasskinlog ripple bench: 50 mVpp 1 MHz square on vdd, 2 uS started on each clock of its period,\n",
            "* 5 uS on the two starts where the sample is taken 50 ns after a supply edge\n",
            "\n.include $ROOT/build/spice/sasskinlog.top.spice\n", CHANNEL,
            "\n* Quiet supply for the references, and one rippling supply for each delay",
            "\nvdd vdd 0 {vdd}\n.csparam vsupply = {vdd}\n"]
    text.append("* Edges on rising clock edges, running from the start: delay k clocks is a phase of (k - 9) x 100 ns\n")
    for delay in delays:
        text.append(f"vripple_{delay} vdd_{delay} 0 pulse({{vdd - 25m}} {{vdd + 25m}} {(delay - 9) * 100}n 1n 1n 499n 1000n)\n")
    text.append(STIMULUS + "\n")
    for delay in delays:
        text.append(instance(f"r2_{delay}", f"vdd_{delay}", "2e-6"))
    text.append(instance("q2", "vdd", "2e-6"))
    for delay in worst:
        text.append(instance(f"r5_{delay}", f"vdd_{delay}", "5e-6"))
    text.append(instance("q5", "vdd", "5e-6"))
    text += [logic(names), "\n", read_codes(names, "30u")]
    lines = ["* Worst shift against the same conversion without ripple, at 2 and 5 uS", "let code_shift = 0"]
    for size, quiet, starts in (("2", "q2", delays), ("5", "q5", worst)):
        lines.append(f"let worst_{size} = 0")
        for delay in starts:
            lines += [f"let shift = abs(code_r{size}_{delay} - code_{quiet})",
                      f"if shift gt worst_{size}", f"  let worst_{size} = shift", "end"]
        lines += [f"if worst_{size} gt code_shift", f"  let code_shift = worst_{size}", "end"]
    for name in names:
        lines.append(f'echo "code_{name} = $&code_{name}"')
    lines += ['echo "code_shift_2 = $&worst_2"', 'echo "code_shift_5 = $&worst_5"',
              'echo "code_shift = $&code_shift"', ".endc", ".end"]
    text.append("\n".join(lines) + "\n")
    return "".join(text)


def main(folder):
    Path(folder, "conversion.sp").write_text(conversion())
    Path(folder, "span_offset.sp").write_text(span_offset())
    Path(folder, "ripple.sp").write_text(ripple())


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "benches")
