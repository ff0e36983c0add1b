#!/usr/bin/env python3
"""Datasheet plots of the model records: transfer curve with its conformance, and the ripple sweep."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import step  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


def read(path):
    if not path.is_file():
        raise SystemExit(f"model_plots.py: no {path}")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"model_plots.py: {path} is empty")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="folder with one run folder a corner")
    parser.add_argument("out", type=Path, help="folder for the PNGs")
    arguments = parser.parse_args()

    transfer = {corner: read(arguments.runs / corner / "transfer.csv") for corner in CORNERS}
    ripple = {corner: read(arguments.runs / corner / "ripple.csv") for corner in CORNERS}

    figure, (curve, error) = plt.subplots(2, 1, figsize=(6.4, 6.0), sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    for corner, rows in transfer.items():
        siemens = [float(row["conductance_us"]) for row in rows]
        codes = [int(row["code"]) for row in rows]
        distance = [int(row["code"]) - float(row["fit_code"]) for row in rows]
        curve.step(siemens, codes, where="post", label=corner)
        inside = [(g, d) for g, d in zip(siemens, distance) if 2 <= g <= 50]
        error.plot(*zip(*inside), marker=".", linestyle="none", label=corner)
    curve.set_xscale("log")
    curve.set_ylabel("code")
    curve.set_title("Model transfer curve, 200 points from 1 to 60 uS")
    curve.legend()
    curve.grid(True, which="both", alpha=0.3)
    error.axhline(3, color="grey", linestyle="--")
    error.axhline(-3, color="grey", linestyle="--")
    error.set_xlabel("skin conductance (uS)")
    error.set_ylabel("code - best-fit line")
    error.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.out / "model_transfer.png", dpi=90)

    figure, axes = plt.subplots(1, 2, figsize=(8.0, 3.4), sharey=True)
    for axis, siemens in zip(axes, ("2", "5")):
        for corner, rows in ripple.items():
            points = [(float(row["phase_ns"]), int(row["shift"])) for row in rows if row["conductance_us"] == siemens]
            axis.plot(*zip(*points), marker=".", label=corner)
        axis.axhline(1, color="grey", linestyle="--")
        axis.axhline(-1, color="grey", linestyle="--")
        axis.set_title(f"{siemens} uS")
        axis.set_xlabel("ripple rising edge after start is taken (ns)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("code shift")
    axes[0].legend()
    figure.suptitle("Model code shift, 50 mVpp 1 MHz supply ripple")
    figure.tight_layout()
    figure.savefig(arguments.out / "model_ripple.png", dpi=90)

    # Step over the range: each part's fit of V(n+1) = zeta V(n) + (1 - zeta) V*, as the step row reads it
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    for corner in CORNERS:
        folder = arguments.runs / corner
        try:
            ramp = step.read_ramp(folder / "step.dat", folder / "step.timing")
            fits = step.part_fits(ramp)
        except step.StepError as error:
            raise SystemExit(f"model_plots.py: {corner}: {error}") from None
        levels, steps = [], []
        for name, bottom, top in step.PARTS:
            if name in fits:
                zeta, _ = fits[name]
                ends = [max(bottom, ramp.min()), min(top, ramp.max())]
                levels += [1e3 * ends[0], 1e3 * ends[1], np.nan]
                steps += [100 * (1 - zeta) / zeta] * 2 + [np.nan]
        axis.plot(levels, steps, linewidth=2.5, label=corner)
    axis.axhline(1.94, color="grey", linestyle="--")
    axis.axhline(2.06, color="grey", linestyle="--")
    axis.set_xscale("log")
    axis.set_xticks([20, 50, 100, 200, 500], ["20", "50", "100", "200", "500"])
    axis.minorticks_off()
    axis.set_xlabel("stor - vcm (mV)")
    axis.set_ylabel("step (%)")
    axis.set_title("Step of the extracted cell, each part of the range")
    axis.legend(loc="center left")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.out / "step_range.png", dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
