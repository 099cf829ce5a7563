"""Production trim: picks the DAC code that puts the cutoff at 2.0 MHz from responses at three codes."""

import argparse
import csv
import io
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ratlaf.measure import MeasureError, cutoff, gain_at

TARGET_HZ = 2.0e6
REFERENCE_HZ = 100e3
CODE_RANGE = (0, 63)
# the DAC's most significant bit carries 34.5 units, one and a half over binary (bias_dac)
MSB_CODE = 32
MSB_EXTRA_UNITS = 1.5

# tester grid: 100 kHz to 10 MHz, 50 points a decade, the same for every code
GRID_HZ = REFERENCE_HZ * 10 ** (np.arange(101) / 50)
GRID_TOLERANCE = 1e-6

# read codes and fit guard
# The guard refuses a table whose three cutoffs leave the law: a middle code's cutoff moved by 6 % reads a
# residual of 3.7 % (case residual_high). The cell's own law bends at 85 C and 1.62 V, where fc^2 falls
# under the line at the top codes: of the 293 tables below, the slow part's samples there reach 1.89 %,
# and the guard stands at 2.5 %.
CODES = (8, 32, 56)
GUARD_PCT = 2.5

HEADER = ["code", "freq_hz", "gain_db"]

# shape windows at the picked code
# Each figure is read at the three codes and carried to the picked one. The gain moves with the conditions
# of the trim and by about 0.35 dB rms with them and mismatch, so the windows stand on 293 tables of the
# trim bench on the extracted core (the runs of tests/cases/collect_trim_tables.py): 40 samples and the
# nominal part at tt, ss_cold and ff_hot, at ss and ff trimmed at 27 C, at ff at 27 C and 1.62 V and at ss at
# 85 C and 1.62 V, the corners at 85 C and 1.62 V, and the four crossings.
# Passband gain: nominal parts and crossings -6.46 to -5.42 dB, all -6.98 to -5.12 dB, the highest a slow
# sample at 85 C. A gain column offset by 1 dB reads -5.02 dB (case gain_offset_1db), so the window's top
# sits halfway between, 0.05 dB from each; its bottom leaves 0.34 dB under the lowest sample.
# Attenuation at twice the cutoff: all 25.6 to 28.2 dB, 24.1 dB for an ideal Butterworth. Scaled by 1.2
# every table reads 29.8 dB or more; scaled by 1/1.2 all but four read under 24.0 dB, and those four (24.09
# to 24.17 dB) read -4.97 dB of passband gain or more, outside its window, so the trim refuses all 586.
# Gain at half the cutoff over the passband: all 0.10 to 0.54 dB (ff, where peaking nears the 1 dB
# limit), -0.02 dB for an ideal Butterworth and -0.26 dB for a second-order one.
PASSBAND_WINDOW_DB = (-7.32, -5.07)
ATTEN_WINDOW_DB = (24.0, 28.6)
RISE_WINDOW_DB = (-0.2, 0.8)


class TrimError(ValueError):
    """A measurement that the trim refuses."""


@dataclass
class Shape:
    passband_db: float
    rise_db: float
    atten_db: float


@dataclass
class TrimResult:
    code: int
    slope: float
    offset: float
    cutoffs: dict
    residual_pct: float
    shape: Shape


