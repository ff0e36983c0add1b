#!/usr/bin/env python3
"""Step extraction of the serial cell from a sampled storage ramp."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

# Parts of the range, in volts above vcm
PARTS = (("high", 0.200, math.inf), ("middle", 0.050, 0.200), ("low", 0.0, 0.050))
MIN_PART_SAMPLES = 5
MIN_SHARES = 20


class StepError(Exception):
    pass


def read_wave(path):
    """Time and value columns of an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise StepError(f"no waveform file {path}")
    times, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            times.append(float(fields[0]))
            values.append(float(fields[1]))
        except (IndexError, ValueError):
            raise StepError(f"{path}:{number}: cannot read '{line.strip()}'") from None
    if len(times) < 2:
        raise StepError(f"{path} holds no waveform")
    times, values = drop_repeated_times(np.array(times), np.array(values), path)
    return times, values


def drop_repeated_times(times, values, path):
    """Times that never go back, with a point repeated at one printed time kept once (the later).

    ngspice writes a breakpoint's two points at times that can print alike; a time that goes
    back is an error.
    """
    steps = np.diff(times)
    if np.any(steps < 0):
        raise StepError(f"{path}: time does not increase")
    keep = np.append(steps > 0, True)
    if keep.sum() < 2:
        raise StepError(f"{path} holds no waveform")
    return times[keep], values[keep]


def read_timing(path):
    """First share and cycle length, in seconds, from the bench's timing file."""
    path = Path(path)
    if not path.is_file():
        raise StepError(f"no timing file {path}")
    fields = path.read_text().split()
    try:
        start, cycle = float(fields[0]), float(fields[1])
    except (IndexError, ValueError):
        raise StepError(f"{path}: expected 'cycle_start_s cycle_s'") from None
    if cycle <= 0:
        raise StepError(f"{path}: cycle length {cycle} is not positive")
    return start, cycle


def sample(times, values, start, cycle, offset):
    """V(n): the storage voltage late in cycle n, after its n-th share."""
    last = int(math.floor((times[-1] - start - offset) / cycle))
    if last < 0:
        raise StepError("the waveform ends before the first share")
    instants = start + offset + cycle * np.arange(last + 1)
    return np.interp(instants, times, values)


def fit_recurrence(before, after):
    """Least-squares fit of V(n+1) = zeta V(n) + (1 - zeta) V*; returns (zeta, V*).

    This is the ramp V(n) = V* + A zeta^n written share by share, so it is
    linear in its two unknowns and each part of the range gets its own
    zeta without any assumption about the rest.
    """
    zeta, intercept = np.polyfit(before, after, 1)
    if not 0 < zeta < 1:
        raise StepError(f"fit gives zeta {zeta:.6f}, not a decaying ramp")
    return zeta, intercept / (1 - zeta)


def extract(ramp, parts=tuple(name for name, _, _ in PARTS)):
    """Step in percent of each named part of the range, V* and zeta of the whole ramp.

    Raises StepError on anything but a decaying ramp that crosses every named part.
    """
    ramp = np.asarray(ramp, dtype=float)
    if len(ramp) < MIN_SHARES:
        raise StepError(f"only {len(ramp)} shares, at least {MIN_SHARES} are needed")
    if not np.all(np.isfinite(ramp)):
        raise StepError("the ramp holds values that are not numbers")
    if np.any(np.diff(ramp) >= 0):
        raise StepError("the ramp does not decay at every share")
    before, after = ramp[:-1], ramp[1:]
    zeta, vstar = fit_recurrence(before, after)

    steps = {}
    for name, bottom, top in PARTS:
        if name not in parts:
            continue
        inside = (before >= bottom) & (before < top)
        if np.count_nonzero(inside) < MIN_PART_SAMPLES:
            raise StepError(f"the ramp has fewer than {MIN_PART_SAMPLES} shares in the {name} part "
                            f"({bottom * 1e3:g} to {top * 1e3:g} mV)")
        part_zeta, _ = fit_recurrence(before[inside], after[inside])
        steps[name] = 100 * (1 - part_zeta) / part_zeta
    return steps, vstar, zeta


def part_fits(ramp):
    """(zeta, V*) of each part of the range that the ramp crosses, for the channel model.

    A part with fewer than MIN_PART_SAMPLES shares is left out; a ramp that
    crosses none raises StepError.
    """
    ramp = np.asarray(ramp, dtype=float)
    if len(ramp) < MIN_SHARES or not np.all(np.isfinite(ramp)) or np.any(np.diff(ramp) >= 0):
        raise StepError("the ramp is too short or does not decay at every share")
    before, after = ramp[:-1], ramp[1:]
    fits = {}
    for name, bottom, top in PARTS:
        inside = (before >= bottom) & (before < top)
        if np.count_nonzero(inside) >= MIN_PART_SAMPLES:
            fits[name] = fit_recurrence(before[inside], after[inside])
    if not fits:
        raise StepError("the ramp crosses no part of the range")
    return fits


def read_ramp(wave, timing, offset=0.38e-6, floor=0.005):
    """V(n) share by share from a bench's waveform and timing files, down to floor volts."""
    times, values = read_wave(wave)
    start, cycle = read_timing(timing)
    ramp = sample(times, values, start, cycle, offset)
    return ramp[: np.argmax(ramp < floor)] if np.any(ramp < floor) else ramp


def main(argv=None):
    parser = argparse.ArgumentParser(description="Step (1-zeta)/zeta and V* of the serial cell")
    parser.add_argument("wave", help="wrdata file: time and stor - vcm")
    parser.add_argument("--timing", default="step.timing", help="file with 'cycle_start_s cycle_s'")
    parser.add_argument("--offset", type=float, default=0.38e-6,
                        help="sampling instant after each cycle start, s (late in the last pause)")
    parser.add_argument("--floor", type=float, default=0.005,
                        help="samples below this voltage are left out, V")
    parser.add_argument("--parts", nargs="+", choices=[name for name, _, _ in PARTS],
                        default=[name for name, _, _ in PARTS], help="parts of the range that the ramp must cross")
    arguments = parser.parse_args(argv)

    # SIGNOFF_DIR is the run folder when signoff calls us
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    wave = Path(arguments.wave)
    timing = Path(arguments.timing)
    wave = wave if wave.is_absolute() else folder / wave
    timing = timing if timing.is_absolute() else folder / timing
    try:
        ramp = read_ramp(wave, timing, arguments.offset, arguments.floor)
        steps, vstar, zeta = extract(ramp, arguments.parts)
        fits = part_fits(ramp)
    except StepError as error:
        print(f"step.py: {error}", file=sys.stderr)
        return 1

    for name in steps:
        print(f"step_pct = {steps[name]:.4f}")
        print(f"step_{name}_pct = {steps[name]:.4f}")
    print(f"vstar_mv = {vstar * 1e3:.4f}")
    # V* of each part's own fit. A code counts the shares from V0 down to the threshold, and a
    # residue V* near V moves it by V*/((1 - zeta) V^2) per volt of the ramp, so the low part's
    # V* is the one that moves codes.
    for name in steps:
        print(f"vstar_{name}_mv = {fits[name][1] * 1e3:.4f}")
    print(f"shares = {len(ramp)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
