"""Tests of the model's parameters from block figures, and of the model under the logic."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import channel_runs  # noqa: E402
import model_runs  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FITS = {"low": (0.98, 0.0), "middle": (0.981, 0.0001), "high": (0.982, -0.0002)}


# Held V0 of the stepped fronts less the quiet one at the upper level, V
STEPPED = {"m450": 0.0, "m150": 0.0, "m50": 0.05e-3, "m5": 0.4e-3, "m2": 0.3e-3, "p0": 0.1e-3, "p2": 0.0,
           "p95": -1.0e-3, "p98": -0.9e-3, "p100": -0.2e-3, "p102": 0.3e-3}


def front(gain=0.99, injection=0.3e-3, p50=-0.6e-3, p150=0.7e-3, curvature=0.0):
    ideal = {g: g * 0.4 * 25e3 for g in (2e-6, 5e-6, 50e-6)}
    figures = {"drive": 0.4, "transimpedance": 25e3, "held_qh": 0.0201}
    figures |= {f"held_q{g * 1e6:g}": gain * v + curvature * v * v + injection for g, v in ideal.items()}
    figures |= {f"held_{name}": 0.0201 + step for name, step in (STEPPED | {"p50": p50, "p150": p150}).items()}
    return figures


STROBE = {"threshold_mv": -0.3, "held_threshold_mv": 0.02, "out_charge_mv": -0.64,
          "error_rise_mv": -0.34, "error_fall_mv": 0.33}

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
    assert values["sample_curvature"] == pytest.approx(0.0, abs=1e-9)
    assert values["injection"] == pytest.approx(0.3e-3, abs=1e-9)
    assert values["offset"] == pytest.approx(0.02e-3)
    assert values["strobe_lag"] == pytest.approx(0.5)


@pytest.mark.parametrize("curvature", [0.02, -0.02])
def test_held_v0_on_a_parabola(curvature):
    values, _ = model_runs.parameters(front(gain=0.97, injection=0.1e-3, curvature=curvature), FITS, STROBE, count())
    assert values["sample_curvature"] == pytest.approx(curvature, rel=1e-6)
    assert values["sample_gain"] == pytest.approx(0.97, abs=1e-9)
    assert values["injection"] == pytest.approx(0.1e-3, abs=1e-9)


@pytest.mark.parametrize("change", [{"out_charge_mv": 0.0}, {"out_charge_mv": 0.64}, {"threshold_mv": -1.5}])
def test_a_lag_that_cannot_be_read_fails(change):
    with pytest.raises(model_runs.ModelError, match="lag"):
        model_runs.parameters(front(), FITS, {**STROBE, **change}, count())


def test_strobe_gain_follows_the_sign_of_the_edge():
    values, _ = model_runs.parameters(front(), FITS, STROBE, count())
    assert values["strobe_supply_gain"] == pytest.approx(-0.0067)
    swapped = {**STROBE, "error_rise_mv": 0.33, "error_fall_mv": -0.34}
    assert model_runs.parameters(front(), FITS, swapped, count())[0]["strobe_supply_gain"] == pytest.approx(0.0067)


def test_window_gains_by_time_and_sign():
    _, window = model_runs.parameters(front(), FITS, STROBE, count())
    gains = dict(window)
    assert gains[-950] == 0.0
    assert gains[-50] == pytest.approx(0.001)
    assert gains[-5] == pytest.approx(0.008)
    assert gains[-2] == pytest.approx(0.006)
    assert gains[0] == pytest.approx(0.002)
    assert gains[2] == 0.0
    assert gains[50] == pytest.approx(-0.012)
    assert gains[95] == pytest.approx(-0.020)
    assert gains[98] == pytest.approx(-0.018)
    # from the opening of out on, the part that the strobe adds back is taken out
    assert gains[100] == pytest.approx(-0.004 - 0.0067)
    assert gains[102] == pytest.approx(0.006 - 0.0067)
    assert gains[150] == gains[250] == pytest.approx(0.014 - 0.0067)
    times = [time for time, _ in window]
    assert times == sorted(set(times)) and times[-1] == 250


def test_front_deck_steps_at_the_window_times():
    deck = (ROOT / model_runs.FRONT_DECK).read_text()
    for name, time in model_runs.STEP_TIMES.items():
        found = re.search(rf"^v{name} v{name} 0 pwl\(0 {{low}} {{t_open(?: ([+-]) (\d+)n)?}} {{low}} "
                          rf"{{t_open [+-] (\d+)n}} {{top}}\)$", deck, re.MULTILINE)
        assert found, name
        sign, start, end = found.groups()
        start = 0 if start is None else int(start) * (-1 if sign == "-" else 1)
        assert start == time
        assert re.search(rf"^x{name} v{name} vss .* front gs=2e-6$", deck, re.MULTILINE), name
        assert f'echo "held_{name} = $&held_{name}"' in deck


def test_front_log_without_a_step_fails():
    log = "".join(f"{name} = {value}\n" for name, value in front().items() if name != "held_p98")
    assert model_runs.echoed(log + "held_p98 = 0.02\n", model_runs.FRONT_FIGURES)["held_p98"] == 0.02
    with pytest.raises(model_runs.ModelError, match="held_p98"):
        model_runs.echoed(log, model_runs.FRONT_FIGURES)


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


@pytest.mark.parametrize("text", ["transimpedence 25000\n", "recovery 0.7e-3\nrecovery_tau 0\n"])
def test_unknown_or_wild_parameter_fails(tmp_path, text):
    parameter_file = tmp_path / "bad.params"
    parameter_file.write_text(text)
    with pytest.raises(model_runs.ModelError):
        model_runs.run_model(ROOT, tmp_path, parameter_file, [(2e-6, 0, 0)])


def test_count_fit_recovers_a_known_cell():
    found = model_runs.count_fit(*count(), ZETA)
    assert found["vstar"] == pytest.approx(-0.4e-3, abs=1e-6)
    assert found["recovery"] == pytest.approx(6e-3 * 0.1, rel=1e-3)
    assert found["recovery_tau"] == pytest.approx(2200, rel=1e-3)
    assert found["settling"] == pytest.approx(0.15e-3, abs=1e-6)


def test_count_fit_follows_the_sign_of_the_coupling_and_of_vstar():
    found = model_runs.count_fit(*count(vstar=0.4e-3, coupling=-6e-3), ZETA)
    assert found["vstar"] == pytest.approx(0.4e-3, abs=1e-6)
    assert found["recovery"] == pytest.approx(-6e-3 * 0.1, rel=1e-3)


def test_count_fit_takes_the_low_part_from_the_count():
    fits = {**FITS, "low": (ZETA, -0.6e-3)}
    values, _ = model_runs.parameters(front(), fits, STROBE, count(vstar=-0.2e-3))
    assert values["zeta_low"] == ZETA
    assert values["vstar_low"] == pytest.approx(-0.2e-3, abs=1e-6)
    assert values["vstar_middle"] == FITS["middle"][1]
    assert values["recovery"] > 0 and values["settling"] > 0


@pytest.mark.parametrize("change", ["short", "nan", "rising", "supply_sags", "supply_flat", "unequal"])
def test_count_fit_fails_on_a_bad_count(change):
    held, ramp, supply, cycle = count()
    if change == "short":
        ramp, supply = ramp[:20], supply[:20]
    elif change == "nan":
        ramp[5] = float("nan")
    elif change == "rising":
        ramp = ramp[::-1]
    elif change == "supply_sags":
        supply = 2 * supply[0] - supply
    elif change == "supply_flat":
        supply = np.full_like(supply, 1.8)
    else:
        supply = supply[:-1]
    with pytest.raises(model_runs.ModelError):
        model_runs.count_fit(held, ramp, supply, cycle, ZETA)


def write_count(folder, rows):
    (folder / "count.timing").write_text("1.5e-6 4e-7\n")
    (folder / "count.dat").write_text("".join(f" {t:.10e} {v:.10e} {t:.10e} {s:.10e}\n" for t, v, s in rows))
    return folder / "count.dat", folder / "count.timing"


def test_read_count_samples_before_each_strobe(tmp_path):
    # stor falls by 1 mV a microsecond from 50 mV, vdd_sw rises by 10 mV a microsecond
    times = np.arange(0, 21e-6, 1e-8)
    wave, timing = write_count(tmp_path, [(t, 0.05 - 1e3 * t * 1e-3, 1.7 + 1e4 * t * 1e-3) for t in times])
    (held, held_supply), ramp, supply, cycle = model_runs.read_count(wave, timing)
    assert held == pytest.approx(0.05 - 1.49e-6 * 1e3 * 1e-3)
    assert held_supply == pytest.approx(1.7 + 1.49e-6 * 10)
    assert ramp[0] == pytest.approx(0.05 - 1.645e-6)
    assert ramp[1] - ramp[0] == pytest.approx(-0.4e-6)
    assert supply[1] - supply[0] == pytest.approx(4e-6)
    assert cycle == 4e-7


@pytest.mark.parametrize("text", ["", " 1.0e-9 0.05\n 2.0e-9 0.05\n", " 1.0e-9 0.05 1.0e-9 x\n 2.0e-9 0.05 2.0e-9 1.8\n"])
def test_read_count_fails_on_a_missing_or_garbled_wave(tmp_path, text):
    (tmp_path / "count.timing").write_text("1.5e-6 4e-7\n")
    (tmp_path / "count.dat").write_text(text)
    with pytest.raises(model_runs.ModelError):
        model_runs.read_count(tmp_path / "count.dat", tmp_path / "count.timing")
    with pytest.raises(model_runs.ModelError):
        model_runs.read_count(tmp_path / "none.dat", tmp_path / "count.timing")


def recurrence_code(conductance, recovery, tau, settling, curvature=0.0, lag=0.0, zeta=ZETA, threshold=0.016,
                    stepped=0.0):
    """The model's equations written out: shares 10 ns after the reading of V0 and every 400 ns, strobes 150 ns later."""
    recovered = lambda t: recovery * (1 - np.exp(-t / tau))
    sampled = conductance * 0.4 * 25e3
    previous = sampled + curvature * sampled ** 2 + stepped + recovered(10)
    value = zeta * previous
    fall = previous - value
    value += settling
    n, last, share_time = 0, recovered(10), 10
    while value + recovered(share_time + 150) - last + lag * fall > threshold and n < 223:
        share_time += 400
        previous = value + recovered(share_time) - last
        value = zeta * previous
        fall = previous - value
        last = recovered(share_time)
        n += 1
    return n