def read_table(text):
    """Rows of a tester table as {code: (frequencies, gains)}, in the order given."""
    reader = csv.reader(io.StringIO(text))
    rows = [row for row in reader if row and not row[0].startswith("#")]
    if not rows:
        raise TrimError("empty table")
    if [cell.strip() for cell in rows[0]] != HEADER:
        raise TrimError(f"header must be {','.join(HEADER)}, not {','.join(rows[0])}")
    table = {}
    seen = set()
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 3:
            raise TrimError(f"line {number}: {len(row)} fields, expected 3")
        try:
            code_value, freq, gain = (float(cell) for cell in row)
        except ValueError:
            raise TrimError(f"line {number}: not a number: {','.join(row)}") from None
        if not all(math.isfinite(value) for value in (code_value, freq, gain)):
            raise TrimError(f"line {number}: NaN or infinite value")
        if code_value != int(code_value):
            raise TrimError(f"line {number}: code {code_value} is not a whole number")
        code = int(code_value)
        if (code, freq) in seen:
            raise TrimError(f"line {number}: code {code} at {freq:g} Hz repeated")
        seen.add((code, freq))
        table.setdefault(code, ([], []))
        table[code][0].append(freq)
        table[code][1].append(gain)
    return {code: (np.array(f), np.array(g)) for code, (f, g) in table.items()}


def check_codes(table):
    missing = [code for code in CODES if code not in table]
    extra = [code for code in table if code not in CODES]
    if missing:
        raise TrimError(f"missing code {missing[0]} (the trim reads codes {CODES})")
    if extra:
        raise TrimError(f"unexpected code {extra[0]} (the trim reads codes {CODES})")


def check_grid(code, freq):
    if np.any(np.diff(freq) <= 0):
        raise TrimError(f"code {code}: frequencies are not sorted")
    if freq.size != GRID_HZ.size:
        raise TrimError(f"code {code}: {freq.size} points, the tester grid has {GRID_HZ.size} (dropout)")
    error = np.max(np.abs(freq / GRID_HZ - 1))
    if error > GRID_TOLERANCE:
        raise TrimError(f"code {code}: frequency column differs from the tester grid by {100 * error:.3g}% "
                        "(scaled or shifted)")


def units(code):
    """The DAC's switched units at a code."""
    return code + MSB_EXTRA_UNITS * (code >= MSB_CODE)


def nearest_code(unit_count):
    """The code whose switched units lie nearest a count, or the nearest whole code beyond the range."""
    if unit_count < CODE_RANGE[0] - 0.5:
        return round(unit_count)
    if unit_count > units(CODE_RANGE[1]) + 0.5:
        return round(unit_count - MSB_EXTRA_UNITS)
    codes = range(CODE_RANGE[0], CODE_RANGE[1] + 1)
    return min(codes, key=lambda code: (abs(units(code) - unit_count), code))


def fit(codes, cutoffs):
    """Least-squares fit of fc^2 = slope * units + offset over the DAC's units at the codes, with its worst
    residual in % of fc."""
    counts = np.array([units(code) for code in codes], dtype=float)
    squares = np.asarray(cutoffs, dtype=float) ** 2
    slope, offset = np.polyfit(counts, squares, 1)
    fitted = np.sqrt(np.clip(slope * counts + offset, 0, None))
    residual = float(np.max(np.abs(fitted / np.asarray(cutoffs) - 1)) * 100)
    return float(slope), float(offset), residual


def shape(freq, gain, fc):
    """Gain at 100 kHz, the gain at half the cutoff over it, and the attenuation at twice the cutoff."""
    passband = gain_at(freq, gain, REFERENCE_HZ)
    return Shape(passband, gain_at(freq, gain, fc / 2) - passband, passband - gain_at(freq, gain, 2 * fc))


def shape_at(code, shapes):
    """The read codes' shapes carried to another code, each figure on the parabola through the three."""
    codes = sorted(shapes)
    figures = {}
    for name in ("passband_db", "rise_db", "atten_db"):
        values = [getattr(shapes[read], name) for read in codes]
        figures[name] = float(np.polyval(np.polyfit(codes, values, len(codes) - 1), code))
    return Shape(**figures)


