#!/usr/bin/env python3
"""Whole-channel benches: one conversion a simulation of benches/channel.sp, then the figures."""

import fcntl
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
DECK = "benches/channel.sp"
LOGIC_DECK = "benches/supply_logic.sp"
LOGIC_NETLIST = "build/synth/sas_ctrl_gates.spice"

# ngspice lowercases the path in d_cosim's sim_args, so the deck reaches the project through a
# lowercase link in its run folder
LINK = "project"

# Sequence of sas_ctrl: start is taken half a clock after it is asked for, then thirteen clocks of sample
# and transfer, four a counted cycle, and eoc two clocks into the last cycle
CLOCK_US = 0.1
START_CLOCKS = 0.5
FRONT_CLOCKS = 13
CYCLE_CLOCKS = 4
END_CLOCKS = 2

# The logic deck's comparator stays high for four strobes
LOGIC_CODE = 4

# Ripple delay k puts the supply's edges on rising clock edges, and k + 0.5 on falling ones, where in and
# out open. in opens at 2.05 us, 50 ns after a supply edge at delays 4 and 9, and 5 ns after one at 9.45;
# out opens 5 ns after one at 0.45. The rising-edge, falling-edge and early starts are three benches, so
# that signoff runs them side by side.
RIPPLE_EDGES = {"ripple": ("", 0), "ripple_falling": ("f", 0.5), "ripple_early": ("e", 0.45)}
WORST_STARTS = {"ripple": (4, 9), "ripple_falling": (), "ripple_early": (0, 9)}

# The window in which a supply edge can reach the held voltage runs from in's opening at 2.05 us to ref's
# closing at 2.30 us. The window benches put one supply edge, rising in one bench and falling in the other,
# at each 10 ns step from 110 ns before out opens (2.15 us) to 150 ns after it; a110 is 110 ns ahead of the
# opening and b150 150 ns behind it. Steps on the other ripple benches' edges give the same deck as theirs.
OUT_OPENS_NS = 2150
WINDOW_LEADS = range(110, -151, -10)
WINDOW_EDGES = {"ripple_window_rising": "rising", "ripple_window_falling": "falling"}


def window_delay(lead, edge):
    """The ripple delay that puts a rising or falling supply edge lead ns before out opens.

    Delay k puts the square's rising edges at (k - 9) x 100 ns plus whole microseconds, and its falling
    edges half a microsecond after them.
    """
    rising = ((OUT_OPENS_NS - lead) / 100 + 9) % 10
    delay = round(rising if edge == "rising" else (rising + 5) % 10, 3)
    return int(delay) if delay == int(delay) else delay


def lead_name(lead):
    return f"a{lead}" if lead >= 0 else f"b{-lead}"


# Benches of one sign-off run several identical simulations: the quiet conversions at 2 and 5 uS in the
# conversion, ripple, supply and model benches, and the step deck in the step and model benches. The
# first to start one keeps its output here, keyed by the deck, the contents of all it includes and
# ngspice's program and start-up files, and the others wait for it and take a copy. ngspice runs one
# thread and draws no random numbers in these decks, so a copy is the run.
RUN_STORE = "build/run_store"

# start_delay of the power-up runs, in us: the start request rises 1.05 us plus start_delay after the 10 us
# supply ramp ends, so 2.05, 4.05 and 21.05 us after it
POWERUP_DELAYS = (1, 3, 20)

