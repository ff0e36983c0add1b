"""Tests of the conformance fit on codes with a known answer."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import conformance  # noqa: E402

SIEMENS = (2e-6, 5e-6, 10e-6, 20e-6, 50e-6)


def ideal_codes(base, siemens=SIEMENS):
    """An ideal logarithmic converter: floor(ln(G x 0.4 V x 25 kOhm / 16 mV) / ln(base))."""
    return [math.floor(math.log(g * 0.4 * 25e3 / 0.016) / math.log(base)) for g in siemens]


def test_ideal_converter_conforms_with_its_base():
    worst, step_pct, _ = conformance.fit(SIEMENS, ideal_codes(1.02))
    assert worst < 0.6
    assert step_pct == pytest.approx(2.0, abs=0.02)


def test_base_wrong_by_two_is_seen_in_the_step():
    _, step_pct, _ = conformance.fit(SIEMENS, ideal_codes(1.04))
    assert step_pct == pytest.approx(4.0, abs=0.05)


def test_reversed_codes_fail():
    with pytest.raises(conformance.ConformanceError, match="fall"):
        conformance.fit(SIEMENS, ideal_codes(1.02)[::-1])


def test_reversed_conductances_fail():
    with pytest.raises(conformance.ConformanceError, match="rise"):
        conformance.fit(SIEMENS[::-1], ideal_codes(1.02))


def test_a_bent_curve_is_measured():
    # Codes on a straight line in ln G but the 2 uS one 4 codes high: the least-squares
    # line takes more than half of it, and the rest is the worst distance
    codes = 11.27 + np.log(np.array(SIEMENS) / 2e-6) / math.log(1.02)
    exact = conformance.fit(SIEMENS, codes)[0]
    bent = codes.copy()
    bent[0] += 4
    x = np.log(SIEMENS)
    slope, intercept = np.polyfit(x, bent, 1)
    expected = np.max(np.abs(bent - intercept - slope * x))
    assert conformance.fit(SIEMENS, bent)[0] == pytest.approx(expected)
    assert exact < 1e-9
    assert 1.2 < expected < 2


# Conductances evenly spaced in ln G, so the two ends are placed alike about the centre
EVEN = tuple(2e-6 * 2 ** k for k in range(5))


@pytest.mark.parametrize("first, last", [(2.0, -1.0), (-1.0, 2.0), (-2.0, 1.0), (1.0, -2.0)])
def test_unequal_errors_give_the_same_worst_in_either_order(first, last):
    codes = 20 + 35 * np.log(np.array(EVEN) / EVEN[0])
    codes[0] += first
    codes[-1] += last
    reference = codes.copy()
    reference[0] += 2.0 - first
    reference[-1] += -1.0 - last
    assert conformance.fit(EVEN, codes)[0] == pytest.approx(conformance.fit(EVEN, reference)[0])


@pytest.mark.parametrize("siemens, codes", [((), ()), (SIEMENS[:2], (11, 57)), (SIEMENS, (11, 57, 92)),
                                            (SIEMENS, (11, 57, float("nan"), 127, 173)),
                                            ((2e-6, 0.0, 10e-6), (11, 57, 92))])
def test_truncated_empty_or_garbled_input_fails(siemens, codes):
    with pytest.raises(conformance.ConformanceError):
        conformance.fit(siemens, codes)
