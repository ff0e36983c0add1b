"""Tests of the model's parameters from block figures, and of the model under the logic."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import channel_runs  # noqa: E402
import model_runs  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FITS = {"low": (0.98, 0.0), "middle": (0.981, 0.0001), "high": (0.982, -0.0002)}


def front(gain=0.99, injection=0.3e-3, p50=-0.6e-3, p150=0.7e-3):
    ideal = {g: g * 0.4 * 25e3 for g in (2e-6, 5e-6, 50e-6)}
    figures = {"drive": 0.4, "transimpedance": 25e3, "held_qh": 0.0201}
    figures |= {f"held_q{g * 1e6:g}": gain * v + injection for g, v in ideal.items()}
    figures |= {"held_m450": 0.0201, "held_m150": 0.0201, "held_m50": 0.0201 + 0.05e-3,
                "held_p50": 0.0201 + p50, "held_p150": 0.0201 + p150}
    return figures


STROBE = {"threshold_mv": -0.3, "error_rise_mv": -0.34, "error_fall_mv": 0.33}

ZETA = 50 / 51
CYCLE = 4e-7


def count(vstar=-0.4e-3, coupling=6e-3, dip=0.1, tau=2.2e-6, settling=0.15e-3, shares=48, held=0.045):
    """Count deck figures of a cell whose stor follows vdd_sw recovering as 1.8 - dip exp(-t / tau)."""
    hold_to_first = 0.16e-6
    supply = lambda t: 1.8 - dip * np.exp(-t / tau)
    times = hold_to_first + CYCLE * np.arange(shares)
    ramp = [ZETA * held + (1 - ZETA) * vstar + coupling * (supply(times[0]) - supply(0)) + settling]
    for before, after in zip(times[:-1], times[1:]):
        ramp.append(ZETA * ramp[-1] + (1 - ZETA) * vstar + coupling * (supply(after) - supply(before)))
    return (held, supply(0)), np.array(ramp), supply(times), CYCLE


def test_sampling_gain_and_injection():
    values, _ = model_runs.parameters(front(), FITS, STROBE, count())
    assert values["sample_gain"] == pytest.approx(0.99, abs=1e-9)
    assert values["injection"] == pytest.approx(0.3e-3, abs=1e-9)
    assert values["offset"] == pytest.approx(-0.3e-3)


def test_strobe_gain_follows_the_sign_of_the_edge():
    values, _ = model_runs.parameters(front(), FITS, STROBE, count())
    assert values["strobe_supply_gain"] == pytest.approx(-0.0067)
    swapped = {"threshold_mv": -0.3, "error_rise_mv": 0.33, "error_fall_mv": -0.34}
    assert model_runs.parameters(front(), FITS, swapped, count())[0]["strobe_supply_gain"] == pytest.approx(0.0067)


def test_window_gains_by_time_and_sign():
    _, window = model_runs.parameters(front(), FITS, STROBE, count())
    gains = dict(window)
    assert gains[-950] == 0.0 and gains[251] == 0.0
    assert gains[-50] == pytest.approx(0.001)
    assert gains[50] == pytest.approx(-0.012)
    # after out opens the part that the strobe adds back is taken out
    assert gains[150] == pytest.approx(0.014 - 0.0067)
    assert [time for time, _ in window] == sorted(time for time, _ in window)


def test_parts_fall_back_to_the_part_below():
    values, _ = model_runs.parameters(front(), {"low": (0.98, 0.001)}, STROBE, count())
    assert values["zeta_middle"] == values["zeta_high"] == 0.98
    with pytest.raises(model_runs.ModelError):
        model_runs.parameters(front(), {"high": (0.98, 0.0)}, STROBE, count())


def test_a_wild_sampling_gain_fails():
    with pytest.raises(model_runs.ModelError, match="gain"):
        model_runs.parameters(front(gain=2.0), FITS, STROBE, count())


def test_echoed_figures():
    log = "drive = 0.4\nheld_q2             =  2.0e-02\nheld_q2 = 0.02\n"
    assert model_runs.echoed(log, ["drive", "held_q2"]) == {"drive": 0.4, "held_q2": 0.02}


@pytest.mark.parametrize("log", ["drive = 0.4\n", "drive = 0.4\nheld_q2 = \n", "drive = 0.4\nheld_q2 = nan\n",
                                 "drive = 0.4\nheld_q2 = 1\nheld_q2 = 2\n", ""])
def test_missing_garbled_or_repeated_figures_fail(log):
    with pytest.raises(model_runs.ModelError):
        model_runs.echoed(log, ["drive", "held_q2"])


@pytest.mark.parametrize("model, transistors, worst", [({2e-6: 12, 5e-6: 57}, {2e-6: 11, 5e-6: 59}, 2),
                                                       ({2e-6: 9, 5e-6: 58}, {2e-6: 11, 5e-6: 57}, 2),
                                                       ({2e-6: 11, 5e-6: 57}, {2e-6: 11, 5e-6: 57}, 0)])
def test_agreement_takes_the_worst_in_either_order(model, transistors, worst):
    assert model_runs.agreement(model, transistors) == worst


def test_agreement_needs_the_same_conductances():
    with pytest.raises(model_runs.ModelError):
        model_runs.agreement({2e-6: 11}, {2e-6: 11, 5e-6: 57})
    with pytest.raises(model_runs.ModelError):
        model_runs.agreement({}, {})


def test_ideal_model_converts_like_the_ideal_converter(tmp_path):
    # The model with its default parameters under sas_ctrl, built by make rtl
    parameter_file = tmp_path / "ideal.params"
    parameter_file.write_text("transimpedance 25000\n")
    siemens = (2e-6, 5e-6, 20e-6, 50e-6)
    codes = model_runs.run_model(ROOT, tmp_path, parameter_file, [(g, 0, 0) for g in siemens])
    assert codes == [channel_runs.ideal_code(g) for g in siemens] == [11, 57, 127, 173]


def test_model_sees_a_lower_base(tmp_path):
    parameter_file = tmp_path / "lower.params"
    parameter_file.write_text("transimpedance 25000\nzeta_low 0.96\nzeta_middle 0.96\nzeta_high 0.96\n")
    codes = model_runs.run_model(ROOT, tmp_path, parameter_file, [(50e-6, 0, 0)])
    # ln(31.25) / ln(1/0.96) = 84.3, about half of 173
    assert codes == [84]


def test_unknown_parameter_fails(tmp_path):
    parameter_file = tmp_path / "bad.params"
    parameter_file.write_text("transimpedence 25000\n")
    with pytest.raises(model_runs.ModelError):
        model_runs.run_model(ROOT, tmp_path, parameter_file, [(2e-6, 0, 0)])
