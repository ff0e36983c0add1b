#!/usr/bin/env python3
"""Conformance of a logarithmic converter's codes to their best-fit line against ln G."""

import math

import numpy as np

MIN_POINTS = 3


class ConformanceError(Exception):
    pass


def fit(conductances, codes):
    """Least-squares line code = a + b ln G through the points.

    Returns (worst distance in codes, step in percent, intercept). The step is
    exp(1/b) - 1, the conductance ratio of one code. Raises ConformanceError on
    fewer than three points, unequal lengths, values that are not numbers,
    conductances that do not rise, or codes that fall as the conductance rises.
    """
    if len(conductances) != len(codes):
        raise ConformanceError(f"{len(conductances)} conductances against {len(codes)} codes")
    if len(codes) < MIN_POINTS:
        raise ConformanceError(f"{len(codes)} points, at least {MIN_POINTS} are needed")
    conductances = np.asarray(conductances, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if not (np.all(np.isfinite(conductances)) and np.all(np.isfinite(codes))):
        raise ConformanceError("a conductance or a code is not a number")
    if np.any(conductances <= 0):
        raise ConformanceError("a conductance is not positive")
    if np.any(np.diff(conductances) <= 0):
        raise ConformanceError("the conductances do not rise")

    slope, intercept = np.polyfit(np.log(conductances), codes, 1)
    if slope <= 0:
        raise ConformanceError(f"the codes fall as the conductance rises (slope {slope:.3g} a neper)")
    residuals = codes - (intercept + slope * np.log(conductances))
    return float(np.max(np.abs(residuals))), 100 * math.expm1(1 / slope), float(intercept)
