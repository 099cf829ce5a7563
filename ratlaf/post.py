"""Figures of the plain filter decks, from the data that they leave in their run folder."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from ratlaf import measure, trim

CODES = range(64)

XLOOP_CODES = (0, 63)


class PostError(RuntimeError):
    """Data missing or unreadable."""


def folder():
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise PostError("SIGNOFF_DIR is not set")
    return Path(path)


def load(path, columns, rows=2):
    if not path.exists():
        raise PostError(f"{path.name} is missing")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise PostError(f"{path.name} is unreadable: {error}") from None
    if data.shape[0] < rows or data.shape[1] != columns:
        raise PostError(f"{path.name}: {data.shape[0]} rows of {data.shape[1]} columns, expected at least "
                        f"{rows} of {columns}")
    return data


def dac(where):
    data = [load(where / f"dac_{code}", 3, rows=1) for code in CODES]
    for column, pin in ((1, "ib"), (2, "id")):
        currents = [block[0, column] for block in data]
        offset, error, relative = measure.dac_steps(list(CODES), currents, [trim.units(code) for code in CODES])
        print(f"{pin}_code0_ua = {1e6 * currents[0]:.4f}")
        print(f"{pin}_code32_ua = {1e6 * currents[32]:.4f}")
        print(f"{pin}_code63_ua = {1e6 * currents[63]:.4f}")
        print(f"{pin}_offset_units = {offset:.3f}")
        print(f"{pin}_step_error_pct = {error:.3f}")
        print(f"{pin}_rel_step_pct = {relative:.3f}")


def xloop(where):
    margins = []
    for code in XLOOP_CODES:
        data = load(where / f"xloop_{code}", 5)
        xf = data[:, 1] + 1j * data[:, 2]
        gate = data[:, 3] + 1j * data[:, 4]
        # the gate is the inverting input, so T = -v(XF) / v(FB)
        frequency, margin = measure.unity_crossing(data[:, 0], -xf / gate)
        print(f"pm_code{code}_deg = {margin:.2f}")
        print(f"ugf_code{code}_mhz = {frequency / 1e6:.2f}")
        margins.append(margin)
    print(f"pm_deg = {measure.worst(margins):.2f}")


CELL_TONE = 300e3
CELL_PERIODS = 4
TA_DRIVE = 0.05


def harmonics(path, count):
    """Peak amplitudes of the cell tone and its harmonics 2..count over the last periods of a waveform."""
    data = load(path, 2)
    return measure.spectrum(data[:, 0], data[:, 1], CELL_TONE, CELL_PERIODS, count)


def lin_dvcc(where):
    amplitudes = harmonics(where / "lin_dvcc", 3)
    print(f"error_fund_mv = {1000 * amplitudes[0]:.4f}")
    print(f"hd2_mv = {1000 * amplitudes[1]:.5f}")
    print(f"hd3_mv = {1000 * amplitudes[2]:.5f}")


def lin_ta(where):
    amplitudes = harmonics(where / "lin_ta", 3)
    # a nanoampere is 0.02 uS with the 50 mV drive, far below any working transconductor
    if amplitudes[0] < 1e-9:
        raise PostError("lin_ta: no fundamental in i(O)")
    print(f"gm_us = {1e6 * amplitudes[0] / TA_DRIVE:.3f}")
    print(f"hd2_db = {20 * np.log10(amplitudes[1] / amplitudes[0]):.2f}")
    print(f"hd3_db = {20 * np.log10(amplitudes[2] / amplitudes[0]):.2f}")


Z_FREQUENCIES = (12e6, 30e6, 100e6)
SUPPLY_BAND = (10e3, 2e6)
# REF counts as started once it stays within this of its operating point
STARTUP_BAND = 5e-3


def impedance_at(freq, impedance, target):
    """|Z| at one frequency, interpolated on log axes (its dB value on a log frequency axis)."""
    magnitude = np.abs(np.asarray(impedance))
    if np.any(magnitude <= 0):
        raise PostError("impedance_at: zero impedance")
    try:
        return float(10 ** (measure.gain_at(freq, 20 * np.log10(magnitude), target) / 20))
    except measure.MeasureError as error:
        raise PostError(f"impedance_at: {error}") from None


def supply_gain_db(freq, response, low=SUPPLY_BAND[0], high=SUPPLY_BAND[1]):
    """Largest gain in dB from the supply to REF over low..high."""
    magnitude = np.abs(np.asarray(response))
    if magnitude.size and np.all(np.isfinite(magnitude)) and np.any(magnitude <= 0):
        raise PostError("supply_gain_db: zero response")
    try:
        return -measure.rejection(freq, 20 * np.log10(magnitude), 0.0, low, high)
    except measure.MeasureError as error:
        raise PostError(f"supply_gain_db: {error}") from None


def startup_time(time, supply, ref, final, band=STARTUP_BAND):
    """Time from the supply's crossing of 90 % of its final value until REF stays within band of final."""
    time, supply, ref = (np.asarray(x, dtype=float) for x in (time, supply, ref))
    if time.ndim != 1 or not time.size == supply.size == ref.size or time.size < 4:
        raise PostError("startup_time: time, supply and REF must be equal vectors of at least 4 points")
    if not (np.all(np.isfinite(supply)) and np.all(np.isfinite(ref)) and np.all(np.diff(time) > 0)):
        raise PostError("startup_time: NaN in the waveforms, or time not rising")
    above = np.nonzero(supply >= 0.9 * supply[-1])[0]
    if supply[-1] <= 0 or above.size == 0:
        raise PostError("startup_time: the supply never rises")
    outside = np.nonzero(np.abs(ref - final) > band)[0]
    if outside.size and outside[-1] == time.size - 1:
        raise PostError(f"startup_time: REF ends at {ref[-1]:.4f} V, not within {1000 * band:g} mV of "
                        f"{final:.4f} V: it did not start")
    settled = time[outside[-1] + 1] if outside.size else time[0]
    # REF must then hold for a quarter of the run at least, or it may only be passing through
    if time[-1] - settled < 0.25 * (time[-1] - time[0]):
        raise PostError("startup_time: REF settles too near the end of the run to tell")
    return max(0.0, float(settled - time[above[0]]))