RUNS = {
    "conversion": {"2": {"g": 2e-6}, "5": {"g": 5e-6}, "50": {"g": 50e-6}},
    "span_offset": {"2": {"g": 2e-6, "dvth": 2.7e-3}, "5": {"g": 5e-6, "dvth": 2.7e-3}},
    **{bench: {
        **{f"r2_{prefix}{position}": {"g": 2e-6, "ripple": 1, "delay": position + offset} for position in range(10)},
        "q2": {"g": 2e-6},
        **({f"r5_{prefix}{position}": {"g": 5e-6, "ripple": 1, "delay": position + offset}
            for position in WORST_STARTS[bench]} | ({"q5": {"g": 5e-6}} if WORST_STARTS[bench] else {})),
    } for bench, (prefix, offset) in RIPPLE_EDGES.items()},
    **{bench: {
        **{f"w2_{lead_name(lead)}": {"g": 2e-6, "ripple": 1, "delay": window_delay(lead, edge)} for lead in WINDOW_LEADS},
        "q2": {"g": 2e-6},
    } for bench, edge in WINDOW_EDGES.items()},
    "supply": {"5": {"g": 5e-6}},
    "over_range": {"over": {"g": 5e-6, "dvth": -0.03}},
    "powerup": {
        **{f"p5_{delay}": {"g": 5e-6, "powerup": 1, "start_delay": delay, "cskin": 1e-15}
           for delay in POWERUP_DELAYS},
        "q5": {"g": 5e-6, "cskin": 1e-15},
    },
}


def ideal_code(conductance):
    """N = floor(ln(V0 / 16 mV) / ln(51/50)), V0 = G x 0.4 V x 25 kOhm."""
    return math.floor(math.log(conductance * 0.4 * 25e3 / 0.016) / math.log(51 / 50))


def figures(bench, codes):
    missing = [name for name in RUNS[bench] if name not in codes]
    if missing:
        raise ValueError(f"no code for {', '.join(missing)}")

    if bench == "conversion":
        errors = [abs(codes[name] - ideal_code(RUNS[bench][name]["g"])) for name in ("2", "5", "50")]
        return {"span_2_5": codes["5"] - codes["2"], "span_5_50": codes["50"] - codes["5"],
                "code_error": max(errors)}

    if bench == "span_offset":
        return {"span_2_5_offset": codes["5"] - codes["2"]}

    if bench == "over_range":
        return {"code": codes["over"]}

    if bench in WINDOW_EDGES:
        return {}

    if bench == "powerup":
        return {f"powerup_shift_{delay}": abs(codes[f"p5_{delay}"] - codes["q5"]) for delay in POWERUP_DELAYS}

    prefix = RIPPLE_EDGES[bench][0]
    shifts = {"code_shift_2": max(abs(codes[f"r2_{prefix}{position}"] - codes["q2"]) for position in range(10))}
    if WORST_STARTS[bench]:
        shifts["code_shift_5"] = max(abs(codes[f"r5_{prefix}{position}"] - codes["q5"])
                                     for position in WORST_STARTS[bench])
    return shifts | {"code_shift": max(shifts.values())}


def window_figures(codes, held):
    """Worst code moved, and the held voltage's error 3 ns before the first strobe in codes of the quiet run.

    One code is a step of ln(51/50) in the logarithm of the held voltage, so an error e on a held voltage
    V reads e / (V ln(51/50)) codes.
    """
    names = [name for name in codes if name != "q2"]
    missing = [name for name in codes if name not in held]
    if missing:
        raise ValueError(f"no held voltage for {', '.join(missing)}")
    if held["q2"] <= 0:
        raise ValueError("no positive held voltage for the quiet run")
    step_mv = held["q2"] * math.log(51 / 50)
    errors = {name: (held[name] - held["q2"]) / step_mv for name in names}
    return {"code_shift": max(abs(codes[name] - codes["q2"]) for name in names),
            "held_error_codes": max(abs(error) for error in errors.values()),
            **{f"held_error_codes_{name}": errors[name] for name in names}}


def read_value(log, name):
    values = re.findall(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)
    if len(values) != 1:
        raise ValueError(f"expected one '{name} = ' line, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise ValueError(f"{name} reads '{values[0]}'") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} reads '{values[0]}'")
    return value


def read_code(log):
    value = read_value(log, "code")
    if value != int(value) or not 0 <= value <= 255:
        raise ValueError(f"code {value:g} is not a code")
    return int(value)