@pytest.mark.parametrize("recovery, settling", [(0.7e-3, 0.0), (-0.7e-3, 0.0), (0.0, 0.4e-3), (0.7e-3, 0.15e-3)])
def test_model_follows_the_recovery_and_the_settling(tmp_path, recovery, settling):
    parameter_file = tmp_path / "recovery.params"
    parameter_file.write_text(f"transimpedance 25000\nrecovery {recovery}\nrecovery_tau 2200\nsettling {settling}\n")
    siemens = (2e-6, 2.2e-6, 5e-6)
    codes = model_runs.run_model(ROOT, tmp_path, parameter_file, [(g, 0, 0) for g in siemens])
    assert codes == [recurrence_code(g, recovery, 2200, settling) for g in siemens]
    ideal = [channel_runs.ideal_code(g) for g in siemens]
    if recovery + settling > 0:
        assert codes[0] > ideal[0]
    else:
        assert codes[0] < ideal[0]


def test_model_holds_v0_on_its_parabola(tmp_path):
    parameter_file = tmp_path / "curved.params"
    parameter_file.write_text("transimpedance 25000\nsample_curvature 2.0\n")
    siemens = (2e-6, 5e-6)
    codes = model_runs.run_model(ROOT, tmp_path, parameter_file, [(g, 0, 0) for g in siemens])
    # 2 V^-1 puts 0.8 mV on 20 mV and 5 mV on 50 mV
    assert codes == [recurrence_code(g, 0.0, 2200, 0.0, curvature=2.0) for g in siemens] == [13, 62]


