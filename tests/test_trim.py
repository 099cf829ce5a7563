import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ratlaf import trim as procedure
from ratlaf.trim import CODES, GRID_HZ, Shape, TrimError, fit, main, nearest_code, shape, shape_at, trim, units

CASES = Path(__file__).parent / "cases" / "trim"
ROOT = Path(__file__).resolve().parents[1]
SIMULATED = sorted(CASES.glob("sim_*.csv"))


def load(name):
    return (CASES / f"{name}.csv").read_text()


def test_square_law_known_code():
    result = trim(load("square_law_code27"))
    assert result.code == 27
    assert result.residual_pct < 0.1
    # code 32 holds 33.5 units of the DAC, code 27 holds 27, over an offset of 22
    assert result.cutoffs[CODES[1]] == pytest.approx(2.0e6 * (55.5 / 49) ** 0.5, rel=2e-3)


def test_low_code_known():
    assert trim(load("low_code3")).code == 3


def test_curved_law_within_one_code():
    assert abs(trim(load("curved_code40")).code - 40) <= 1


def test_units_count_the_msb_one_and_a_half_over_binary():
    assert [units(code) for code in (0, 31, 32, 33, 63)] == [0, 31, 33.5, 34.5, 64.5]


def test_nearest_code_in_units_across_the_msb():
    # code 31 holds 31 units and code 32 holds 33.5: 32.3 lies nearer 33.5, 32.2 nearer 31
    assert nearest_code(32.3) == 32 and nearest_code(32.2) == 31
    # code 39 holds 40.5 units and code 40 holds 41.5
    assert nearest_code(40.9) == 39 and nearest_code(41.1) == 40
    assert nearest_code(17.49) == 17 and nearest_code(0.3) == 0 and nearest_code(64.9) == 63
    # beyond the range the nearest whole code, for the range check to name
    assert nearest_code(-1.2) == -1 and nearest_code(66.2) == 65 and nearest_code(65.8) == 64


def test_fit_in_units_across_the_msb():
    # fc^2 on a straight line in units: codes 8, 32 and 56 hold 8, 33.5 and 57.5 units
    cutoffs = [(1e12 + units(code) * 5e10) ** 0.5 for code in CODES]
    slope, offset, residual = fit(CODES, cutoffs)
    assert slope == pytest.approx(5e10, rel=1e-9) and offset == pytest.approx(1e12, rel=1e-9)
    assert residual < 1e-9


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


@pytest.mark.parametrize("name, reason", [
    ("gain_scaled_120_tt", "attenuation at twice the cutoff at code 26 is 31.53 dB"),
    ("gain_scaled_083_tt", "attenuation at twice the cutoff at code 22 is 23.02 dB"),
    ("gain_scaled_120_highest_gain", "attenuation at twice the cutoff at code 51 is 33.00 dB"),
    ("gain_offset_1db", "passband gain at code 27 is -5.02 dB"),
    ("second_order", "attenuation at twice the cutoff at code 27 is 12.30 dB"),
    ("sixth_order", "attenuation at twice the cutoff at code 27 is 36.05 dB"),
    ("passband_bump", "gain at half the cutoff over the passband"),
    ("passband_dip", "attenuation at twice the cutoff at code 28 is 23.92 dB"),
])
def test_curve_not_this_filter_is_refused(name, reason):
    with pytest.raises(TrimError, match=reason):
        trim(load(name))


def test_simulated_cases_are_there():
    names = {path.stem for path in SIMULATED}
    corners = {"sim_tt", "sim_ss_cold", "sim_ff_hot", "sim_ss_hot_low", "sim_ff_hot_low", "sim_ss_cold_rc_low",
               "sim_ff_hot_rc_high"}
    assert corners <= names
    roles = " ".join(path.read_text().split("\ncode,")[0] for path in SIMULATED)
    for role in ("lowest passband gain", "highest passband gain", "lowest code", "highest code"):
        assert role in roles


@pytest.mark.parametrize("path", SIMULATED, ids=lambda path: path.stem)
def test_simulated_table_trims_to_its_code(path):
    text = path.read_text()
    expected = int(re.search(r"trims to code (\d+)", text).group(1))
    assert trim(text).code == expected


def scaled_gains(text, factor):
    lines = []
    for line in text.splitlines():
        if line[:1].isdigit():
            code, freq, gain = line.split(",")
            line = f"{code},{freq},{float(gain) * factor:.6f}"
        lines.append(line)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("factor", [1.2, 1 / 1.2])
@pytest.mark.parametrize("path", SIMULATED, ids=lambda path: path.stem)
def test_scaled_gain_column_is_refused(path, factor):
    with pytest.raises(TrimError, match="passband gain|attenuation at twice the cutoff"):
        trim(scaled_gains(path.read_text(), factor))


