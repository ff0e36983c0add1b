import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import channel_runs  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def test_ideal_codes():
    # 11.27, 57.54 and 173.8 before rounding down
    assert [channel_runs.ideal_code(g) for g in (2e-6, 5e-6, 50e-6)] == [11, 57, 173]


def test_conversion_figures():
    figures = channel_runs.figures("conversion", {"2": 12, "5": 57, "50": 171})
    assert figures == {"span_2_5": 45, "span_5_50": 114, "code_error": 2}


@pytest.mark.parametrize("codes, worst", [({"2": 14, "5": 56, "50": 173}, 3), ({"2": 10, "5": 61, "50": 173}, 4)])
def test_code_error_takes_the_worst_in_either_order(codes, worst):
    assert channel_runs.figures("conversion", codes)["code_error"] == worst


def test_span_is_five_minus_two_not_reversed():
    assert channel_runs.figures("span_offset", {"2": 3, "5": 47})["span_2_5_offset"] == 44


def ripple_codes(bench, shifts_2=(), shifts_5=()):
    codes = {name: (11 if name.startswith(("r2", "q2")) else 57) for name in channel_runs.RUNS[bench]}
    for name, shift in shifts_2:
        codes[f"r2_{name}"] += shift
    for name, shift in shifts_5:
        codes[f"r5_{name}"] += shift
    return codes


@pytest.mark.parametrize("shifts_2, shifts_5, worst", [
    ([("4", 2)], [("4", -1)], 2), ([("9", 1)], [("9", -3)], 3), ([], [], 0), ([("0", -2)], [("9", 1)], 2)])
def test_ripple_shift_is_the_worst_of_both_sizes(shifts_2, shifts_5, worst):
    figures = channel_runs.figures("ripple", ripple_codes("ripple", shifts_2, shifts_5))
    assert figures["code_shift"] == worst
    assert figures["code_shift_2"] == max([abs(shift) for _, shift in shifts_2], default=0)
    assert figures["code_shift_5"] == max([abs(shift) for _, shift in shifts_5], default=0)


@pytest.mark.parametrize("shifts_2, shifts_5, worst", [
    ([("e0", -5), ("e3", 1)], [], 5), ([("e3", 1), ("e0", -5)], [], 5), ([("e7", 2)], [("e9", -3)], 3),
    ([("e9", -1)], [("e0", 2)], 2)])
def test_early_ripple_shift_is_the_worst_of_both_sizes(shifts_2, shifts_5, worst):
    assert channel_runs.figures("ripple_early", ripple_codes("ripple_early", shifts_2, shifts_5))["code_shift"] == worst


@pytest.mark.parametrize("shifts_2, worst", [([("f0", -4), ("f5", 3)], 4), ([("f5", 3), ("f0", -4)], 4), ([], 0)])
def test_falling_ripple_shift_has_no_5_uS_figure(shifts_2, worst):
    figures = channel_runs.figures("ripple_falling", ripple_codes("ripple_falling", shifts_2))
    assert figures == {"code_shift_2": worst, "code_shift": worst}


def test_ripple_delays_put_edges_on_and_before_falling_clock_edges():
    assert channel_runs.RUNS["ripple"]["r2_3"]["delay"] == 3
    assert channel_runs.RUNS["ripple_falling"]["r2_f3"]["delay"] == 3.5
    assert channel_runs.RUNS["ripple_early"]["r2_e3"]["delay"] == 3.45
    assert channel_runs.RUNS["ripple_early"]["r5_e9"] == {"g": 5e-6, "ripple": 1, "delay": 9.45}
    assert channel_runs.RUNS["ripple"]["r5_9"] == {"g": 5e-6, "ripple": 1, "delay": 9}
    for bench in ("ripple", "ripple_falling", "ripple_early"):
        assert len([name for name in channel_runs.RUNS[bench] if name.startswith("r2_")]) == 10


def test_ripple_without_an_early_run_fails():
    codes = ripple_codes("ripple_early")
    del codes["r2_e5"]
    with pytest.raises(ValueError, match="r2_e5"):
        channel_runs.figures("ripple_early", codes)


def test_missing_code_fails():
    with pytest.raises(ValueError, match="no code for 50"):
        channel_runs.figures("conversion", {"2": 11, "5": 57})


@pytest.mark.parametrize("log", ["", "code = \n", "code = 12.5\n", "code = 300\n", "code = 12\ncode = 13\n",
                                 "error: the conversion did not end within 100 us\n"])
def test_garbled_or_missing_code_fails(log):
    with pytest.raises(ValueError):
        channel_runs.read_code(log)


