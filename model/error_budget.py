#!/usr/bin/env python3
"""Error budget of the serial cell from its drawn sizes."""

import math

FEMTO = 1e-15
MICRO = 1e-6

# Kit MIM (cap_mim_m3_1) as the benches load it: density (w + offset)(l + offset), from
# sw_cap_mim_ca (fF/um2) and sw_cap_mim_dw (um) of combined/continuous/parameters_cap_*.spice
MIM_CORNERS = {
    "typical": dict(density=2.00, offset=0.150),
    "high": dict(density=2.23, offset=0.245),
    "low": dict(density=1.78, offset=0.055),
}
CAP_CORNER = {"tt": "typical", "ss_cold": "high", "ff_hot": "low"}
CORNERS = ("ss_cold", "tt", "ff_hot")
MIM_MISMATCH = 0.0047  # relative sigma of one unit times sqrt(um2) of its real area (sw_mm_cmim)

# Kit junction and overlap densities at tt, zero bias (F/m2, F/m, F/m)
JUNCTION = {
    "nfet_01v8_lvt": dict(area=1.209e-3, side=3.23e-11, gate_edge=1.80e-10, overlap=2.39e-10),
    "pfet_01v8": dict(area=7.38e-4, side=9.89e-11, gate_edge=2.39e-10, overlap=5.25e-11),
}
OXIDE_CAPACITANCE = 8.3e-3  # F/m2, nfet_01v8 with toxe 4.15 nm

# Drawn sizes
UNIT_SIDE = 4.31          # um, storage unit
STORAGE_UNITS = 50
DOSE_SIDE = 4.24          # um, dosing unit as drawn now
FIRST_DOSE_SIDE = 3.74    # um, dosing unit of the first drawing, before the plates under the array
SWITCH_WIDTH = 0.84       # um, n and p of every transmission gate
SWITCH_LENGTH = 0.15
DUMMY_WIDTH = SWITCH_WIDTH / 2
OUT_GATES = 6             # parallel gates of out (in and ref have three)
WIRE_STOR = 8.0           # fF, wire estimates on stor in the cell and the core
WIRE_DOSE = 0.3           # fF
PREAMP_INPUT = 40.0       # fF, follower input seen from stor, an estimate checked by the step bench
GRID = 0.005              # um, manufacturing grid of a MIM side
STEP_LIMITS = (1.94, 2.06)  # %, at every corner

# Fixed capacitance of the extracted core, which the cap corner does not move (signoff run
# signoff/sas_core.toml). In the first drawing, on stor it is the wiring, mostly the MIM fringe to
# bot, the preamplifier input and junctions; on dose it is 6.75 fF of wiring plus junctions,
# overlaps and the share switch's charge, set so that the model reads 1.995 % at tt. The present
# drawing adds metal plates of stor under the array; its two values are fitted to the step above
# 200 mV at the three corners (doc/extraction.rst).
FIRST_FIXED_STOR = 200.0  # fF
FIRST_FIXED_DOSE = 13.4   # fF
FIXED_STOR = 590.0        # fF
FIXED_DOSE = 12.6         # fF

# Switch charge left after the dummies, as a share of one half channel
DUMMY_RESIDUE = 0.1


def mim(side, corner="tt"):
    """Capacitance of a square MIM of the given drawn side (um) at a simulation corner, in fF."""
    model = MIM_CORNERS[CAP_CORNER[corner]]
    return model["density"] * (side + model["offset"]) ** 2


def mim_sigma(side):
    """Relative mismatch sigma of one square MIM unit."""
    return MIM_MISMATCH / (side + MIM_CORNERS["typical"]["offset"])


def terminal(device, width):
    """Junction and overlap capacitance of one source or drain, in fF (kit layout formula W x 0.29)."""
    density = JUNCTION[device]
    area = width * 0.29 * MICRO ** 2
    perimeter = 2 * (width + 0.29) * MICRO
    junction = density["area"] * area + density["side"] * (perimeter - width * MICRO) \
        + density["gate_edge"] * width * MICRO
    return (junction + density["overlap"] * width * MICRO) / FEMTO


