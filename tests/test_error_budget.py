"""Checks of the error budget's equations."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import error_budget as budget  # noqa: E402


def test_ratio_of_fifty_to_fifty_one_is_two_percent():
    zeta = 50 / 51
    assert 100 * (1 - zeta) / zeta == pytest.approx(2.00, abs=1e-9)
    assert budget.step_pct(40, 0, 0, 2000, 0) == pytest.approx(2.00, abs=1e-9)
    assert budget.zeta_of(2.0) == pytest.approx(zeta)


def test_sensitivities_per_femtofarad():
    # 44 fF of dosing capacitance in all, 2.2 pF on stor
    assert budget.sensitivity_dose(40, 4, 0) == pytest.approx(2.3, abs=0.05)
    assert budget.sensitivity_stor(2000, 210) == pytest.approx(0.045, abs=0.001)


def test_sensitivity_matches_a_small_change():
    base = budget.step_pct(40, 4, 0, 2000, 210)
    moved = budget.step_pct(40, 5, 0, 2000, 210)
    assert 100 * (moved / base - 1) == pytest.approx(budget.sensitivity_dose(40, 4, 0), rel=1e-9)


def test_vstar_is_fifty_one_times_the_charge():
    capacitance = 2e-12
    charge = 9e-18
    step = charge / capacitance
    assert budget.vstar(charge, capacitance, 50 / 51) == pytest.approx(51 * step)


def test_balanced_parasitics_do_not_move_with_the_mim():
    assert budget.mim_corner_error(40, 4, 2000, 200, 1.115) == pytest.approx(0, abs=1e-9)
    assert abs(budget.mim_corner_error(36, 4, 2000, 20, 1.115)) > 0.5


def test_storage_unit_is_forty_femtofarads():
    assert budget.mim(budget.UNIT_SIDE) == pytest.approx(40, abs=0.1)