def test_code_is_read():
    assert channel_runs.read_code("No. of Data Rows : 12\ncode = 5.700000e+01\n") == 57


def test_deck_sets_the_run_values():
    text = channel_runs.deck(ROOT, "HEADER", "NETLIST", "/kit", {"g": 2e-6, "dvth": 2.7e-3})
    assert ".param g=2e-06 dvth=0.0027 ripple=0 delay=0" in text
    assert text.index(".include HEADER") < text.index(".param g=")
    assert "$ROOT" not in text


def test_deck_reaches_the_project_through_a_lowercase_link():
    # ngspice lowercases d_cosim's path, so a project under /tmp/Work would not be found
    text = channel_runs.deck(ROOT, "HEADER", "NETLIST", "/kit", {})
    sim_args = [line for line in text.splitlines() if "sim_args" in line]
    assert sim_args and all(f'"{channel_runs.LINK}/' in line for line in sim_args)
    assert channel_runs.LINK == channel_runs.LINK.lower()


def test_deck_refuses_an_unknown_parameter():
    with pytest.raises(ValueError, match="no parameter"):
        channel_runs.deck(ROOT, "HEADER", "NETLIST", "/kit", {"gain": 2})


def channel_run(code=56, conversion_us=23.95, idd_channel_ua=60.0):
    return {"code": code, "conversion_us": conversion_us, "sensor_ua": 2.0, "idd_channel_ua": idd_channel_ua}


def logic_run(code=4, front=0.6, cycle=0.2):
    return {"code": code, "charge_front_pc": front, "charge_cycle_pc": cycle}


def test_supply_current_adds_the_logic_charge_over_the_conversion():
    # 0.6 pC + 57 x 0.2 pC = 12 pC over 23.95 us
    figures = channel_runs.supply_current(channel_run(), logic_run())
    assert figures["idd_logic_ua"] == pytest.approx(12 / 23.95)
    assert figures["idd_ua"] == pytest.approx(60 + 12 / 23.95)
    assert figures["sensor_ua"] == 2.0


def test_supply_current_counts_cycles_from_the_code():
    # 0.5 + 13 + 4 x 20 + 2 clocks, and 21 cycles of charge
    short = channel_runs.supply_current(channel_run(code=20, conversion_us=9.55), logic_run(front=0.0013, cycle=1.0))
    assert short["idd_logic_ua"] == pytest.approx(21.0013 / 9.55)


@pytest.mark.parametrize("conversion_us", [12.0, 47.9, 23.9 - 0.5, 23.95 + 0.4, 24.0 + 0.5])
def test_conversion_time_against_the_code_fails(conversion_us):
    # 0.5 + 13 + 4 x 56 + 2 clocks is 23.95 us
    with pytest.raises(ValueError, match="conversion took"):
        channel_runs.supply_current(channel_run(conversion_us=conversion_us), logic_run())


def test_logic_that_lost_its_state_fails():
    with pytest.raises(ValueError, match="gate-level logic returned code 0"):
        channel_runs.supply_current(channel_run(), logic_run(code=0))


@pytest.mark.parametrize("front, cycle", [(0.0, 0.2), (0.6, -0.2)])
def test_logic_without_charge_fails(front, cycle):
    with pytest.raises(ValueError, match="no charge"):
        channel_runs.supply_current(channel_run(), logic_run(front=front, cycle=cycle))


@pytest.mark.parametrize("log", ["code = 56\nconversion_us = 24.2\nsensor_ua = 2\n",
                                 "code = 56\nconversion_us = 24.2\nsensor_ua = 2\nidd_channel_ua = nan\n",
                                 "code = 56\nconversion_us = 24.2\nsensor_ua = 2\nidd_channel_ua = failed\n"])
def test_missing_or_garbled_channel_current_fails(log):
    with pytest.raises(ValueError, match="idd_channel_ua"):
        channel_runs.channel_figures(log)


def test_channel_current_is_read():
    log = "code = 5.6e+01\nconversion_us = 2.42e+01\nsensor_ua = 1.98\nidd_channel_ua = 6.1e+01\n"
    assert channel_runs.channel_figures(log) == {"code": 56, "conversion_us": 24.2, "sensor_ua": 1.98,
                                                 "idd_channel_ua": 61.0}


def test_logic_deck_has_the_gates_ahead_of_it():
    text = channel_runs.logic_deck(ROOT, "HEADER", "/kit")
    assert text.index(".include HEADER") < text.index("sas_ctrl_gates.spice") < text.index("xlogic")


def test_over_range_reads_its_own_code():
    assert channel_runs.figures("over_range", {"over": 255}) == {"code": 255}
    assert channel_runs.figures("over_range", {"over": 190}) == {"code": 190}