def to_vdd():
    """Capacitance from one side of a gate to vdd: p junctions to the n-well, and the off p switch's overlap."""
    density = JUNCTION["pfet_01v8"]
    overlap = density["overlap"] * SWITCH_WIDTH * MICRO / FEMTO
    return terminal("pfet_01v8", SWITCH_WIDTH) + 2 * terminal("pfet_01v8", DUMMY_WIDTH) \
        - 2 * density["overlap"] * DUMMY_WIDTH * MICRO / FEMTO


def gate_side():
    """One side of a transmission gate: switch terminals plus a dummy with both terminals on the node."""
    total = 0.0
    for device in JUNCTION:
        total += terminal(device, SWITCH_WIDTH) + 2 * terminal(device, DUMMY_WIDTH)
    return total


def step_pct(c_dose, cp_dose, k_share, c_stor, cp_stor):
    """Step (1 - zeta)/zeta in percent."""
    return 100 * (c_dose + cp_dose + k_share) / (c_stor + cp_stor)


def zeta_of(step_percent):
    return 1 / (1 + step_percent / 100)


def sensitivity_dose(c_dose, cp_dose, k_share):
    """Relative change of the step per fF on dose, in %/fF."""
    return 100 / (c_dose + cp_dose + k_share)


def sensitivity_stor(c_stor, cp_stor):
    """Relative change of the step per fF on stor, in %/fF."""
    return 100 / (c_stor + cp_stor)


def vstar(charge_per_cycle, capacitance, zeta):
    """Voltage the ramp decays to when a charge is added to stor every cycle."""
    return charge_per_cycle / capacitance / (1 - zeta)


def corner_step(corner, unit_side, dose_side, cp_stor, cp_dose):
    """Step in % at a simulation corner, with the MIM units on the cap corner and the fixed
    capacitance unmoved (direct change of the capacitances, after "Mathematical models of the
    errors of logarithmic ADCs with charge accumulation on serial passive capacitor cells")."""
    c_stor = STORAGE_UNITS * mim(unit_side, corner)
    return step_pct(mim(dose_side, corner), cp_dose, 0.0, c_stor, cp_stor)


def corner_steps(unit_side, dose_side, cp_stor, cp_dose):
    return {corner: corner_step(corner, unit_side, dose_side, cp_stor, cp_dose) for corner in CORNERS}


def spread(unit_side, dose_side, cp_stor, cp_dose):
    """Widest minus narrowest step over the corners, in %."""
    steps = corner_steps(unit_side, dose_side, cp_stor, cp_dose).values()
    return max(steps) - min(steps)


def balanced_stor(cp_dose):
    """Fixed capacitance on stor that holds the step at 1/50 on every corner when the dosing
    unit is a storage unit."""
    return STORAGE_UNITS * cp_dose


def centred_dose_side(unit_side, cp_stor, cp_dose, target=2.0):
    """Dosing side on the grid that puts the step at tt nearest the target (%)."""
    model = MIM_CORNERS[CAP_CORNER["tt"]]
    needed = target / 100 * (STORAGE_UNITS * mim(unit_side) + cp_stor) - cp_dose
    if needed <= 0:
        raise ValueError(f"{cp_dose} fF on dose already exceeds a {target} % step")
    exact = math.sqrt(needed / model["density"]) - model["offset"]
    below = round(math.floor(exact / GRID) * GRID, 3)
    candidates = (below, round(below + GRID, 3))
    return min(candidates, key=lambda side: abs(corner_step("tt", unit_side, side, cp_stor, cp_dose) - target))


def sensitivities(unit_side, dose_side, cp_stor, cp_dose, corner="tt"):
    """Step change in % for 1 fF more on stor, 1 fF more on dose and one grid step more on
    the dosing side."""
    base = corner_step(corner, unit_side, dose_side, cp_stor, cp_dose)
    return dict(
        stor=corner_step(corner, unit_side, dose_side, cp_stor + 1, cp_dose) - base,
        dose=corner_step(corner, unit_side, dose_side, cp_stor, cp_dose + 1) - base,
        side=corner_step(corner, unit_side, dose_side + GRID, cp_stor, cp_dose) - base,
    )