# Listed miss: sample 32 at 85 C and 1.62 V, scaled by 1/1.2, reads 24.17 dB at twice the cutoff, inside
# the window, so its slope alone does not refuse it; its passband gain of -4.27 dB does (the test above).
SLOPE_MISSES = {("sim_ss_cold_temp_850_sample_32", 1 / 1.2)}


@pytest.mark.parametrize("factor", [1.2, 1 / 1.2])
@pytest.mark.parametrize("path", SIMULATED, ids=lambda path: path.stem)
def test_slope_alone_refuses_a_scaled_gain_column(path, factor, monkeypatch, request):
    if (path.stem, factor) in SLOPE_MISSES:
        request.applymarker(pytest.mark.xfail(strict=True, reason="listed miss: the slope alone lets it through"))
    monkeypatch.setattr(procedure, "PASSBAND_WINDOW_DB", (-99.0, 99.0))
    with pytest.raises(TrimError, match="attenuation at twice the cutoff"):
        trim(scaled_gains(path.read_text(), factor))


def test_a_dip_before_the_cutoff_is_refused_by_its_shape_alone():
    # the passband_dip case's figures with its attenuation inside the window: the gain at half the cutoff
    # still refuses it
    with pytest.raises(TrimError, match="gain at half the cutoff over the passband at code 28 is -1.01 dB"):
        procedure.check_shape(28, Shape(-6.02, -1.014, 26.0))


def test_shape_of_a_butterworth():
    gain = -6.0206 - 10 * np.log10(1 + (GRID_HZ / 2e6) ** 8)
    figures = shape(GRID_HZ, gain, 2e6)
    assert figures.passband_db == pytest.approx(-6.0206, abs=1e-3)
    # 10 log10(1 + 2^-8) under the passband at half the cutoff, 10 log10(1 + 2^8) at twice it
    assert figures.rise_db == pytest.approx(-0.0169, abs=2e-3)
    assert figures.atten_db == pytest.approx(24.10, abs=0.02)


def test_shape_carried_to_the_picked_code():
    # each figure a parabola in the code: the three read codes give it exactly at any other code
    def at(code):
        return Shape(-7.0 + 0.04 * code - 3e-4 * code ** 2, 0.5 - 0.01 * code, 25.0 + 0.02 * code)

    figures = shape_at(20, {code: at(code) for code in CODES})
    assert figures.passband_db == pytest.approx(at(20).passband_db, abs=1e-9)
    assert figures.rise_db == pytest.approx(0.3, abs=1e-9)
    assert figures.atten_db == pytest.approx(25.4, abs=1e-9)


def test_cutoff_beyond_half_the_grid_is_refused():
    # fc^2 on a straight line in the DAC's units from 1 MHz at code 8 to 5.1 MHz at code 56, so the fit holds
    # and picks code 14
    squares = {code: 1e12 + (units(code) - 8) * (5.1e6 ** 2 - 1e12) / (units(56) - 8) for code in CODES}
    table = {code: (GRID_HZ, -6.0206 - 10 * np.log10(1 + (GRID_HZ ** 2 / squares[code]) ** 4)) for code in CODES}
    with pytest.raises(TrimError, match=r"code 56: twice the cutoff, 10\.\d+ MHz, is beyond the tester grid"):
        trim(procedure.write_table(table))


@pytest.mark.parametrize("content, reason", [
    (None, "no such file"),
    (b"\x89PNG\r\n\x1a\n\xff\xfe", "not a text file"),
    (b"code,freq_hz,gain_db\n8,1e5,\x00\n", "not a text file"),
])
def test_unreadable_file_gives_one_line(tmp_path, capsys, content, reason):
    path = tmp_path / "table.csv"
    if content is not None:
        path.write_bytes(content)
    assert main([str(path)]) != 0
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1
    assert str(path) in lines[0] and reason in lines[0]


def test_folder_given_as_table(tmp_path, capsys):
    assert main([str(tmp_path)]) != 0
    assert "is a folder" in capsys.readouterr().err


def test_command_line_without_a_traceback(tmp_path):
    binary = tmp_path / "table.bin"
    binary.write_bytes(bytes(range(256)))
    for path in (tmp_path / "missing.csv", binary):
        result = subprocess.run([sys.executable, "-m", "ratlaf.trim", str(path)], cwd=ROOT, capture_output=True,
                                text=True, timeout=60)
        assert result.returncode != 0
        assert "Traceback" not in result.stderr
        assert result.stderr.count("\n") == 1 and str(path) in result.stderr