def test_powerup_shift_against_the_quiet_code():
    codes = {"p5_1": 60, "p5_3": 56, "p5_20": 57, "q5": 57}
    assert channel_runs.figures("powerup", codes) == {"powerup_shift_1": 3, "powerup_shift_3": 1,
                                                      "powerup_shift_20": 0}


def test_powerup_without_its_quiet_run_fails():
    with pytest.raises(ValueError, match="no code for q5"):
        channel_runs.figures("powerup", {"p5_1": 57, "p5_3": 57, "p5_20": 57})


class FakeNgspice:
    """Stands in for ngspice: writes wave.dat into the run folder and prints a code."""

    def __init__(self, fail_first=False):
        self.calls = 0
        self.fail_first = fail_first

    def __call__(self, args, cwd, capture_output, text):
        self.calls += 1
        Path(cwd, "wave.dat").write_text(f"run {self.calls}\n")
        failed = self.fail_first and self.calls == 1
        return type("Result", (), {"returncode": 1 if failed else 0, "stdout": f"code = {self.calls}\n",
                                   "stderr": ""})()


def run_folder(base, name, header_lines):
    folder = base / name
    folder.mkdir()
    (folder / "header.spice").write_text("\n".join(header_lines) + "\n")
    return folder, f"* deck\n.include {folder / 'header.spice'}\nr1 a 0 1k\n.end\n"