def mismatch_3sigma(unit_side, dose_side, cp_stor, cp_dose):
    """Three-sigma step change from the mismatch of the dosing unit and the storage units, in %
    of the step. Every storage unit is its own instance, so their errors average over fifty."""
    c_dose = mim(dose_side)
    c_stor = STORAGE_UNITS * mim(unit_side)
    dose = mim_sigma(dose_side) * c_dose / (c_dose + cp_dose)
    stor = mim_sigma(unit_side) / math.sqrt(STORAGE_UNITS) * c_stor / (c_stor + cp_stor)
    return 300 * math.hypot(dose, stor)


def channel_charge(width, length, overdrive):
    """Channel charge of an on switch, in C."""
    return OXIDE_CAPACITANCE * width * length * MICRO ** 2 * overdrive


def table(title, rows):
    print(f"\n{title}\n")
    width = max(len(row[0]) for row in rows)
    for name, value in rows:
        print(f"  {name:<{width}}  {value}")


def columns(title, header, rows):
    print(f"\n{title}\n")
    lines = [header] + rows
    widths = [max(len(line[column]) for line in lines) for column in range(len(header))]
    for line in lines:
        cells = [f"{line[0]:<{widths[0]}}"] + [f"{cell:>{width}}" for cell, width in zip(line[1:], widths[1:])]
        print("  " + "  ".join(cells))


