#!/usr/bin/env python3
"""Block runs at one corner, the real-number model's parameters from them, then the model's conversions.

'bench' prints the model's conformance at 2, 5, 10, 20 and 50 uS and its agreement with two transistor
conversions; 'records' writes the 200-point transfer curve and the ripple sweep into the run folder;
'step' runs the step deck alone and prints the step bench's figures.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel_runs  # noqa: E402
import conformance  # noqa: E402
import step  # noqa: E402

MODEL = "build/model/sas_channel_run"
FRONT_DECK = "benches/model_front.sp"
STEP_DECK = "benches/step.sp"
STROBE_DECK = "benches/cmp_supply_step.sp"
COUNT_DECK = "benches/model_count.sp"

CONFORMANCE_SIEMENS = (2e-6, 5e-6, 10e-6, 20e-6, 50e-6)
AGREEMENT_SIEMENS = (2e-6, 5e-6)

# Threshold of the channel, vth less vcm at their sources
THRESHOLD = 0.016

# Least step that out must leave on stor in the comparator deck for its lag to be read, mV
MIN_OUT_CHARGE_MV = 0.05

# Supply step of the front and comparator benches, V
SUPPLY_STEP = 0.050

# Times of the front's supply steps after in opens, ns; out opens at +100 and ref closes at +250.
# The held V0 moves most for steps a few ns before in or out opens and not at all 2 ns after, so
# the steps crowd both openings.
STEP_TIMES = {"m450": -450, "m150": -150, "m50": -50, "m5": -5, "m2": -2, "p0": 0, "p2": 2, "p50": 50,
              "p95": 95, "p98": 98, "p100": 100, "p102": 102, "p150": 150}
OUT_OPENS_NS = 100
FRONT_FIGURES = (["drive", "transimpedance", "held_q2", "held_q5", "held_q50", "held_qh"]
                 + [f"held_{name}" for name in STEP_TIMES])
REF_CLOSES_NS = 250
SETTLED_NS = -950

# Count deck: held V0 read as the front deck reads it (90 ns after ref closes, where the model's
# recovery starts), then stor and vdd_sw just before each strobe, 150 ns into the cycle. Later in
# the cycle stor still rings from the latch's kickback.
COUNT_HOLD_S = 1.49e-6
COUNT_OFFSET_S = 0.145e-6
COUNT_SHARES = 40
RECOVERY_FIT_SHARES = 12

# Records
CURVE_POINTS = 200
CURVE_SIEMENS = (1e-6, 60e-6)
FIT_SIEMENS = (2e-6, 50e-6)
RIPPLE_SIEMENS = (2e-6, 5e-6)
RIPPLE_PHASES_NS = range(0, 1000, 10)

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
RUN_LINE = re.compile(r"^run (\d+) conductance (\S+) ripple (\d) phase (\S+) code (\d+)$", re.MULTILINE)


class ModelError(Exception):
    pass


def echoed(log, names):
    """The named 'name = value' figures of a log, each exactly once and finite."""
    found = {}
    for name, value in FIGURE.findall(log):
        if name in names:
            if name in found:
                raise ModelError(f"'{name}' is printed twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise ModelError(f"{name} reads '{value}'") from None
            if not math.isfinite(found[name]):
                raise ModelError(f"{name} reads '{value}'")
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"no {', '.join(missing)} in the log")
    return found


def read_count(wave, timing):
    """Held V0 and vdd_sw at the hold, then stor - vcm and vdd_sw before each strobe, from the count deck."""
    wave = Path(wave)
    if not wave.is_file():
        raise ModelError(f"no count waveform {wave}")
    rows = []
    for number, line in enumerate(wave.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(fields[0]), float(fields[1]), float(fields[3])])
        except (IndexError, ValueError):
            raise ModelError(f"{wave}:{number}: cannot read '{line.strip()}'") from None
    if len(rows) < 2:
        raise ModelError(f"{wave} holds no waveform")
    rows = np.array(rows)
    try:
        times, ramp = step.drop_repeated_times(rows[:, 0], rows[:, 1], wave)
        _, supply = step.drop_repeated_times(rows[:, 0], rows[:, 2], wave)
        start, cycle = step.read_timing(timing)
        ramp_at = step.sample(times, ramp, start, cycle, COUNT_OFFSET_S)
        supply_at = step.sample(times, supply, start, cycle, COUNT_OFFSET_S)
    except step.StepError as error:
        raise ModelError(f"count: {error}") from None
    if times[0] > COUNT_HOLD_S:
        raise ModelError("the count waveform starts after the hold")
    held = (float(np.interp(COUNT_HOLD_S, times, ramp)), float(np.interp(COUNT_HOLD_S, times, supply)))
    return held, ramp_at, supply_at, cycle


def count_fit(held, ramp, supply, cycle, zeta):
    """V*, the switch supply's recovery on stor and the settling after the hold, from the count deck.

    Before each strobe V(n+1) = zeta V(n) + (1 - zeta) V* + k (s(n+1) - s(n)), where s is vdd_sw
    recovering from Transfer as s_end - D exp(-t / tau). zeta is the step ramp's, so only V* and
    k are fitted here. Returns V*, the recovery k D from the hold onwards and tau in ns, and what
    stor gains between the hold and the first strobe beyond the share and the recovery.
    """
    ramp, supply = np.asarray(ramp, dtype=float), np.asarray(supply, dtype=float)
    if len(ramp) < COUNT_SHARES or len(supply) != len(ramp):
        raise ModelError(f"the count has {len(ramp)} strobes, at least {COUNT_SHARES} are needed")
    if not (np.all(np.isfinite(ramp)) and np.all(np.isfinite(supply)) and all(map(math.isfinite, held))):
        raise ModelError("the count holds values that are not numbers")
    if np.any(np.diff(ramp) >= 0) or held[0] <= ramp[0]:
        raise ModelError("the count does not decay at every share")
    rises = np.diff(supply)
    if np.any(rises[:RECOVERY_FIT_SHARES] <= 0):
        raise ModelError("vdd_sw does not recover after Transfer")

    ratio = math.exp(np.polyfit(np.arange(RECOVERY_FIT_SHARES), np.log(rises[:RECOVERY_FIT_SHARES]), 1)[0])
    if not 0 < ratio < 1:
        raise ModelError(f"vdd_sw recovers by a ratio of {ratio:.4f} a cycle")
    tau_ns = cycle * 1e9 / math.log(1 / ratio)
    end, _ = np.linalg.lstsq(np.column_stack([np.ones(len(supply)), -ratio ** np.arange(len(supply))]),
                             supply, rcond=None)[0]

    (intercept, gain), *_ = np.linalg.lstsq(np.column_stack([np.ones(len(rises)), rises]),
                                            ramp[1:] - zeta * ramp[:-1], rcond=None)
    settling = ramp[0] - (zeta * held[0] + intercept + gain * (supply[0] - held[1]))
    return {"vstar": float(intercept / (1 - zeta)), "recovery": float(gain * (end - held[1])),
            "recovery_tau": tau_ns, "settling": float(settling)}


def parameters(front, fits, strobe, count):
    """Model parameters from the block runs' figures.

    front: transimpedance, drive and the held V0 of the front deck, in ohm and V.
    fits: (zeta, V*) by part of the range, from the step ramp.
    strobe: from the comparator deck, with stor floating as it does at a strobe in a conversion,
    threshold_mv (against vth, on a steady supply) and out_charge_mv, the step that out left on
    stor 120 ns before the strobe, with stor held held_threshold_mv, and error_rise_mv and
    error_fall_mv 50 ns after a +-50 mV supply edge.
    count: held V0 and vdd_sw at the hold, stor and vdd_sw before each strobe and the cycle, from
    the count deck (read_count).
    """
    quiet = {2e-6: front["held_q2"], 5e-6: front["held_q5"], 50e-6: front["held_q50"]}
    ideal = {g: g * front["drive"] * front["transimpedance"] for g in quiet}
    # The held V0 is not a straight line in V0 (0.9818, 0.9842 and 0.9895 of it at 2, 5 and 50 uS at
    # tt), so the three points give a parabola, and the model meets each of them.
    curvature, gain, injection = np.polyfit(list(ideal.values()), list(quiet.values()), 2)
    if not 0.9 < gain < 1.1:
        raise ModelError(f"the sampling gain is {gain:.4f}")

    # The comparator's bench moves the supply by the full step after stor is frozen
    strobe_gain = (strobe["error_rise_mv"] - strobe["error_fall_mv"]) * 1e-3 / (2 * SUPPLY_STEP)

    # Window: sampled error per volt of step. A step from the opening of out on also moves stor,
    # which the model adds at the strobe, so that part is taken out of the window here.
    window = [(SETTLED_NS, 0.0)]
    for name, time in sorted(STEP_TIMES.items(), key=lambda item: item[1]):
        gain_here = (front[f"held_{name}"] - front["held_qh"]) / SUPPLY_STEP
        if time >= OUT_OPENS_NS:
            gain_here += strobe_gain
        window.append((time, gain_here))
    window.append((REF_CLOSES_NS, window[-1][1]))

    # The comparator deck's floating threshold lies off its held one by about half the step that out
    # leaves on stor 120 ns before the strobe, the part of the step that the preamplifier has not yet
    # followed. The model takes the held threshold and that lag, which in a conversion applies to the
    # drop of the last share.
    if abs(strobe["out_charge_mv"]) < MIN_OUT_CHARGE_MV:
        raise ModelError(f"out leaves {strobe['out_charge_mv']:.3f} mV on stor, too little to read the lag")
    lag = (strobe["threshold_mv"] - strobe["held_threshold_mv"]) / strobe["out_charge_mv"]
    if not 0 <= lag <= 1:
        raise ModelError(f"the comparator's lag reads {lag:.3f}")

    values = {"transimpedance": front["transimpedance"], "drive": front["drive"],
              "sample_gain": gain, "sample_curvature": curvature, "injection": injection,
              "threshold": THRESHOLD, "offset": strobe["held_threshold_mv"] * 1e-3, "strobe_lag": lag,
              "strobe_supply_gain": strobe_gain}
    if "low" not in fits:
        raise ModelError("the step ramp has no low part")
    fits = {"middle": fits["low"], **fits}
    fits = {"high": fits["middle"], **fits}
    for part in ("low", "middle", "high"):
        values[f"zeta_{part}"], values[f"vstar_{part}"] = fits[part]

    # The low part's V* as the strobes see it, and the switch supply's recovery, from the count
    found = count_fit(*count, values["zeta_low"])
    values["vstar_low"] = found.pop("vstar")
    values |= found
    return values, window


def parameter_text(values, window):
    lines = [f"{name} {value:.9g}" for name, value in values.items()]
    lines += [f"window {time:g} {gain:.9g}" for time, gain in window]
    return "\n".join(lines) + "\n"


def with_kit(text, header, netlist, pdk):
    """A deck with the corner's header, the cells and the kit's standard cells ahead of its body."""
    title, body = text.split("\n", 1)
    body = "\n".join(line for line in body.splitlines()
                     if not re.match(r"\.include\s+\S*sky130_fd_sc_hd\.spice", line, re.IGNORECASE))
    return "\n".join([title, f".include {header}", f".include {netlist}",
                      f".include {Path(pdk, channel_runs.KIT_CELLS)}", body, ""])


def block_run(root, folder, header, netlist, pdk, name, deck):
    text = with_kit(Path(root, deck).read_text(), header, netlist, pdk)
    return channel_runs.simulate(folder, "block", name, text)


def block_runs(root, folder, header, netlist, pdk):
    def run(name, deck):
        return block_run(root, folder, header, netlist, pdk, name, deck)

    front = echoed(run("front", FRONT_DECK), FRONT_FIGURES)
    run("step", STEP_DECK)
    try:
        fits = step.part_fits(step.read_ramp(Path(folder, "step.dat"), Path(folder, "step.timing")))
    except step.StepError as error:
        raise ModelError(f"step ramp: {error}") from None
    strobe = echoed(run("strobe", STROBE_DECK),
                    ["threshold_mv", "held_threshold_mv", "out_charge_mv", "error_rise_mv", "error_fall_mv"])
    run("count", COUNT_DECK)
    count = read_count(Path(folder, "count.dat"), Path(folder, "count.timing"))
    return parameters(front, fits, strobe, count)


def run_model(root, folder, parameter_file, runs):
    """Codes of the model for (conductance, ripple, phase_ns) runs, in order."""
    model = Path(root, MODEL)
    if not model.is_file():
        raise ModelError(f"no {MODEL}; run make rtl")
    run_file = Path(folder, "model_runs.txt")
    run_file.write_text("".join(f"{g:.9g} {int(ripple)} {phase:g}\n" for g, ripple, phase in runs))
    result = subprocess.run(["vvp", "-n", str(model), f"+params={parameter_file}", f"+runs={run_file}"],
                            cwd=folder, capture_output=True, text=True)
    Path(folder, "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout:
        raise ModelError("the model run failed (model.log)")
    lines = RUN_LINE.findall(result.stdout)
    if [int(index) for index, *_ in lines] != list(range(len(runs))):
        raise ModelError(f"the model printed {len(lines)} codes for {len(runs)} runs")
    return [int(code) for *_, code in lines]


def transistor_codes(root, folder, header, netlist, pdk):
    link = Path(folder, channel_runs.LINK)
    if not link.is_symlink():
        link.symlink_to(Path(root).resolve())
    codes = {}
    for conductance in AGREEMENT_SIEMENS:
        text = channel_runs.deck(root, header, netlist, pdk, {"g": conductance})
        log = channel_runs.simulate(folder, "channel", f"{conductance * 1e6:g}", text)
        codes[conductance] = channel_runs.read_code(log)
    return codes


def agreement(model, transistors):
    """Worst distance between model and transistor codes at the same conductances."""
    if set(model) != set(transistors) or not model:
        raise ModelError("model and transistor codes are not at the same conductances")
    return max(abs(model[g] - transistors[g]) for g in model)


def bench(root, folder, parameter_file, header, netlist, pdk):
    codes = run_model(root, folder, parameter_file, [(g, 0, 0) for g in CONFORMANCE_SIEMENS])
    worst, step_pct, _ = conformance.fit(CONFORMANCE_SIEMENS, codes)
    model = dict(zip(CONFORMANCE_SIEMENS, codes))
    transistors = transistor_codes(root, folder, header, netlist, pdk)
    figures = {f"model_code_{g * 1e6:g}": code for g, code in model.items()}
    figures |= {f"channel_code_{g * 1e6:g}": code for g, code in transistors.items()}
    figures |= {"conformance_codes": worst, "fit_step_pct": step_pct,
                "agreement_codes": agreement({g: model[g] for g in transistors}, transistors)}
    return figures


def records(root, folder, parameter_file):
    """Transfer curve and ripple sweep, written as CSV files into the run folder."""
    curve = np.geomspace(*CURVE_SIEMENS, CURVE_POINTS)
    codes = run_model(root, folder, parameter_file, [(g, 0, 0) for g in curve])
    inside = (curve >= FIT_SIEMENS[0] * 0.999) & (curve <= FIT_SIEMENS[1] * 1.001)
    worst, step_pct, intercept = conformance.fit(curve[inside], np.array(codes)[inside])
    slope = 1 / math.log1p(step_pct / 100)
    with open(Path(folder, "transfer.csv"), "w") as out:
        out.write("conductance_us,code,fit_code\n")
        for g, code in zip(curve, codes):
            out.write(f"{g * 1e6:.5f},{code},{intercept + slope * math.log(g):.4f}\n")

    runs = [(g, 0, 0) for g in RIPPLE_SIEMENS] + [(g, 1, phase) for g in RIPPLE_SIEMENS for phase in RIPPLE_PHASES_NS]
    sweep = run_model(root, folder, parameter_file, runs)
    quiet = dict(zip(RIPPLE_SIEMENS, sweep))
    shifts = {g: [] for g in RIPPLE_SIEMENS}
    with open(Path(folder, "ripple.csv"), "w") as out:
        out.write("conductance_us,phase_ns,code,shift\n")
        for (g, _, phase), code in zip(runs[len(RIPPLE_SIEMENS):], sweep[len(RIPPLE_SIEMENS):]):
            shifts[g].append(code - quiet[g])
            out.write(f"{g * 1e6:g},{phase:g},{code},{code - quiet[g]}\n")
    figures = {"transfer_conformance_codes": worst, "transfer_step_pct": step_pct}
    for g in RIPPLE_SIEMENS:
        figures[f"ripple_shift_{g * 1e6:g}_max"] = max(shifts[g])
        figures[f"ripple_shift_{g * 1e6:g}_min"] = min(shifts[g])
    return figures


def main(mode):
    root = Path.cwd()
    header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    pdk = os.environ["PDK_ROOT"]
    if mode == "step":
        # The step bench: the model's own step deck, then its figures as tools/step.py prints them
        try:
            block_run(root, folder, header, netlist, pdk, "step", STEP_DECK)
        except (RuntimeError, ValueError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return step.main([str(Path(folder, "step.dat")), "--timing", str(Path(folder, "step.timing"))])
    try:
        values, window = block_runs(root, folder, header, netlist, pdk)
        parameter_file = Path(folder, "model.params")
        parameter_file.write_text(parameter_text(values, window))
        if mode == "bench":
            figures = bench(root, folder, parameter_file, header, netlist, pdk)
        elif mode == "records":
            figures = records(root, folder, parameter_file)
        else:
            raise ModelError(f"unknown mode {mode}")
    except (ModelError, conformance.ConformanceError, RuntimeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"param_{name} = {value:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "bench"))