def vcmbuf(where):
    data = load(where / "vcmbuf_loop.dat", 5)
    ref = data[:, 1] + 1j * data[:, 2]
    gate = data[:, 3] + 1j * data[:, 4]
    # the injected current sets a series voltage at the inverting gate: T = -v(REF) / v(INN)
    print(f"pm_deg = {measure.phase_margin(data[:, 0], -ref / gate):.2f}")

    data = load(where / "vcmbuf_z.dat", 3)
    impedance = data[:, 1] + 1j * data[:, 2]
    for frequency in Z_FREQUENCIES:
        print(f"z_{frequency / 1e6:.0f}mhz_ohm = {impedance_at(data[:, 0], impedance, frequency):.2f}")

    data = load(where / "vcmbuf_supply.dat", 3)
    print(f"ref_supply_db = {supply_gain_db(data[:, 0], data[:, 1] + 1j * data[:, 2]):.2f}")

    operating = load(where / "vcmbuf_op.dat", 2, rows=1)
    data = load(where / "vcmbuf_start.dat", 3)
    start = startup_time(data[:, 0], data[:, 1], data[:, 2], operating[0, 1])
    print(f"startup_us = {start * 1e6:.3f}")


def phasors(time, signal, fundamental, periods, count=3):
    """Complex peak amplitude of the fundamental and of each harmonic up to `count`."""
    result = []
    for k in range(1, count + 1):
        amplitude, phase = measure.tone(time, signal, k * fundamental, periods * k)
        result.append(amplitude * np.exp(1j * phase))
    if abs(result[0]) <= 0:
        raise PostError("no fundamental")
    return result


def decibels(part, whole):
    # a clean synthetic tone can leave an exact zero, which has no logarithm
    return float(20 * np.log10(max(abs(part), 1e-15 * abs(whole)) / abs(whole)))


def lin_x(where):
    data = load(where / "lin_x", 3)
    time = data[:, 0]
    current = phasors(time, data[:, 1], CELL_TONE, CELL_PERIODS)
    xstage = phasors(time, data[:, 2], CELL_TONE, CELL_PERIODS)
    print(f"iz_peak_ua = {abs(current[0]) * 1e6:.3f}")
    print(f"hd2_db = {decibels(current[1], current[0]):.2f}")
    print(f"hd3_db = {decibels(current[2], current[0]):.2f}")
    # The DVCC already puts harmonics on XF. Taking them out at the stage's gain leaves the X stage's own.
    gain = current[0] / xstage[0]
    print(f"x_hd2_db = {decibels(current[1] - gain * xstage[1], current[0]):.2f}")
    print(f"x_hd3_db = {decibels(current[2] - gain * xstage[2], current[0]):.2f}")
    print(f"xf_hd2_db = {decibels(xstage[1], xstage[0]):.2f}")


STEPS = {"dac": dac, "xloop": xloop, "cell_xloop": xloop, "vcmbuf": vcmbuf, "lin_x": lin_x,
         "lin_dvcc": lin_dvcc, "lin_ta": lin_ta}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(STEPS))
    args = parser.parse_args(argv)
    try:
        STEPS[args.bench](folder())
    except (PostError, measure.MeasureError, ValueError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
