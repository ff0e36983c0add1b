"""Tests of the V* parts on cell waveforms with known charges."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import vstar_parts  # noqa: E402
from step import StepError  # noqa: E402

START, CYCLE, CYCLES, HOLD = 1.5e-6, 0.4e-6, 40, 2e-6
ZETA = 50 / 51


def cell_waves(close=0.0, opening=0.0, pedestal=0.0, empty_stor=0.0, kick_rise=0.0, kick_fall=0.0,
               slope=0.0, top=0.008):
    """Stor and dose of an ideal cell plus the given steps in volts, at 1 ns points.

    Each step lands on the first point after its edge, and stor drifts by slope V/s between them.
    """
    times = np.arange(0, START + CYCLES * CYCLE + HOLD + 0.5e-9, 1e-9)
    stor, dose = np.empty_like(times), np.full_like(times, pedestal)
    steps = {0: "close", 100: opening, 150: kick_rise, 200: empty_stor / 2, 250: kick_fall, 300: empty_stor / 2}
    value = top
    for index, time in enumerate(times):
        cycle, offset = divmod(round((time - START) * 1e9), round(CYCLE * 1e9))
        if index:
            value += slope * (time - times[index - 1])
        if time > START and cycle < CYCLES and offset - 1 in steps:
            size = steps[offset - 1]
            value += ZETA * value + (1 - ZETA) * pedestal + close - value if size == "close" else size
        stor[index] = value
        if time > START and cycle < CYCLES:
            if 0 < offset <= 200:
                dose[index] = value
            elif 200 < offset <= 300:
                dose[index] = 0.0
    return times, stor, dose


def run(waves):
    return vstar_parts.Run(waves, (START, CYCLE, CYCLES, HOLD))


def expected_vstar(close=0.0, opening=0.0, pedestal=0.0, empty_stor=0.0, kick_rise=0.0, kick_fall=0.0,
                   slope=0.0):
    return pedestal + (close + opening + empty_stor + kick_rise + kick_fall + slope * CYCLE) / (1 - ZETA)


def parts_of(**steps):
    kick = {name: steps.pop(name) for name in ("kick_rise", "kick_fall") if name in steps}
    strobed = run(cell_waves(**steps, **kick))
    quiet = run(cell_waves(**steps))
    return vstar_parts.parts(strobed, quiet, 2.2e-12)


# Each part alone
def test_ideal_cell_has_no_parts():
    result = parts_of()
    for name in ("share", "empty", "empty_stor", "kickback", "leak", "sum", "fit"):
        assert result[name] == pytest.approx(0.0, abs=1e-7)
    assert result["zeta"] == pytest.approx(ZETA, abs=1e-6)


def test_pedestal_on_dose_moves_vstar_by_itself():
    result = parts_of(pedestal=-3e-3)
    assert result["empty"] == pytest.approx(-3e-3, abs=1e-7)
    assert result["fit"] == pytest.approx(-3e-3, abs=2e-6)
    assert result["share"] == pytest.approx(0.0, abs=1e-6)


def test_share_opening_is_multiplied_by_51():
    result = parts_of(opening=-4e-6)
    assert result["share_open"] == pytest.approx(-4e-6 * 51, rel=1e-3)
    assert result["share_close"] == pytest.approx(0.0, abs=1e-7)
    assert result["fit"] == pytest.approx(expected_vstar(opening=-4e-6), rel=1e-3)


def test_share_closing_is_told_from_opening():
    result = parts_of(close=6e-6, opening=-2e-6)
    assert result["share_close"] == pytest.approx(6e-6 * 51, rel=1e-3)
    assert result["share_open"] == pytest.approx(-2e-6 * 51, rel=1e-3)
    assert result["share"] == pytest.approx(4e-6 * 51, rel=1e-3)


def test_empty_edges_on_stor():
    result = parts_of(empty_stor=3e-6)
    assert result["empty_stor"] == pytest.approx(3e-6 * 51, rel=1e-3)
    assert result["share"] == pytest.approx(0.0, abs=1e-7)


def test_kickback_is_the_net_of_both_strobe_edges():
    result = parts_of(kick_rise=-500e-6, kick_fall=502e-6)
    assert result["kickback"] == pytest.approx(2e-6 * 51, rel=2e-3)
    assert result["fit_quiet"] == pytest.approx(0.0, abs=1e-7)


def test_leakage_current_and_its_part():
    # -0.5 pA on 2.2 pF
    slope = -0.5e-12 / 2.2e-12
    result = parts_of(slope=slope)
    assert result["leak_current"] == pytest.approx(-0.5e-12, rel=1e-3)
    assert result["leak"] == pytest.approx(slope * CYCLE * 51, rel=1e-3)
    assert result["share"] == pytest.approx(0.0, abs=5e-7)


# Sum against fit, both signs
@pytest.mark.parametrize("sign", [1, -1])
def test_sum_matches_fit(sign):
    steps = dict(close=sign * 5e-6, opening=sign * -3e-6, pedestal=sign * 1e-3, empty_stor=sign * 1e-6,
                 kick_rise=sign * 2e-6, kick_fall=sign * -1e-6, slope=sign * 0.2)
    result = parts_of(**steps)
    assert result["sum"] == pytest.approx(expected_vstar(**steps), rel=2e-3)
    assert result["fit"] == pytest.approx(result["sum"], rel=2e-3)
    assert np.sign(result["sum"]) == sign


def test_larger_part_in_either_order():
    first = parts_of(opening=-4e-6, empty_stor=1e-6)
    second = parts_of(opening=-1e-6, empty_stor=4e-6)
    assert first["share"] == pytest.approx(second["empty_stor"] * -1, rel=1e-3)
    assert first["empty_stor"] == pytest.approx(second["share"] * -1, rel=1e-3)


# Missing and broken inputs
def write_files(folder, waves, timing=f"{START} {CYCLE} {CYCLES} {HOLD}\n"):
    times, stor, dose = waves
    for name in ("parts.dat", "parts_quiet.dat"):
        (folder / name).write_text("".join(f"{t:.12e} {s:.12e} {t:.12e} {d:.12e}\n"
                                           for t, s, d in zip(times, stor, dose)))
    (folder / "parts.timing").write_text(timing)


def test_files_give_the_parts(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_files(tmp_path, cell_waves(pedestal=-2e-3, opening=1e-6))
    assert vstar_parts.main(["parts.dat", "parts_quiet.dat"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vstar_empty_mv"]) == pytest.approx(-2.0, abs=1e-3)
    assert float(printed["vstar_share_mv"]) == pytest.approx(0.051, abs=1e-3)
    assert float(printed["vstar_sum_mv"]) == pytest.approx(-1.949, abs=2e-3)
    assert float(printed["step_pct"]) == pytest.approx(2.0, abs=1e-3)


def test_missing_quiet_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_files(tmp_path, cell_waves())
    (tmp_path / "parts_quiet.dat").unlink()
    assert vstar_parts.main(["parts.dat", "parts_quiet.dat"]) == 1


def test_missing_timing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_files(tmp_path, cell_waves())
    (tmp_path / "parts.timing").unlink()
    assert vstar_parts.main(["parts.dat", "parts_quiet.dat"]) == 1


def test_garbled_line_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_files(tmp_path, cell_waves())
    with open(tmp_path / "parts.dat", "a") as file:
        file.write("3.0e-5 0.001 x\n")
    assert vstar_parts.main(["parts.dat", "parts_quiet.dat"]) == 1


def test_single_vector_file_fails(tmp_path):
    (tmp_path / "wave.dat").write_text("0 0.001\n1e-9 0.001\n")
    with pytest.raises(StepError):
        vstar_parts.read_waves(tmp_path / "wave.dat")


def test_run_cut_before_the_hold_ends_fails():
    times, stor, dose = cell_waves()
    keep = times < START + CYCLES * CYCLE + HOLD / 2
    with pytest.raises(StepError):
        run((times[keep], stor[keep], dose[keep]))


def test_timing_with_too_few_cycles_fails(tmp_path):
    (tmp_path / "parts.timing").write_text(f"{START} {CYCLE} 10 {HOLD}\n")
    with pytest.raises(StepError):
        vstar_parts.read_timing(tmp_path / "parts.timing")


def test_rising_ramp_fails():
    times, stor, dose = cell_waves()
    rising = np.linspace(0.0, 0.01, len(times))
    with pytest.raises(StepError):
        vstar_parts.parts(run((times, rising, dose)), run((times, stor, dose)), 2.2e-12)


def test_a_point_repeated_at_one_printed_time_is_read_once(tmp_path):
    (tmp_path / "wave.dat").write_text("0 0.001 0 0.002\n1e-9 0.004 1e-9 0.005\n1e-9 0.003 1e-9 0.006\n"
                                       "2e-9 0.001 2e-9 0.002\n")
    times, stor, dose = vstar_parts.read_waves(tmp_path / "wave.dat")
    assert list(times) == [0, 1e-9, 2e-9]
    assert stor[1] == 0.003 and dose[1] == 0.006


def test_time_going_back_fails(tmp_path):
    (tmp_path / "wave.dat").write_text("0 0.001 0 0.002\n2e-9 0.004 2e-9 0.005\n1e-9 0.003 1e-9 0.006\n")
    with pytest.raises(StepError):
        vstar_parts.read_waves(tmp_path / "wave.dat")