def test_model_strobes_a_lagging_stor(tmp_path):
    parameter_file = tmp_path / "lag.params"
    parameter_file.write_text("transimpedance 25000\nstrobe_lag 0.5\n")
    siemens = (2e-6, 2.1e-6, 5e-6)
    codes = model_runs.run_model(ROOT, tmp_path, parameter_file, [(g, 0, 0) for g in siemens])
    assert codes == [recurrence_code(g, 0.0, 2200, 0.0, lag=0.5) for g in siemens]
    # Half a share's drop at the threshold is half a code, so 13.73 ideal codes at 2.1 uS become
    # 14 and 11.27 at 2 uS stays 11
    assert codes[:2] == [channel_runs.ideal_code(2e-6), channel_runs.ideal_code(2.1e-6) + 1] == [11, 14]


# h(t) with its points on both sides of the openings of in (0 ns) and out (100 ns)
WINDOW = [(-950, 0.0), (-50, 0.0), (-5, 0.04), (2, -0.02), (50, -0.02), (95, 0.04), (98, 0.08), (150, -0.03),
          (250, -0.03)]


# The ripple's rising edges fall at phase - 950 ns from the opening of in and every 1000 ns, its
# falling ones 500 ns later. Phase 40 puts a rising edge 10 ns before out opens and phase 540 a
# falling one, 940 and 950 put rising edges 10 ns before and on the opening of in, and 50 one on
# the opening of out. Every other edge in the window falls where h is zero.
@pytest.mark.parametrize("phase, stepped", [
    (40, 0.05 * (-0.02 + 0.06 * 40 / 45)), (540, -0.05 * (-0.02 + 0.06 * 40 / 45)),
    (940, 0.05 * 0.04 * 40 / 45), (950, 0.05 * -0.02), (960, 0.05 * -0.02), (50, 0.05 * -0.03)])
