from pathlib import Path

import pytest

from ratlaf.trim import CODES, TrimError, fit, trim

CASES = Path(__file__).parent / "cases" / "trim"


def load(name):
    return (CASES / f"{name}.csv").read_text()


def test_square_law_known_code():
    result = trim(load("square_law_code27"))
    assert result.code == 27
    assert result.residual_pct < 0.1
    assert result.cutoffs[CODES[1]] == pytest.approx(2.0e6 * (54 / 49) ** 0.5, rel=2e-3)


def test_low_code_known():
    assert trim(load("low_code3")).code == 3


def test_curved_law_within_one_code():
    assert abs(trim(load("curved_code40")).code - 40) <= 1


def test_fit_exact_line():
    slope, offset, residual = fit([0, 10, 20], [1e6, (1e12 + 10 * 5e10) ** 0.5, (1e12 + 20 * 5e10) ** 0.5])
    assert slope == pytest.approx(5e10, rel=1e-9)
    assert offset == pytest.approx(1e12, rel=1e-9)
    assert residual < 1e-9


@pytest.mark.parametrize("name, reason", [
    ("scaled_125", "differs from the tester grid"),
    ("scaled_2", "differs from the tester grid"),
    ("missing_code", "missing code 56"),
    ("repeated_code", "repeated"),
    ("nan_gain", "NaN"),
    ("unsorted_freq", "not sorted"),
    ("dropout", "dropout"),
    ("swapped_codes", "does not rise"),
    ("reversed_codes", "not positive"),
    ("no_crossing", "no crossing"),
    ("residual_high", "above the guard"),
    ("code_above_range", "outside 0..63"),
    ("code_below_range", "outside 0..63"),
    ("bad_header", "header"),
    ("not_a_number", "not a number"),
])
def test_garbled_table_is_refused(name, reason):
    with pytest.raises(TrimError, match=reason):
        trim(load(name))


def test_empty_table_is_refused():
    with pytest.raises(TrimError, match="empty"):
        trim("")
