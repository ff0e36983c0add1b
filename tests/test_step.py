"""Tests of the step extraction on ramps with a known answer."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import step  # noqa: E402

TOP = 0.56
FLOOR = 0.016


def ramp(zeta, vstar=0.0, top=TOP, floor=FLOOR):
    """V(n) = V* + A zeta^n from the top of the range down to the threshold."""
    values, n = [], 1
    while True:
        value = vstar + (top - vstar) * zeta ** n
        if value < floor:
            return np.array(values)
        values.append(value)
        n += 1


def two_part_ramp(step_high, step_low, corner=0.120):
    """A ramp whose step changes where it crosses corner volts."""
    values, value = [], TOP
    while value >= FLOOR:
        percent = step_high if value >= corner else step_low
        value = value / (1 + percent / 100)
        if value >= FLOOR:
            values.append(value)
    return np.array(values)


# Known base
def test_nominal_base_gives_two_percent():
    steps, vstar, zeta = step.extract(ramp(50 / 51))
    for value in steps.values():
        assert value == pytest.approx(2.0, abs=1e-3)
    assert vstar == pytest.approx(0.0, abs=1e-6)
    assert zeta == pytest.approx(50 / 51, abs=1e-6)


def test_residue_is_recovered():
    steps, vstar, _ = step.extract(ramp(50 / 51, vstar=0.5e-3))
    assert vstar == pytest.approx(0.5e-3, abs=2e-6)
    for value in steps.values():
        assert value == pytest.approx(2.0, abs=2e-3)


def test_negative_residue_is_recovered():
    _, vstar, _ = step.extract(ramp(50 / 51, vstar=-0.3e-3))
    assert vstar == pytest.approx(-0.3e-3, abs=2e-6)


def test_base_wrong_by_two_is_seen():
    # a dosing capacitor twice as large doubles the step: the row's 1.94 to 2.06 % must not hold
    steps, _, _ = step.extract(ramp(50 / 52))
    for value in steps.values():
        assert value == pytest.approx(4.0, abs=2e-3)
        assert not 1.94 <= value <= 2.06


def test_half_base_is_seen():
    steps, _, _ = step.extract(ramp(100 / 101))
    for value in steps.values():
        assert value == pytest.approx(1.0, abs=2e-3)


def test_reversed_ramp_fails():
    with pytest.raises(step.StepError):
        step.extract(ramp(50 / 51)[::-1])


# Unequal parts, both orders
def test_larger_step_at_the_top():
    steps, _, _ = step.extract(two_part_ramp(2.10, 1.90))
    assert steps["high"] == pytest.approx(2.10, abs=0.02)
    assert steps["low"] == pytest.approx(1.90, abs=0.02)


def test_larger_step_at_the_bottom():
    steps, _, _ = step.extract(two_part_ramp(1.90, 2.10))
    assert steps["high"] == pytest.approx(1.90, abs=0.02)
    assert steps["low"] == pytest.approx(2.10, abs=0.02)


# Missing and broken inputs
def test_empty_ramp_fails():
    with pytest.raises(step.StepError):
        step.extract(np.array([]))


def test_ramp_cut_above_the_low_part_fails():
    full = ramp(50 / 51)
    with pytest.raises(step.StepError):
        step.extract(full[full > 0.06])


def test_not_a_number_fails():
    values = ramp(50 / 51)
    values[40] = np.nan
    with pytest.raises(step.StepError):
        step.extract(values)


# Through the files a bench writes
def write_bench(folder, values, start=2.0e-6, cycle=0.4e-6):
    """A stepwise stor waveform: V(n) holds from 0.1 us after share n until the next share."""
    lines, level = [], TOP
    times = [0.0]
    lines.append(f"0 {level}")
    for n, value in enumerate(values):
        edge = start + n * cycle + 0.1e-6
        lines.append(f"{edge - 1e-9:.12e} {level:.9e}")
        lines.append(f"{edge:.12e} {value:.9e}")
        level = value
        times.append(edge)
    lines.append(f"{start + len(values) * cycle + 0.1e-6:.12e} {level:.9e}")
    (folder / "step.dat").write_text("\n".join(lines) + "\n")
    (folder / "step.timing").write_text(f"{start} {cycle}\n")


def test_files_give_the_step(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_bench(tmp_path, ramp(50 / 51, floor=0.001))
    assert step.main(["step.dat"]) == 0
    printed = capsys.readouterr().out.split("\n")
    values = [float(line.split("=")[1]) for line in printed if line.startswith("step_pct =")]
    assert len(values) == 3
    for value in values:
        assert value == pytest.approx(2.0, abs=1e-3)


def test_shifted_timing_is_seen(tmp_path, capsys, monkeypatch):
    # sampling before the share instead of after it: every sample is one share late at the top
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_bench(tmp_path, ramp(50 / 51, floor=0.001))
    (tmp_path / "step.timing").write_text("2.0e-6 0.8e-6\n")
    assert step.main(["step.dat"]) == 0
    printed = capsys.readouterr().out.split("\n")
    values = [float(line.split("=")[1]) for line in printed if line.startswith("step_pct =")]
    for value in values:
        assert value == pytest.approx(4.04, abs=0.01)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "step.timing").write_text("2.0e-6 0.4e-6\n")
    assert step.main(["step.dat"]) == 1


def test_empty_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "step.dat").write_text("")
    (tmp_path / "step.timing").write_text("2.0e-6 0.4e-6\n")
    assert step.main(["step.dat"]) == 1


def test_garbled_line_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_bench(tmp_path, ramp(50 / 51, floor=0.001))
    with open(tmp_path / "step.dat", "a") as file:
        file.write("1.0e-4 nan? x\n")
    assert step.main(["step.dat"]) == 1


def test_truncated_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_bench(tmp_path, ramp(50 / 51, floor=0.001))
    lines = (tmp_path / "step.dat").read_text().splitlines()
    (tmp_path / "step.dat").write_text("\n".join(lines[: len(lines) // 3]) + "\n")
    assert step.main(["step.dat"]) == 1


def test_missing_timing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_bench(tmp_path, ramp(50 / 51, floor=0.001))
    (tmp_path / "step.timing").unlink()
    assert step.main(["step.dat"]) == 1


# The high part alone, as the short bench runs it


def test_high_part_alone_gives_two_percent():
    short = ramp(50 / 51, floor=0.19)
    steps, _, _ = step.extract(short, ("high",))
    assert list(steps) == ["high"]
    assert steps["high"] == pytest.approx(2.0, abs=1e-6)


def test_high_part_alone_sees_a_wrong_base():
    steps, _, _ = step.extract(ramp(50 / 52, floor=0.19), ("high",))
    assert steps["high"] == pytest.approx(4.0, abs=1e-6)


def test_high_part_alone_fails_on_a_ramp_below_it():
    with pytest.raises(step.StepError):
        step.extract(ramp(50 / 51, top=0.19), ("high",))


# Fits by part for the channel model
def test_part_fits_give_each_part_its_own_base():
    fits = step.part_fits(two_part_ramp(1.96, 2.05, corner=0.120))
    assert 100 * (1 - fits["high"][0]) / fits["high"][0] == pytest.approx(1.96, abs=2e-3)
    assert 100 * (1 - fits["low"][0]) / fits["low"][0] == pytest.approx(2.05, abs=2e-3)


def test_part_fits_recover_the_residue_of_each_part():
    fits = step.part_fits(ramp(50 / 51, vstar=-0.8e-3))
    for zeta, vstar in fits.values():
        assert zeta == pytest.approx(50 / 51, abs=1e-6)
        assert vstar == pytest.approx(-0.8e-3, abs=5e-6)


def test_part_fits_leave_out_a_part_the_ramp_misses():
    fits = step.part_fits(ramp(50 / 51, top=0.150))
    assert set(fits) == {"middle", "low"}


@pytest.mark.parametrize("values", [[], [0.5, 0.4], list(ramp(50 / 51))[::-1],
                                    list(ramp(50 / 51)[:-1]) + [float("nan")]])
def test_part_fits_fail_on_short_rising_or_garbled_ramps(values):
    with pytest.raises(step.StepError):
        step.part_fits(values)


def test_read_ramp_samples_each_cycle_and_stops_at_the_floor(tmp_path):
    cycle, start = 400e-9, 1.5e-6
    times = np.arange(0, start + 60 * cycle, 10e-9)
    shares = np.floor((times - start) / cycle) + 1
    values = np.where(times < start, 0.1, 0.1 * (50 / 51) ** np.clip(shares, 0, None))
    (tmp_path / "wave.dat").write_text("".join(f"{t:.6e} {v:.9e}\n" for t, v in zip(times, values)))
    (tmp_path / "timing").write_text(f"{start} {cycle}\n")
    ramp_read = step.read_ramp(tmp_path / "wave.dat", tmp_path / "timing", floor=0.05)
    assert ramp_read[0] == pytest.approx(0.1 * 50 / 51, rel=1e-6)
    assert ramp_read[1] / ramp_read[0] == pytest.approx(50 / 51, rel=1e-6)
    # 0.1 V x (50/51)^35 is 50.003 mV, the last share above the floor
    assert ramp_read.min() >= 0.05 and len(ramp_read) == 35


def test_a_point_repeated_at_one_printed_time_is_read_once(tmp_path, capsys, monkeypatch):
    # ngspice can print a breakpoint's two points at the same time; the later one stands
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_bench(tmp_path, ramp(50 / 51, floor=0.001))
    lines = (tmp_path / "step.dat").read_text().splitlines()
    middle = len(lines) // 2
    time, value = lines[middle].split()
    lines.insert(middle, f"{time} {float(value) + 0.3}")
    (tmp_path / "step.dat").write_text("\n".join(lines) + "\n")
    times, values = step.read_wave(tmp_path / "step.dat")
    assert np.all(np.diff(times) > 0)
    assert values[times == float(time)][0] == pytest.approx(float(value))
    assert step.main(["step.dat"]) == 0
    printed = capsys.readouterr().out.split("\n")
    values = [float(line.split("=")[1]) for line in printed if line.startswith("step_pct =")]
    assert len(values) == 3 and all(value == pytest.approx(2.0, abs=1e-3) for value in values)


def test_time_going_back_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_bench(tmp_path, ramp(50 / 51, floor=0.001))
    lines = (tmp_path / "step.dat").read_text().splitlines()
    middle = len(lines) // 2
    lines[middle], lines[middle + 1] = lines[middle + 1], lines[middle]
    (tmp_path / "step.dat").write_text("\n".join(lines) + "\n")
    assert step.main(["step.dat"]) == 1


def test_a_file_of_one_repeated_time_fails(tmp_path):
    (tmp_path / "step.dat").write_text("1e-6 0.1\n1e-6 0.2\n1e-6 0.3\n")
    with pytest.raises(step.StepError):
        step.read_wave(tmp_path / "step.dat")


def residue_ramp(vstar_high, vstar_low, corner=0.200, zeta=50 / 51):
    """A ramp whose residue V* changes where it crosses corner volts."""
    values, value = [], TOP
    while True:
        vstar = vstar_high if value >= corner else vstar_low
        value = zeta * value + (1 - zeta) * vstar
        if value < FLOOR:
            return np.array(values)
        values.append(value)


@pytest.mark.parametrize("high, low", [(0.8e-3, -0.3e-3), (-0.3e-3, 0.8e-3)])
def test_files_give_the_residue_of_each_part(tmp_path, capsys, monkeypatch, high, low):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_bench(tmp_path, residue_ramp(high, low))
    assert step.main(["step.dat"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["vstar_high_mv"]) == pytest.approx(high * 1e3, abs=0.01)
    assert float(printed["vstar_low_mv"]) == pytest.approx(low * 1e3, abs=0.01)
    assert float(printed["vstar_middle_mv"]) == pytest.approx(low * 1e3, abs=0.05)
