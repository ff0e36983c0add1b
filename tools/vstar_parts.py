#!/usr/bin/env python3
"""Parts of the per-cycle charge on stor, each as its share of V*, from the vstar_parts bench."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from step import StepError, drop_repeated_times, fit_recurrence

# Instants within a cycle, in seconds after share closes
BEFORE_SHARE = -3e-9
BEFORE_SHARE_OPENS = 97e-9
EMPTY_EDGES = ((197e-9, 203e-9), (297e-9, 303e-9))
END_OF_CYCLE = 397e-9
SAMPLE = 380e-9
SKIPPED_CYCLES = 2
MIN_CYCLES = 20
HOLD_SETTLING = 1e-6


def read_waves(path):
    """Time, stor - vcm and dose - vcm from an ngspice wrdata file of two vectors."""
    path = Path(path)
    if not path.is_file():
        raise StepError(f"no waveform file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            time, stor, time_dose, dose = (float(field) for field in fields)
        except ValueError:
            raise StepError(f"{path}:{number}: cannot read '{line.strip()}'") from None
        if time != time_dose:
            raise StepError(f"{path}:{number}: the two vectors are on different times")
        rows.append((time, stor, dose))
    if len(rows) < 2:
        raise StepError(f"{path} holds no waveform")
    rows = np.array(rows)
    if not np.all(np.isfinite(rows)):
        raise StepError(f"{path} holds values that are not numbers")
    times, values = drop_repeated_times(rows[:, 0], rows[:, 1:], path)
    return times, values[:, 0], values[:, 1]


def read_timing(path):
    """First share, cycle length, number of cycles and hold after them, from the bench's timing file."""
    path = Path(path)
    if not path.is_file():
        raise StepError(f"no timing file {path}")
    fields = path.read_text().split()
    try:
        start, cycle, cycles, hold = float(fields[0]), float(fields[1]), int(fields[2]), float(fields[3])
    except (IndexError, ValueError):
        raise StepError(f"{path}: expected 'first_share_s cycle_s cycles hold_s'") from None
    if cycle <= 0 or hold <= HOLD_SETTLING or cycles - SKIPPED_CYCLES < MIN_CYCLES:
        raise StepError(f"{path}: cycle {cycle} s, {cycles} cycles and hold {hold} s do not make a run")
    return start, cycle, cycles, hold


class Run:
    """One run's waveforms, read at the same instant of every counted cycle."""

    def __init__(self, wave, timing):
        self.times, self.stor, self.dose = wave
        self.start, self.cycle, self.cycles, self.hold = timing
        hold_end = self.start + self.cycles * self.cycle + self.hold
        if self.times[0] > self.start or self.times[-1] < hold_end * (1 - 1e-6):
            raise StepError(f"the waveform runs from {self.times[0]:.3e} to {self.times[-1]:.3e} s, "
                            f"not over the cycles and the hold to {hold_end:.3e} s")
        self.starts = self.start + self.cycle * np.arange(SKIPPED_CYCLES, self.cycles)

    def stor_at(self, offset):
        return np.interp(self.starts + offset, self.times, self.stor)

    def dose_at(self, offset):
        return np.interp(self.starts + offset, self.times, self.dose)

    def fit(self):
        """(zeta, V*) of V(n) sampled late in each cycle, as the step bench samples it."""
        ramp = self.stor_at(SAMPLE)
        return fit_recurrence(ramp[:-1], ramp[1:])

    def leakage_slope(self):
        """Drift of stor in V/s over the hold, once the last cycle has settled."""
        hold_start = self.start + self.cycles * self.cycle
        inside = (self.times >= hold_start + HOLD_SETTLING) & (self.times <= hold_start + self.hold)
        if np.count_nonzero(inside) < 10:
            raise StepError("fewer than 10 points in the hold")
        return np.polyfit(self.times[inside], self.stor[inside], 1)[0]


def parts(strobed, quiet, stor_capacitance):
    """Every part of V* in volts, with the leakage in amperes and zeta of the strobed run.

    The share, empty and leakage parts come from the quiet run (strobe held low), the
    kickback is the strobed run's fitted V* less the quiet run's.
    """
    zeta, vstar = strobed.fit()
    quiet_zeta, quiet_vstar = quiet.fit()
    slope = strobed.leakage_slope()
    gain = 1 / (1 - quiet_zeta)

    # share: closing against plain charge sharing, then opening with the follower's settling
    before, pedestal = quiet.stor_at(BEFORE_SHARE), quiet.dose_at(BEFORE_SHARE)
    shared = quiet_zeta * before + (1 - quiet_zeta) * pedestal
    closing = quiet.stor_at(BEFORE_SHARE_OPENS) - shared - slope * (BEFORE_SHARE_OPENS - BEFORE_SHARE)

    # empty's two edges coupled onto stor, each over a short window
    empty_stor = np.zeros_like(before)
    for first, last in EMPTY_EDGES:
        empty_stor += quiet.stor_at(last) - quiet.stor_at(first) - slope * (last - first)
    edge_time = sum(last - first for first, last in EMPTY_EDGES)
    opening = (quiet.stor_at(END_OF_CYCLE) - quiet.stor_at(BEFORE_SHARE_OPENS) - empty_stor
               - slope * (END_OF_CYCLE - BEFORE_SHARE_OPENS - edge_time))

    # The last cycle's end is the hold's first instant, where no share closes
    result = {
        "share_close": gain * closing.mean(),
        "share_open": gain * opening.mean(),
        "empty": pedestal.mean(),
        "empty_stor": gain * empty_stor.mean(),
        "kickback": vstar - quiet_vstar,
        "leak": gain * slope * quiet.cycle,
    }
    result["share"] = result["share_close"] + result["share_open"]
    result["sum"] = sum(result[name] for name in ("share", "empty", "empty_stor", "kickback", "leak"))
    result["fit"] = vstar
    result["fit_quiet"] = quiet_vstar
    result["leak_current"] = slope * stor_capacitance
    result["zeta"] = zeta
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Parts of V* of the serial cell")
    parser.add_argument("strobed", help="wrdata file of stor - vcm and dose - vcm, latch strobed")
    parser.add_argument("quiet", help="the same with the strobe held low")
    parser.add_argument("--timing", default="parts.timing",
                        help="file with 'first_share_s cycle_s cycles hold_s'")
    parser.add_argument("--stor-capacitance", type=float, default=2.58e-12,
                        help="capacitance of stor for the leakage current, F (50 units and the fixed 590 fF)")
    arguments = parser.parse_args(argv)

    # SIGNOFF_DIR is the run folder when signoff calls us
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    def located(name):
        path = Path(name)
        return path if path.is_absolute() else folder / path

    try:
        timing = read_timing(located(arguments.timing))
        strobed = Run(read_waves(located(arguments.strobed)), timing)
        quiet = Run(read_waves(located(arguments.quiet)), timing)
        result = parts(strobed, quiet, arguments.stor_capacitance)
    except StepError as error:
        print(f"vstar_parts.py: {error}", file=sys.stderr)
        return 1

    for name in ("share", "share_close", "share_open", "empty", "empty_stor", "kickback", "leak", "sum",
                 "fit", "fit_quiet"):
        print(f"vstar_{name}_mv = {result[name] * 1e3:.4f}")
    print(f"leak_pa = {result['leak_current'] * 1e12:.3f}")
    print(f"step_pct = {100 * (1 - result['zeta']) / result['zeta']:.4f}")
    print(f"cycles = {len(strobed.starts)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
