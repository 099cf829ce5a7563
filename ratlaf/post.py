"""Figures of the plain filter decks, from the data that they leave in their run folder."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from ratlaf import measure

CODES = range(64)

XLOOP_CODES = (0, 63)


class PostError(RuntimeError):
    """Data missing or unreadable."""


def folder():
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise PostError("SIGNOFF_DIR is not set")
    return Path(path)


def load(path, columns):
    if not path.exists():
        raise PostError(f"{path.name} is missing")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise PostError(f"{path.name} is unreadable: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise PostError(f"{path.name}: {data.shape[1]} columns, expected {columns}")
    return data


def tune(where):
    cutoffs = []
    for code in CODES:
        data = load(where / f"tune_{code}", 2)
        cutoffs.append(measure.cutoff(data[:, 0], data[:, 1]))
    span, step = measure.span_and_step(list(CODES), cutoffs)
    (where / "tune_fc.csv").write_text("code,fc_hz\n" + "".join(f"{c},{f:.6g}\n" for c, f in zip(CODES, cutoffs)))
    print(f"fc_code0_mhz = {cutoffs[0] / 1e6:.4f}")
    print(f"fc_code63_mhz = {cutoffs[-1] / 1e6:.4f}")
    print(f"span_pct = {span:.3f}")
    print(f"step_pct = {step:.3f}")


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


def vcmbuf(where):
    data = load(where / "vcmbuf_loop.dat", 5)
    ref = data[:, 1] + 1j * data[:, 2]
    gate = data[:, 3] + 1j * data[:, 4]
    # the injected current sets a series voltage at the inverting gate: T = -v(REF) / v(INN)
    print(f"pm_deg = {measure.phase_margin(data[:, 0], -ref / gate):.2f}")


STEPS = {"tune": tune, "xloop": xloop, "cell_xloop": xloop, "vcmbuf": vcmbuf, "lin_dvcc": lin_dvcc,
         "lin_ta": lin_ta}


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