def test_model_reads_the_window_within_the_openings(tmp_path, phase, stepped):
    parameter_file = tmp_path / "window.params"
    parameter_file.write_text("transimpedance 25000\n" + "".join(f"window {time} {gain}\n" for time, gain in WINDOW))
    codes = model_runs.run_model(ROOT, tmp_path, parameter_file, [(2e-6, 0, 0), (2e-6, 1, phase)])
    assert codes == [recurrence_code(2e-6, 0.0, 2200, 0.0), recurrence_code(2e-6, 0.0, 2200, 0.0, stepped=stepped)]


def test_window_known_shifts():
    # Each shift is several codes, so half or twice the step, or the wrong sign, reads otherwise
    codes = {stepped: recurrence_code(2e-6, 0.0, 2200, 0.0, stepped=stepped) for stepped in (0.0, 1.667e-3, -1.5e-3)}
    assert codes == {0.0: 11, 1.667e-3: 15, -1.5e-3: 7}


@pytest.mark.parametrize("table", ["window 0 0.01\nwindow -5 0.02\n", "window 0 0.01\nwindow 0 0.02\n",
                                   "window 0\n"])
def test_window_out_of_order_or_short_fails(tmp_path, table):
    parameter_file = tmp_path / "bad_window.params"
    parameter_file.write_text("transimpedance 25000\n" + table)
    with pytest.raises(model_runs.ModelError):
        model_runs.run_model(ROOT, tmp_path, parameter_file, [(2e-6, 0, 0)])


# At 1.7 uS the shares leave 16.67, 16.34, 16.02 and 15.71 mV at the strobes 500, 900, 1300 and 1700 ns
# after in opens. A rising edge from the opening of out on lifts the threshold by 1 mV at the first and
# third of them, so the first strobe ends the count. One 0.5 ns before out opens is in the held level
# instead, and the threshold falls by 1 mV at the second and fourth strobes, so four codes count.
@pytest.mark.parametrize("phase, code", [(50, 0), (50.5, 0), (49.5, 4)])
def test_strobe_term_takes_the_edges_from_the_opening_of_out_on(tmp_path, phase, code):
    parameter_file = tmp_path / "strobe.params"
    parameter_file.write_text("transimpedance 25000\nstrobe_supply_gain 0.02\n")
    codes = model_runs.run_model(ROOT, tmp_path, parameter_file, [(1.7e-6, 0, 0), (1.7e-6, 1, phase)])
    assert codes == [recurrence_code(1.7e-6, 0.0, 2200, 0.0), code]
