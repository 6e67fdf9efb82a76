# =============================================================================
# test_trim.py              trim search measurement tests
# =============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import trim  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NAMES = [f"code_{code}" for code in range(8)]


def search(name):
    values = trim.parse_values((CASES / name).read_text(), NAMES)
    return {code: values[f"code_{code}"] for code in range(8)}


# known answers

def test_search_log_parses_to_its_values():
    volts = search("search_tt.log")
    assert volts[0] == pytest.approx(0.815189)
    assert volts[7] == pytest.approx(0.884806)


def test_nearest_code_is_chosen():
    assert trim.choose_code(search("search_tt.log")) == 4


def test_nearest_code_above_target():
    volts = {code: 0.80 + 0.01 * code for code in range(8)}
    assert trim.choose_code(volts) == 5


def test_spans_of_graded_string():
    up, down = trim.spans(search("search_tt.log"))
    assert up == pytest.approx(4.0950, abs=2e-3)
    assert down == pytest.approx(4.0950, abs=2e-3)


def test_spans_keep_their_sign_and_side():
    volts = {code: 0.85 + 0.001 * (code - 3.5) for code in range(8)}
    volts[7] = 0.85 * 1.08
    up, down = trim.spans(volts)
    assert up == pytest.approx(8.0, abs=0.01)
    assert down == pytest.approx(0.35 / 0.85, abs=0.01)


def test_error_is_in_percent():
    error, where = trim.worst_error({"a": 0.8585})
    assert error == pytest.approx(1.0)
    assert where == "a"


def test_hold_run_matches_its_search_point_to_print_resolution():
    assert trim.same_sample(0.846430, 0.846431)
    assert trim.same_sample(0.846431, 0.846430)


def test_another_sample_is_told_apart():
    assert not trim.same_sample(0.846430, 0.846530)
    assert not trim.same_sample(0.846530, 0.846430)


# worst of unequal values, in both orders

def test_worst_error_picks_largest_deviation_low_first():
    error, where = trim.worst_error({"low": 0.8330, "high": 0.8560})
    assert where == "low"
    assert error == pytest.approx(2.0)


def test_worst_error_picks_largest_deviation_high_first():
    error, where = trim.worst_error({"high": 0.8670, "low": 0.8440})
    assert where == "high"
    assert error == pytest.approx(2.0)


def test_nearest_code_in_both_orders():
    first = {code: 0.90 for code in range(8)} | {2: 0.849, 6: 0.853}
    second = {code: 0.90 for code in range(8)} | {2: 0.853, 6: 0.849}
    assert trim.choose_code(first) == 2
    assert trim.choose_code(second) == 6


# missing and garbled input

@pytest.mark.parametrize("name", ["search_nan.log", "search_missing.log", "search_garbled.log"])
def test_bad_search_log_fails(name):
    with pytest.raises(trim.RunError):
        search(name)


def test_search_needs_every_code():
    with pytest.raises(trim.TrimError):
        trim.choose_code({code: 0.85 for code in range(7)})
    with pytest.raises(trim.TrimError):
        trim.spans({code: 0.85 for code in range(1, 8)})


def test_no_held_point_fails():
    with pytest.raises(trim.TrimError):
        trim.worst_error({})


def test_command_without_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert trim.main() != 0


# output range

@pytest.mark.parametrize("text, expected", [("0", 0), ("1", 1), ("1.0", 1), ("0.0", 0)])
def test_range_is_read_from_signoff(text, expected):
    assert trim.output_range({"SIGNOFF_RANGE": text}) == expected


def test_missing_range_means_range_0():
    assert trim.output_range({}) == 0


@pytest.mark.parametrize("text", ["2", "0.5", "-1", "one", "", "nan"])
def test_garbled_range_fails(text):
    with pytest.raises(trim.TrimError, match="SIGNOFF_RANGE"):
        trim.output_range({"SIGNOFF_RANGE": text})


def test_command_with_garbled_range_fails(monkeypatch, tmp_path, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_RANGE", "3")
    assert trim.main() != 0
    assert "SIGNOFF_RANGE is '3'" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_range_1_search_picks_the_code_nearest_0_75_v():
    volts = search("search_range1_tt.log")
    assert trim.choose_code(volts, trim.TARGETS[1]) == 3
    assert trim.choose_code(volts) == 7


def test_range_1_error_is_taken_from_0_75_v():
    error, where = trim.worst_error({"low": 0.7425, "high": 0.7560}, trim.TARGETS[1])
    assert (where, error) == ("low", pytest.approx(1.0))
    error, where = trim.worst_error({"high": 0.7590, "low": 0.7440}, trim.TARGETS[1])
    assert (where, error) == ("high", pytest.approx(1.2))


def test_range_1_bench_drives_range_and_load_from_the_supply():
    lines = trim.set_point(2, 1.32, 105.0, 5e-3, 1)
    assert "alter vrng dc = 1.32" in lines
    assert "alter rload = 150.0" in lines
    assert trim.range_source(1, "1.2").startswith("VRNG   RANGES  0       1.2\n")


def test_range_0_bench_ties_range_low():
    lines = trim.set_point(2, 1.32, 105.0, 5e-3)
    assert "alter vrng dc = 0.0" in lines
    assert "alter rload = 170.0" in lines
    assert trim.range_source(0, "1.2").startswith("VRNG   RANGES  0       0\n")