def check_shape(code, figures):
    checks = [
        ("passband gain", figures.passband_db, PASSBAND_WINDOW_DB, "dB", "gain column scaled or offset?"),
        ("attenuation at twice the cutoff", figures.atten_db, ATTEN_WINDOW_DB, "dB", "not this filter's slope"),
        ("gain at half the cutoff over the passband", figures.rise_db, RISE_WINDOW_DB, "dB",
         "not this filter's passband"),
    ]
    for name, value, (low, high), unit, hint in checks:
        if not low <= value <= high:
            raise TrimError(f"{name} at code {code} is {value:.2f} {unit}, outside {low:g} to {high:g} {unit} "
                            f"({hint})")


def trim(text):
    """The code for a 2.0 MHz cutoff from a tester table, or TrimError with the reason."""
    result = fit_table(text)
    check_shape(result.code, result.shape)
    return result


def fit_table(text):
    """The picked code and the shape there, every check made but the shape's windows."""
    table = read_table(text)
    check_codes(table)
    cutoffs = {}
    for code in CODES:
        freq, gain = table[code]
        check_grid(code, freq)
        try:
            cutoffs[code] = cutoff(freq, gain, REFERENCE_HZ)
        except MeasureError as error:
            raise TrimError(f"code {code}: {error}") from None
    values = [cutoffs[code] for code in CODES]
    slope, offset, residual = fit(CODES, values)
    if slope <= 0:
        raise TrimError(f"fitted slope {slope:g} Hz^2 per code is not positive")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise TrimError("cutoff does not rise with the code (codes swapped?): "
                        + ", ".join(f"{code}: {cutoffs[code] / 1e6:.3f} MHz" for code in CODES))
    if residual > GUARD_PCT:
        raise TrimError(f"fit residual {residual:.2f}% is above the guard of {GUARD_PCT}%")
    code = nearest_code((TARGET_HZ ** 2 - offset) / slope)
    if not CODE_RANGE[0] <= code <= CODE_RANGE[1]:
        raise TrimError(f"code {code} is outside {CODE_RANGE[0]}..{CODE_RANGE[1]}")
    shapes = {}
    for read in CODES:
        freq, gain = table[read]
        if 2 * cutoffs[read] > GRID_HZ[-1]:
            raise TrimError(f"code {read}: twice the cutoff, {2 * cutoffs[read] / 1e6:.2f} MHz, is beyond the "
                            f"tester grid")
        shapes[read] = shape(freq, gain, cutoffs[read])
    return TrimResult(code, slope, offset, cutoffs, residual, shape_at(code, shapes))


def write_table(responses):
    """A tester table from {code: (frequencies, gains)}."""
    lines = [",".join(HEADER)]
    for code, (freq, gain) in responses.items():
        lines += [f"{code},{f:.9g},{g:.6f}" for f, g in zip(freq, gain)]
    return "\n".join(lines) + "\n"


def read_file(path):
    """A tester table's text, or TrimError naming the file and why it cannot be read."""
    try:
        data = Path(path).read_bytes()
    except FileNotFoundError:
        raise TrimError(f"{path}: no such file") from None
    except IsADirectoryError:
        raise TrimError(f"{path}: is a folder, not a table") from None
    except OSError as error:
        raise TrimError(f"{path}: cannot be read ({error.strerror or error})") from None
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise TrimError(f"{path}: not a text file (byte {error.start} is not UTF-8)") from None
    if "\0" in text:
        raise TrimError(f"{path}: not a text file (it holds NUL bytes)")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="tester table: code,freq_hz,gain_db")
    args = parser.parse_args(argv)
    try:
        text = read_file(args.table)
        result = trim(text)
    except TrimError as error:
        print(f"trim refused: {error}", file=sys.stderr)
        return 1
    for code, value in result.cutoffs.items():
        print(f"code {code}: fc = {value / 1e6:.4f} MHz")
    print(f"fit residual {result.residual_pct:.2f}%")
    print(f"at the picked code: passband {result.shape.passband_db:.2f} dB, {result.shape.rise_db:+.2f} dB at half "
          f"the cutoff, {result.shape.atten_db:.1f} dB down at twice it")
    print(f"code = {result.code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
