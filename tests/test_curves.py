# =============================================================================
# test_curves.py            datasheet curve reader tests
# =============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import curves  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# known answers

def test_columns_are_read_by_name():
    data = curves.read_columns(CASES / "curve_step.dat", ["v(vout)", "time"])
    assert data["time"] == [0.0, 1e-6, 2e-6]
    assert data["v(vout)"] == pytest.approx([0.85, 0.84, 0.86])


def test_codes_come_from_the_search_log():
    volts = curves.read_codes(CASES / "search_tt.log")
    assert list(volts) == list(range(8))
    assert volts[0] == pytest.approx(0.815189)
    assert volts[7] == pytest.approx(0.884806)
    assert volts[0] < volts[4] < volts[7]


# missing and garbled input

def test_missing_file_fails():
    with pytest.raises(curves.CurveError, match="missing"):
        curves.read_columns(CASES / "curve_absent.dat", ["time"])


def test_missing_column_fails():
    with pytest.raises(curves.CurveError, match="no column"):
        curves.read_columns(CASES / "curve_step.dat", ["time", "v(vin)"])


def test_non_finite_value_fails():
    with pytest.raises(curves.CurveError, match="not finite"):
        curves.read_columns(CASES / "curve_nan.dat", ["time", "v(vout)"])


def test_short_row_fails():
    with pytest.raises(curves.CurveError, match="fields"):
        curves.read_columns(CASES / "curve_short_row.dat", ["time", "v(vout)"])


@pytest.mark.parametrize("name", ["search_missing.log", "search_garbled.log", "search_nan.log"])
def test_bad_search_log_fails(name):
    with pytest.raises(curves.CurveError):
        curves.read_codes(CASES / name)