def supply_current(channel, logic):
    """Average vdd current over the conversion at 5 uS, sensor excluded.

    The channel run gives the amplifier, the cell and the switch drivers, and the gate-level
    logic run gives the logic's charge over sample and transfer and a cycle's charge. The
    logic's charge over the conversion is Q_front + (code + 1) Q_cycle, the last cycle counted whole.
    """
    cycles = channel["code"] + 1
    expected_us = (START_CLOCKS + FRONT_CLOCKS + CYCLE_CLOCKS * channel["code"] + END_CLOCKS) * CLOCK_US
    if abs(channel["conversion_us"] - expected_us) > CLOCK_US / 4:
        raise ValueError(f"the conversion took {channel['conversion_us']:.3f} us, "
                         f"not the {expected_us:.2f} us of code {channel['code']}")
    if logic["code"] != LOGIC_CODE:
        raise ValueError(f"the gate-level logic returned code {logic['code']}, not {LOGIC_CODE}")
    if logic["charge_front_pc"] <= 0 or logic["charge_cycle_pc"] <= 0:
        raise ValueError("the gate-level logic drew no charge")

    logic_pc = logic["charge_front_pc"] + cycles * logic["charge_cycle_pc"]
    logic_ua = logic_pc / channel["conversion_us"]
    return {"idd_channel_ua": channel["idd_channel_ua"], "idd_logic_ua": logic_ua,
            "idd_ua": channel["idd_channel_ua"] + logic_ua, "sensor_ua": channel["sensor_ua"]}


def deck(root, header, netlist, pdk, params):
    """The deck with the kit and cells ahead of it and this run's values in its parameter line."""
    body = Path(root, DECK).read_text().replace("$ROOT", LINK)
    line = re.search(r"^\.param g=.*$", body, re.MULTILINE)
    if not line:
        raise ValueError(f"{DECK} has no '.param g=' line")
    values = dict(word.split("=") for word in line.group(0).split()[1:])
    unknown = set(params) - set(values)
    if unknown:
        raise ValueError(f"{DECK} has no parameter {', '.join(sorted(unknown))}")
    values.update({name: str(value) for name, value in params.items()})
    body = body.replace(line.group(0), ".param " + " ".join(f"{name}={value}" for name, value in values.items()))
    title, rest = body.split("\n", 1)
    return "\n".join([title, f".include {header}", f".include {netlist}", f".include {Path(pdk, KIT_CELLS)}", rest])


def logic_deck(root, header, pdk):
    """The gate-level logic deck with the kit, its cells and the synthesised netlist ahead of it."""
    title, rest = Path(root, LOGIC_DECK).read_text().split("\n", 1)
    return "\n".join([title, f".include {header}", f".include {Path(pdk, KIT_CELLS)}",
                      f".include {Path(root, LOGIC_NETLIST)}", rest])


def file_digest(path, pdk):
    """A file's lines less its comments, and those of the files it includes; the kit's files by size and time."""
    path = Path(path).resolve()
    if not path.is_file():
        raise RuntimeError(f"no file {path} to include")
    if pdk and path.is_relative_to(Path(pdk).resolve()):
        stat = path.stat()
        return f"{path} {stat.st_size} {stat.st_mtime_ns}".encode()
    return text_digest(path.parent, path.read_text(), pdk)


def text_digest(folder, text, pdk):
    digest = hashlib.sha256()
    for line in text.splitlines():
        if line.startswith("*"):
            continue
        included = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if included:
            # by what it includes, not by where that lies: each bench has its own copy of the cells
            digest.update(b".include " + file_digest(Path(folder, included.group(1).strip("\"'")), pdk) + b"\n")
            continue
        digest.update(line.encode() + b"\n")
        for program in re.findall(r'sim_args=\["([^"]+)"\]', line):
            binary = Path(folder, program)
            if not binary.is_file():
                raise RuntimeError(f"no logic program {binary}")
            digest.update(hashlib.sha256(binary.read_bytes()).digest())
    return digest.hexdigest().encode()


