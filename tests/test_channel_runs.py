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


def ripple_codes(shift_2=0, at_2=0, shift_5=0, at_5=4):
    codes = {f"r2_{delay}": 11 for delay in range(10)} | {"q2": 11, "r5_4": 57, "r5_9": 57, "q5": 57}
    codes[f"r2_{at_2}"] += shift_2
    codes[f"r5_{at_5}"] += shift_5
    return codes


@pytest.mark.parametrize("shift_2, at_2, shift_5, at_5, worst",
                         [(2, 4, -1, 4, 2), (1, 9, -3, 9, 3), (0, 0, 0, 4, 0), (-2, 0, 1, 9, 2)])
def test_ripple_shift_is_the_worst_of_both_sizes(shift_2, at_2, shift_5, at_5, worst):
    figures = channel_runs.figures("ripple", ripple_codes(shift_2, at_2, shift_5, at_5))
    assert figures["code_shift"] == worst
    assert figures["code_shift_2"] == abs(shift_2)
    assert figures["code_shift_5"] == abs(shift_5)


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


def test_deck_refuses_an_unknown_parameter():
    with pytest.raises(ValueError, match="no parameter"):
        channel_runs.deck(ROOT, "HEADER", "NETLIST", "/kit", {"gain": 2})
