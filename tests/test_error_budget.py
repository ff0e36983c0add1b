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


MEASURED = {"ss_cold": 1.9414, "tt": 1.9957, "ff_hot": 2.0590}  # step_high of signoff run signoff/sas_core.toml, extracted core


def drawn_core_steps():
    return budget.corner_steps(4.31, 3.74, 200.0, 13.4)


def test_storage_unit_at_each_corner():
    assert budget.mim(4.31, "tt") == pytest.approx(2.00 * 4.46 ** 2)
    assert budget.mim(4.31, "ss_cold") == pytest.approx(2.23 * 4.555 ** 2)
    assert budget.mim(4.31, "ff_hot") == pytest.approx(1.78 * 4.365 ** 2)


def test_unknown_corner_fails():
    with pytest.raises(KeyError):
        budget.mim(4.31, "typical")


def test_drawn_core_matches_the_extracted_runs():
    steps = drawn_core_steps()
    for corner, measured in MEASURED.items():
        assert steps[corner] == pytest.approx(measured, abs=0.002)
    assert budget.spread(4.31, 3.74, 200.0, 13.4) == pytest.approx(2.0590 - 1.9414, abs=0.002)


@pytest.mark.parametrize("mutation", ["swap", "offset x2", "offset /2", "density x2", "density /2"])
def test_wrong_mim_model_misses_the_runs(monkeypatch, mutation):
    corners = {name: dict(model) for name, model in budget.MIM_CORNERS.items()}
    if mutation == "swap":
        corners["high"], corners["low"] = corners["low"], corners["high"]
    else:
        key = "offset" if mutation.startswith("offset") else "density"
        scale = 2 if mutation.endswith("x2") else 0.5
        for model in corners.values():
            model[key] *= scale
    monkeypatch.setattr(budget, "MIM_CORNERS", corners)
    steps = drawn_core_steps()
    assert max(abs(steps[corner] - measured) for corner, measured in MEASURED.items()) > 0.002


def test_balanced_fixed_capacitance_does_not_move_with_the_mim():
    assert budget.balanced_stor(13.4) == pytest.approx(670)
    steps = budget.corner_steps(4.31, 4.31, budget.balanced_stor(13.4), 13.4)
    assert all(step == pytest.approx(2.0, abs=1e-9) for step in steps.values())
    assert budget.spread(4.31, 4.31, 200.0, 13.4) > 0.05


def test_dosing_side_centres_tt_on_the_grid():
    side = budget.centred_dose_side(4.31, 200.0, 7.0)
    assert side == pytest.approx(4.14)
    assert budget.corner_step("tt", 4.31, side, 200.0, 7.0) == pytest.approx(2.0, abs=0.002)
    assert budget.spread(4.31, side, 200.0, 7.0) == pytest.approx(0.037, abs=0.001)


def test_dosing_side_picks_the_nearer_grid_point():
    lower = budget.corner_step("tt", 4.31, 4.135, 200.0, 7.0)
    upper = budget.corner_step("tt", 4.31, 4.14, 200.0, 7.0)
    assert budget.centred_dose_side(4.31, 200.0, 7.0, target=lower + 0.0005) == pytest.approx(4.135)
    assert budget.centred_dose_side(4.31, 200.0, 7.0, target=upper - 0.0005) == pytest.approx(4.14)


def test_dosing_side_fails_when_dose_alone_is_too_large():
    with pytest.raises(ValueError):
        budget.centred_dose_side(4.31, 200.0, 60.0)


def test_step_changes_per_femtofarad_and_grid_step():
    total = 50 * 2.00 * 4.46 ** 2 + 200.0
    change = budget.sensitivities(4.31, 3.74, 200.0, 13.4)
    assert change["dose"] == pytest.approx(100 / total)
    assert change["stor"] == pytest.approx(-drawn_core_steps()["tt"] / total, rel=1e-3)
    assert change["side"] == pytest.approx(100 * 2.00 * 2 * 3.89 * 0.005 / total, rel=1e-2)


def test_mismatch_of_fifty_and_one_units():
    bare = budget.mismatch_3sigma(4.31, 4.31, 0.0, 0.0)
    assert bare == pytest.approx(300 * 0.0047 / 4.46 * (1 + 1 / 50) ** 0.5)
    assert budget.mismatch_3sigma(4.31, 4.31, 670.0, 13.4) < bare


# step_high of the CI run of 91e150a (signoff/sas_core.toml and the sasskinlog step bench), extracted core
MEASURED_NOW = {"ss_cold": 1.981, "tt": 1.983, "ff_hot": 1.989}


def test_present_drawing_matches_the_extracted_runs():
    steps = budget.corner_steps(budget.UNIT_SIDE, budget.DOSE_SIDE, budget.FIXED_STOR, budget.FIXED_DOSE)
    for corner, measured in MEASURED_NOW.items():
        assert steps[corner] == pytest.approx(measured, abs=0.003)
    assert budget.spread(budget.UNIT_SIDE, budget.DOSE_SIDE, budget.FIXED_STOR, budget.FIXED_DOSE) < 0.06


def test_first_drawing_constants_are_the_runs_above():
    assert (budget.FIRST_DOSE_SIDE, budget.FIRST_FIXED_STOR, budget.FIRST_FIXED_DOSE) == (3.74, 200.0, 13.4)