@pytest.fixture
def store(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    fake = FakeNgspice()
    monkeypatch.setattr(channel_runs.subprocess, "run", fake)
    return tmp_path, fake


def test_identical_run_in_another_bench_is_copied(store):
    base, fake = store
    first, first_text = run_folder(base, "conversion", ["* cells of bench conversion", ".temp 27"])
    second, second_text = run_folder(base, "ripple", ["* cells of bench ripple", ".temp 27"])
    assert channel_runs.simulate(first, "conversion", "2", first_text) == "code = 1\n"
    assert channel_runs.simulate(second, "ripple", "q2", second_text) == "code = 1\n"
    assert fake.calls == 1
    assert (second / "wave.dat").read_text() == "run 1\n"
    assert (second / "ripple_q2.log").read_text() == "code = 1\n"
    assert "conversion_2.sp" in (second / "ripple_q2.copied").read_text()


def test_run_with_other_included_values_is_simulated(store):
    base, fake = store
    first, first_text = run_folder(base, "conversion", [".temp 27"])
    second, second_text = run_folder(base, "ripple", [".temp -20"])
    channel_runs.simulate(first, "conversion", "2", first_text)
    assert channel_runs.simulate(second, "ripple", "q2", second_text) == "code = 2\n"
    assert fake.calls == 2
    assert not (second / "ripple_q2.copied").exists()


def test_run_with_other_deck_lines_is_simulated(store):
    base, fake = store
    folder, text = run_folder(base, "conversion", [".temp 27"])
    channel_runs.simulate(folder, "conversion", "2", text)
    channel_runs.simulate(folder, "conversion", "5", text.replace("1k", "2k"))
    assert fake.calls == 2


def test_failed_run_is_not_kept(store, monkeypatch):
    base, _ = store
    fake = FakeNgspice(fail_first=True)
    monkeypatch.setattr(channel_runs.subprocess, "run", fake)
    folder, text = run_folder(base, "conversion", [".temp 27"])
    with pytest.raises(RuntimeError):
        channel_runs.simulate(folder, "conversion", "2", text)
    assert channel_runs.simulate(folder, "conversion", "2", text) == "code = 2\n"
    assert fake.calls == 2


def test_missing_include_fails(store):
    base, fake = store
    folder, _ = run_folder(base, "conversion", [".temp 27"])
    with pytest.raises(RuntimeError, match="no file"):
        channel_runs.simulate(folder, "conversion", "2", f"* deck\n.include {folder / 'gone.spice'}\n.end\n")
    assert fake.calls == 0


def test_changed_logic_program_is_simulated(store):
    base, fake = store
    folder, _ = run_folder(base, "conversion", [".temp 27"])
    program = base / "sas_ctrl_x1"
    text = f'* deck\n.model control d_cosim simulation="ivlng" sim_args=["{program}"]\n.end\n'
    program.write_text("logic one\n")
    channel_runs.simulate(folder, "conversion", "2", text)
    program.write_text("logic two\n")
    channel_runs.simulate(folder, "conversion", "2", text)
    assert fake.calls == 2


def test_other_start_up_file_is_simulated(store, monkeypatch):
    base, fake = store
    folder, text = run_folder(base, "conversion", [".temp 27"])
    init = base / "init"
    init.mkdir()
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    (init / ".spiceinit").write_text("set ngbehavior=hsa\n")
    channel_runs.simulate(folder, "conversion", "2", text)
    (init / ".spiceinit").write_text("set ngbehavior=ps\n")
    assert channel_runs.simulate(folder, "conversion", "2", text) == "code = 2\n"
    channel_runs.simulate(folder, "conversion", "2", text)
    assert fake.calls == 2


def test_missing_ngspice_fails(store, monkeypatch):
    base, fake = store
    folder, text = run_folder(base, "conversion", [".temp 27"])
    monkeypatch.setattr(channel_runs.shutil, "which", lambda name: None)
    with pytest.raises(RuntimeError, match="no ngspice"):
        channel_runs.simulate(folder, "conversion", "2", text)
    assert fake.calls == 0


@pytest.mark.parametrize("bench, lead, edge_ns", [
    ("ripple_window_rising", 50, 2100), ("ripple_window_falling", 50, 2100), ("ripple_window_rising", 80, 2070),
    ("ripple_window_falling", 20, 2130), ("ripple_window_rising", -150, 2300), ("ripple_window_falling", 110, 2040)])
def test_window_puts_its_edge_lead_ns_before_out_opens(bench, lead, edge_ns):
    delay = channel_runs.RUNS[bench][f"w2_{channel_runs.lead_name(lead)}"]["delay"]
    # channel.sp: rising edges at (delay - 9) x 100 ns plus whole microseconds, falling ones 500 ns later
    rising_ns = round((delay - 9) * 100) % 1000
    edge = rising_ns if bench.endswith("rising") else (rising_ns + 500) % 1000
    assert edge == edge_ns % 1000


def test_window_steps_on_other_benches_edges_give_their_decks():
    assert channel_runs.RUNS["ripple_window_rising"]["w2_a50"] == channel_runs.RUNS["ripple"]["r2_0"]
    assert channel_runs.RUNS["ripple_window_falling"]["w2_a50"] == channel_runs.RUNS["ripple"]["r2_5"]
    assert channel_runs.RUNS["ripple_window_rising"]["w2_a100"] == channel_runs.RUNS["ripple_falling"]["r2_f9"]
    assert str(channel_runs.RUNS["ripple_window_rising"]["w2_a50"]["delay"]) == "0"
    assert len([name for name in channel_runs.RUNS["ripple_window_falling"] if name.startswith("w2_")]) == 27


def window_runs(shifts, held):
    codes = {name: 6 for name in channel_runs.RUNS["ripple_window_rising"]}
    codes.update({name: 6 + shift for name, shift in shifts.items()})
    volts = {name: 17.0 for name in codes}
    volts.update(held)
    return codes, volts


def test_window_error_of_one_code_reads_one():
    step = 17.0 * math.log(51 / 50)
    codes, held = window_runs({"w2_a30": 2}, {"w2_a30": 17.0 + 2 * step, "w2_b20": 17.0 - step})
    figures = channel_runs.window_figures(codes, held)
    assert figures["code_shift"] == 2
    assert figures["held_error_codes"] == pytest.approx(2.0)
    assert figures["held_error_codes_w2_a30"] == pytest.approx(2.0)
    assert figures["held_error_codes_w2_b20"] == pytest.approx(-1.0)


@pytest.mark.parametrize("first, second", [("w2_a80", "w2_b40"), ("w2_b40", "w2_a80")])
def test_window_takes_the_worst_in_either_order(first, second):
    step = 17.0 * math.log(51 / 50)
    codes, held = window_runs({first: -3, second: 1}, {first: 17.0 + 0.5 * step, second: 17.0 - 1.5 * step})
    figures = channel_runs.window_figures(codes, held)
    assert figures["code_shift"] == 3
    assert figures["held_error_codes"] == pytest.approx(1.5)


def test_window_without_a_held_voltage_fails():
    codes, held = window_runs({}, {})
    del held["w2_a60"]
    with pytest.raises(ValueError, match="w2_a60"):
        channel_runs.window_figures(codes, held)


def test_window_without_its_quiet_run_fails():
    codes, held = window_runs({}, {})
    del codes["q2"]
    with pytest.raises(ValueError, match="q2"):
        channel_runs.figures("ripple_window_rising", codes)


@pytest.mark.parametrize("log", ["code = 6\n", "held_mv = nan\n", "held_mv = \n"])
def test_missing_or_garbled_held_voltage_fails(log):
    with pytest.raises(ValueError):
        channel_runs.read_value(log, "held_mv")
