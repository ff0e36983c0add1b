#!/usr/bin/env python3
"""Error budget of the serial cell from its drawn sizes."""

import math

FEMTO = 1e-15
MICRO = 1e-6

# Kit MIM (cap_mim_m3_1): area and perimeter density, and the drawn-to-real width offset
MIM_CORNERS = {
    "typical": dict(area=2.000e-15, perimeter=0.19e-15, offset=-0.025),
    "high": dict(area=2.231e-15, perimeter=0.35e-15, offset=-0.025 - 0.0455),
    "low": dict(area=1.778e-15, perimeter=0.03e-15, offset=-0.025 + 0.0455),
}
MIM_MISMATCH = 0.028  # relative sigma of one unit times sqrt(um2), from the kit's MIM model

# Kit junction and overlap densities at tt, zero bias (F/m2, F/m, F/m)
JUNCTION = {
    "nfet_01v8_lvt": dict(area=1.209e-3, side=3.23e-11, gate_edge=1.80e-10, overlap=2.39e-10),
    "pfet_01v8": dict(area=7.38e-4, side=9.89e-11, gate_edge=2.39e-10, overlap=5.25e-11),
}
OXIDE_CAPACITANCE = 8.3e-3  # F/m2, nfet_01v8 with toxe 4.15 nm

# Drawn sizes
UNIT_SIDE = 4.31          # um, storage unit
STORAGE_UNITS = 50
DOSE_SIDE = 4.02          # um, dosing unit, smaller by the switch parasitics on dose
SWITCH_WIDTH = 0.84       # um, n and p of every transmission gate
SWITCH_LENGTH = 0.15
DUMMY_WIDTH = SWITCH_WIDTH / 2
OUT_GATES = 6             # parallel gates of out (in and ref have three)
WIRE_STOR = 8.0           # fF, wire estimates on stor in the cell and the core
WIRE_DOSE = 0.3           # fF
PREAMP_INPUT = 40.0       # fF, follower input seen from stor, an estimate checked by the step bench

# Switch charge left after the dummies, as a share of one half channel
DUMMY_RESIDUE = 0.1


def mim(side, corner="typical"):
    """Capacitance of a square MIM of the given drawn side (um), in fF."""
    density = MIM_CORNERS[corner]
    real = side + density["offset"]
    return (density["area"] * real ** 2 + density["perimeter"] * 4 * real) / FEMTO


def mim_sigma(side):
    """Relative mismatch sigma of one square MIM unit."""
    real = side + MIM_CORNERS["typical"]["offset"]
    return MIM_MISMATCH / real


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


def mim_corner_error(c_dose, cp_dose, c_stor, cp_stor, scale):
    """Relative step error, in %, when every MIM moves by scale and the parasitics do not."""
    nominal = (c_dose + cp_dose) / (c_stor + cp_stor)
    moved = (c_dose * scale + cp_dose) / (c_stor * scale + cp_stor)
    return 100 * (moved / nominal - 1)


def channel_charge(width, length, overdrive):
    """Channel charge of an on switch, in C."""
    return OXIDE_CAPACITANCE * width * length * MICRO ** 2 * overdrive


def table(title, rows):
    print(f"\n{title}\n")
    width = max(len(row[0]) for row in rows)
    for name, value in rows:
        print(f"  {name:<{width}}  {value}")


def main():
    c_stor = STORAGE_UNITS * mim(UNIT_SIDE)
    c_dose = mim(DOSE_SIDE)
    cp_dose = 2 * gate_side() + WIRE_DOSE
    cp_stor = (OUT_GATES + 1) * gate_side() + WIRE_STOR + PREAMP_INPUT
    k_share = 0.0
    step = step_pct(c_dose, cp_dose, k_share, c_stor, cp_stor)
    zeta = zeta_of(step)

    table("Capacitances (fF)", [
        ("storage unit", f"{mim(UNIT_SIDE):.2f}"),
        ("C_stor", f"{c_stor:.1f}"),
        ("C_dose", f"{c_dose:.2f}"),
        ("Cp_dose", f"{cp_dose:.2f}"),
        ("Cp_stor", f"{cp_stor:.1f}"),
        ("Cp_stor / C_stor", f"{cp_stor / c_stor:.4f}"),
        ("stor to vdd", f"{(OUT_GATES + 1) * to_vdd():.2f}"),
        ("Cp_dose / (C_dose + Cp_dose)", f"{cp_dose / (c_dose + cp_dose):.4f}"),
    ])

    # Balancing the parasitics would need Cp_stor = 50 Cp_dose, about 200 fF on stor that a
    # MIM corner does not move. The kit has that only as gate or junction capacitance, which
    # moves with the signal far beyond the 15 fF allowance, so the dosing unit is drawn
    # smaller instead and the MIM corner error below is accepted.
    corner_errors = {name: mim_corner_error(c_dose, cp_dose, c_stor, cp_stor,
                                            mim(DOSE_SIDE, name) / mim(DOSE_SIDE))
                     for name in ("high", "low")}
    balanced = {name: mim_corner_error(mim(UNIT_SIDE), cp_dose, c_stor, STORAGE_UNITS * cp_dose,
                                       mim(UNIT_SIDE, name) / mim(UNIT_SIDE))
                for name in ("high", "low")}
    table("Base", [
        ("step at typical (%)", f"{step:.4f}"),
        ("sensitivity on dose (%/fF)", f"{sensitivity_dose(c_dose, cp_dose, k_share):.3f}"),
        ("sensitivity on stor (%/fF)", f"{sensitivity_stor(c_stor, cp_stor):.4f}"),
        ("MIM high, smaller dosing unit (% of step)", f"{corner_errors['high']:+.3f}"),
        ("MIM low, smaller dosing unit (% of step)", f"{corner_errors['low']:+.3f}"),
        ("MIM high, balanced parasitics (% of step)", f"{balanced['high']:+.3f}"),
        ("dosing unit mismatch, 3 sigma (% of step)", f"{300 * math.hypot(mim_sigma(DOSE_SIDE), mim_sigma(UNIT_SIDE) / math.sqrt(STORAGE_UNITS)):.2f}"),
        ("Cp_dose +-0.45 fF (% of step)", f"{0.45 * sensitivity_dose(c_dose, cp_dose, k_share):.2f}"),
        ("k_share 0.2 fF (% of step)", f"{0.2 * sensitivity_dose(c_dose, cp_dose, k_share):.2f}"),
        ("Cp_stor +-15 fF (% of step)", f"{15 * sensitivity_stor(c_stor, cp_stor):.2f}"),
    ])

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