def main():
    c_stor = STORAGE_UNITS * mim(UNIT_SIDE)
    c_dose = mim(DOSE_SIDE)
    estimate_dose = 2 * gate_side() + WIRE_DOSE
    estimate_stor = (OUT_GATES + 1) * gate_side() + WIRE_STOR + PREAMP_INPUT
    cp_dose = FIXED_DOSE
    cp_stor = FIXED_STOR
    k_share = 0.0  # already in FIXED_DOSE
    step = step_pct(c_dose, cp_dose, k_share, c_stor, cp_stor)
    zeta = zeta_of(step)

    table("Capacitances at tt (fF)", [
        ("storage unit", f"{mim(UNIT_SIDE):.2f}"),
        ("C_stor", f"{c_stor:.1f}"),
        ("C_dose", f"{c_dose:.2f}"),
        ("Cp_dose, schematic estimate", f"{estimate_dose:.2f}"),
        ("Cp_stor, schematic estimate", f"{estimate_stor:.1f}"),
        ("Cp_dose, extracted core", f"{cp_dose:.2f}"),
        ("Cp_stor, extracted core", f"{cp_stor:.1f}"),
        ("Cp_stor / C_stor", f"{cp_stor / c_stor:.4f}"),
        ("stor to vdd", f"{(OUT_GATES + 1) * to_vdd():.2f}"),
        ("Cp_dose / (C_dose + Cp_dose)", f"{cp_dose / (c_dose + cp_dose):.4f}"),
    ])

    table("Base", [
        ("step at tt (%)", f"{step:.4f}"),
        ("sensitivity on dose (% of step/fF)", f"{sensitivity_dose(c_dose, cp_dose, k_share):.3f}"),
        ("sensitivity on stor (% of step/fF)", f"{sensitivity_stor(c_stor, cp_stor):.4f}"),
        ("Cp_dose +-0.45 fF (% of step)", f"{0.45 * sensitivity_dose(c_dose, cp_dose, k_share):.2f}"),
        ("k_share 0.2 fF (% of step)", f"{0.2 * sensitivity_dose(c_dose, cp_dose, k_share):.2f}"),
        ("Cp_stor +-15 fF (% of step)", f"{15 * sensitivity_stor(c_stor, cp_stor):.2f}"),
    ])

    # Design options
    # a: the dosing unit is a storage unit and stor carries 50 times Cp_dose, so the step is 1/50
    # on every corner. b: stor stays as extracted, Cp_dose is cut and the dosing unit re-centred.
    cut_dose = 7.0
    cut_side = centred_dose_side(UNIT_SIDE, FIRST_FIXED_STOR, cut_dose)
    options = [(f"first drawing, dose {FIRST_DOSE_SIDE:.3f} um", FIRST_DOSE_SIDE, FIRST_FIXED_STOR, FIRST_FIXED_DOSE)]
    for option_dose in (13.4, 14.0, 15.0):
        options.append((f"a: dose {UNIT_SIDE:.3f} um", UNIT_SIDE, balanced_stor(option_dose), option_dose))
    options.append((f"b: dose {cut_side:.3f} um", cut_side, FIRST_FIXED_STOR, cut_dose))
    options.append((f"drawn core, dose {DOSE_SIDE:.3f} um", DOSE_SIDE, FIXED_STOR, FIXED_DOSE))

    rows = []
    for name, side, option_stor, option_dose in options:
        steps = corner_steps(UNIT_SIDE, side, option_stor, option_dose)
        margin = min(min(value - STEP_LIMITS[0], STEP_LIMITS[1] - value) for value in steps.values())
        rows.append([name, f"{option_stor:.1f}", f"{option_stor - FIRST_FIXED_STOR:+.1f}", f"{option_dose:.2f}"]
                    + [f"{steps[corner]:.4f}" for corner in CORNERS]
                    + [f"{spread(UNIT_SIDE, side, option_stor, option_dose):.4f}", f"{margin:.4f}"])
    columns("Step at the cap corners (%, fixed capacitance in fF)",
            ["", "Cp_stor", "added", "Cp_dose", *CORNERS, "spread", "margin"], rows)

    rows = []
    for name, side, option_stor, option_dose in options:
        change = sensitivities(UNIT_SIDE, side, option_stor, option_dose)
        rows.append([f"{name}, Cp_dose {option_dose:.1f} fF",
                     f"{change['stor']:+.5f}", f"{change['dose']:+.5f}", f"{change['side']:+.5f}"])
    columns("Step change at tt (%)", ["", "1 fF on stor", "1 fF on dose", f"{GRID} um on dose side"], rows)

    rows = []
    for name, side, option_stor, option_dose in [(f"bare units, dose {UNIT_SIDE:.3f} um", UNIT_SIDE, 0.0, 0.0),
                                                 options[0], options[-1]]:
        relative = mismatch_3sigma(UNIT_SIDE, side, option_stor, option_dose)
        points = relative / 100 * corner_step("tt", UNIT_SIDE, side, option_stor, option_dose)
        rows.append([f"{name}, Cp_dose {option_dose:.1f} fF", f"{relative:.3f}", f"{points:.4f}"])
    columns("MIM mismatch of 50 storage units and one dosing unit, 3 sigma",
            ["", "% of step", "step (%)"], rows)

    # Charge once: in opens at vcm, out at the top of the range; n overdrive at 1.8 V
    q_in = DUMMY_RESIDUE * channel_charge(3 * SWITCH_WIDTH, SWITCH_LENGTH, 0.5) / 2
    q_out = DUMMY_RESIDUE * channel_charge(OUT_GATES * SWITCH_WIDTH, SWITCH_LENGTH, 0.5) / 2
    table("Errors added to V0 once (mV)", [
        ("in, after dummies", f"{q_in / (c_stor + cp_stor) / FEMTO * 1e3:.4f}"),
        ("out, after dummies", f"{q_out / (c_stor + cp_stor) / FEMTO * 1e3:.4f}"),
    ])

    q_share = DUMMY_RESIDUE * channel_charge(SWITCH_WIDTH, SWITCH_LENGTH, 0.5) / 2
    leakage = 0.5e-12
    table("Errors added every cycle", [
        ("zeta", f"{zeta:.5f}"),
        ("1 / (1 - zeta)", f"{1 / (1 - zeta):.1f}"),
        ("share residue on stor (aC)", f"{q_share * 1e18:.1f}"),
        ("V* from share residue (mV)", f"{vstar(q_share, (c_stor + cp_stor) * FEMTO, zeta) * 1e3:.3f}"),
        ("charge for V* of 0.2 mV (aC)", f"{0.2e-3 * (c_stor + cp_stor) * FEMTO * (1 - zeta) * 1e18:.1f}"),
        ("leakage 0.5 pA over 91 us (uV)", f"{leakage * 91e-6 / ((c_stor + cp_stor) * FEMTO) * 1e6:.1f}"),
    ])


if __name__ == "__main__":
    main()