def startup_digest(folder):
    """What ngspice brings to every run: its program, and the start-up files that it may read."""
    program = shutil.which("ngspice")
    if not program:
        raise RuntimeError("no ngspice on PATH")
    stat = Path(program).stat()
    parts = [f"{program} {stat.st_size} {stat.st_mtime_ns}"]
    for where in (os.environ.get("SPICE_USERINIT_DIR"), folder, os.environ.get("HOME")):
        init = Path(where, ".spiceinit") if where else None
        if init and init.is_file():
            parts.append(init.read_text())
    return hashlib.sha256("\n".join(parts).encode()).hexdigest()


def folder_files(folder):
    return {path.name: (path.stat().st_size, path.stat().st_mtime_ns)
            for path in Path(folder).iterdir() if path.is_file()}


def simulate(folder, bench, name, text):
    """ngspice on the deck in the run folder, or a copy of the same run made by another bench (RUN_STORE)."""
    path = Path(folder, f"{bench}_{name}.sp")
    log = Path(folder, f"{bench}_{name}.log")
    path.write_text(text)
    deck_key = text_digest(folder, text, os.environ.get("PDK_ROOT"))
    key = hashlib.sha256(deck_key + startup_digest(folder).encode()).hexdigest()
    store = Path(RUN_STORE).resolve()
    store.mkdir(parents=True, exist_ok=True)
    kept = store / key
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (kept / "stdout").is_file():
            for output in (kept / "files").iterdir():
                shutil.copyfile(output, Path(folder, output.name))
            stdout = (kept / "stdout").read_text()
            log.write_text(stdout + (kept / "stderr").read_text())
            outputs = sorted(output.name for output in (kept / "files").iterdir())
            Path(folder, f"{bench}_{name}.copied").write_text(
                f"{log.name} is the log of {(kept / 'origin').read_text()}"
                + (f"and {', '.join(outputs)} its output\n" if outputs else ""))
            return stdout

        before = folder_files(folder)
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise RuntimeError(f"ngspice failed on {path.name}")

        partial = store / f"{key}.partial"
        shutil.rmtree(partial, ignore_errors=True)
        (partial / "files").mkdir(parents=True)
        for file_name, stamp in folder_files(folder).items():
            if file_name not in (path.name, log.name) and before.get(file_name) != stamp:
                shutil.copyfile(Path(folder, file_name), partial / "files" / file_name)
        (partial / "stderr").write_text(result.stderr)
        (partial / "origin").write_text(f"{path.resolve()}\n")
        (partial / "stdout").write_text(result.stdout)
        partial.rename(kept)
    return result.stdout


def channel_figures(log):
    return {"code": read_code(log), **{name: read_value(log, name)
                                       for name in ("conversion_us", "sensor_ua", "idd_channel_ua")}}


def logic_figures(log):
    return {"code": read_code(log), **{name: read_value(log, name)
                                       for name in ("charge_front_pc", "charge_cycle_pc")}}


def main(bench):
    root = Path.cwd()
    header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    link = Path(folder, LINK)
    if not link.is_symlink():
        link.symlink_to(root.resolve())

    # signoff already fills every core, so the runs of a bench go one after another
    pdk = os.environ["PDK_ROOT"]
    try:
        # The logic run first, by which time the conversion bench has most often run the 5 uS conversion
        logic_log = simulate(folder, bench, "logic", logic_deck(root, header, pdk)) if bench == "supply" else None
        logs = {name: simulate(folder, bench, name, deck(root, header, netlist, pdk, params))
                for name, params in RUNS[bench].items()}
        codes = {name: read_code(log) for name, log in logs.items()}
        if bench == "supply":
            results = supply_current(channel_figures(logs["5"]), logic_figures(logic_log))
        elif bench in WINDOW_EDGES:
            figures(bench, codes)
            results = window_figures(codes, {name: read_value(log, "held_mv") for name, log in logs.items()})
        else:
            results = figures(bench, codes)
    except (RuntimeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, code in codes.items():
        print(f"code_{name} = {code}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
