"""Figures taken from simulated responses and waveforms."""

import math

import numpy as np


class MeasureError(ValueError):
    """A response or waveform that cannot give the figure asked for."""


def _checked(freq, values, name):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.ndim != 1 or freq.size < 2:
        raise MeasureError(f"{name}: fewer than two points")
    if values.shape != freq.shape:
        raise MeasureError(f"{name}: {values.size} values for {freq.size} frequencies")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(values)):
        raise MeasureError(f"{name}: NaN or infinite value")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError(f"{name}: frequencies are not positive and strictly rising")
    return freq, values


def gain_at(freq, gain_db, target):
    """Gain in dB at one frequency, interpolated on a log frequency axis."""
    freq, gain_db = _checked(freq, gain_db, "gain_at")
    if not freq[0] <= target <= freq[-1]:
        raise MeasureError(f"gain_at: {target:g} Hz is outside {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.interp(math.log(target), np.log(freq), gain_db))


def cutoff(freq, gain_db, reference=100e3, drop=3.01):
    """First frequency above the reference where the gain falls `drop` dB under its value there."""
    freq, gain_db = _checked(freq, gain_db, "cutoff")
    level = gain_at(freq, gain_db, reference) - drop
    above = freq > reference
    indices = np.nonzero(above[1:] & (gain_db[1:] <= level) & (gain_db[:-1] > level))[0]
    if indices.size == 0:
        raise MeasureError(f"cutoff: no crossing {drop} dB under the gain at {reference:g} Hz")
    k = indices[0]
    # straight line in (log f, dB) between the two points that bracket the level
    share = (gain_db[k] - level) / (gain_db[k] - gain_db[k + 1])
    return float(math.exp(math.log(freq[k]) + share * (math.log(freq[k + 1]) - math.log(freq[k]))))


def attenuation(freq, gain_db, target, reference=100e3):
    """Gain at the reference less the gain at the target, in dB (positive when the target is lower)."""
    return gain_at(freq, gain_db, reference) - gain_at(freq, gain_db, target)


def peaking(freq, gain_db, reference=100e3):
    """Largest gain above the reference's, in dB, zero for a response that only falls."""
    freq, gain_db = _checked(freq, gain_db, "peaking")
    base = gain_at(freq, gain_db, reference)
    return max(0.0, float(np.max(gain_db[freq >= reference]) - base))


def rejection(freq, supply_db, passband_db, low, high):
    """Least rejection in dB over low..high: the passband gain less a path's gain at its highest (the supply's
    path to the output, or the filter's own stopband)."""
    freq, supply_db = _checked(freq, supply_db, "rejection")
    if not math.isfinite(passband_db):
        raise MeasureError("rejection: passband gain is not a number")
    if not 0 < low <= high:
        raise MeasureError(f"rejection: band {low:g} to {high:g} Hz is empty")
    inside = supply_db[(freq >= low) & (freq <= high)]
    # the band's ends read on the log axis, so a coarse grid still covers them
    edges = [gain_at(freq, supply_db, low), gain_at(freq, supply_db, high)]
    return float(passband_db - max(np.max(inside, initial=-np.inf), *edges))


def image_rejection(freq, h_i, h_q, low, high):
    """Least image rejection in dB over low..high from the two paths' complex responses.

    With r = H_Q / H_I = g exp(j phi), IRR = |1 + r|^2 / |1 - r|^2, which is symmetric in the two paths."""
    freq, h_i = _checked(freq, h_i, "image_rejection")
    _, h_q = _checked(freq, h_q, "image_rejection")
    if not 0 < low <= high:
        raise MeasureError(f"image_rejection: band {low:g} to {high:g} Hz is empty")
    if low < freq[0] or high > freq[-1]:
        raise MeasureError(f"image_rejection: band {low:g} to {high:g} Hz is outside "
                           f"{freq[0]:g} to {freq[-1]:g} Hz")
    if np.count_nonzero((freq >= low) & (freq <= high)) < 2:
        raise MeasureError(f"image_rejection: fewer than two points in {low:g} to {high:g} Hz")
    if np.any(h_i == 0) or np.any(h_q == 0):
        raise MeasureError("image_rejection: a path's response is zero")
    ratio = h_q / h_i

    # the band's ends read on the log axis, so a coarse grid still covers them; gain and phase are
    # interpolated in log |r| and arg r, which keeps the figure the same with the paths swapped
    axis = np.log(freq)
    log_gain, phase = np.log(np.abs(ratio)), np.unwrap(np.angle(ratio))
    edges = [np.exp(np.interp(math.log(f), axis, log_gain) + 1j * np.interp(math.log(f), axis, phase))
             for f in (low, high)]
    ratio = np.concatenate([ratio[(freq >= low) & (freq <= high)], edges])

    wanted = np.abs(1 + ratio) ** 2
    image = np.abs(1 - ratio) ** 2
    if np.any(wanted == 0):
        raise MeasureError("image_rejection: the paths are in antiphase, no wanted sideband")
    # paths that match exactly leave no image, and the figure is then infinite rather than an error
    with np.errstate(divide="ignore"):
        return float(np.min(10 * np.log10(wanted) - 10 * np.log10(image)))


def tone(time, signal, frequency, periods):
    """Peak amplitude and phase of one tone over the last whole `periods` of a waveform."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.size != signal.size or time.size < 16:
        raise MeasureError("tone: time and signal must be equal vectors of at least 16 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("tone: NaN in the waveform")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("tone: time is not strictly rising")
    window = periods / frequency
    if time[-1] - time[0] < window * (1 - 1e-9):
        raise MeasureError(f"tone: waveform shorter than {periods} periods of {frequency:g} Hz")
    inside = time[time >= time[-1] - window * (1 + 1e-9)]
    if inside.size < 2 or np.max(np.diff(inside)) > 1 / (8 * frequency):
        raise MeasureError(f"tone: time step too coarse for {frequency:g} Hz")
    count = max(64, int(round(periods * 64)))
    grid = time[-1] - window + (np.arange(count) + 0.5) * window / count
    samples = np.interp(grid, time, signal)
    phase = 2 * math.pi * frequency * grid
    real = 2 * np.mean(samples * np.cos(phase))
    imag = -2 * np.mean(samples * np.sin(phase))
    return float(math.hypot(real, imag)), float(math.atan2(imag, real))


def spectrum(time, signal, fundamental, periods, harmonics):
    """Peak amplitudes of the fundamental and its harmonics 2..harmonics."""
    return [tone(time, signal, k * fundamental, periods * k)[0] for k in range(1, harmonics + 1)]


def thd(time, signal, fundamental, periods, harmonics=7):
    """Total harmonic distortion in dB: power of harmonics 2..harmonics over the fundamental's."""
    amplitudes = spectrum(time, signal, fundamental, periods, harmonics)
    if amplitudes[0] <= 0:
        raise MeasureError("thd: no fundamental")
    distortion = sum(a * a for a in amplitudes[1:])
    if distortion <= 0:
        return -300.0
    return 10 * math.log10(distortion / amplitudes[0] ** 2)


def span_and_step(codes, cutoffs):
    """Tuning span as +-% about the middle and the largest step between neighbouring codes, in %."""
    codes = np.asarray(codes, dtype=float)
    cutoffs = np.asarray(cutoffs, dtype=float)
    if codes.size != cutoffs.size or codes.size < 2:
        raise MeasureError("span_and_step: need a cutoff for each of at least two codes")
    if not (np.all(np.isfinite(cutoffs)) and np.all(cutoffs > 0)):
        raise MeasureError("span_and_step: NaN or non-positive cutoff")
    order = np.argsort(codes)
    codes, cutoffs = codes[order], cutoffs[order]
    if np.any(np.diff(codes) != 1):
        raise MeasureError("span_and_step: codes must be consecutive with none repeated")
    span = 100 * (cutoffs.max() - cutoffs.min()) / (cutoffs.max() + cutoffs.min())
    lower = np.minimum(cutoffs[1:], cutoffs[:-1])
    step = 100 * np.max(np.abs(np.diff(cutoffs)) / lower)
    return float(span), float(step)


def unity_crossing(freq, loop_gain):
    """Frequency and phase margin in degrees at the first unity crossing of the loop gain (positive at DC)."""
    freq, loop_gain = _checked(freq, loop_gain, "phase_margin")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("phase_margin: loop gain is not above one at the lowest frequency")
    phase = np.unwrap(np.angle(loop_gain))
    if abs(phase[0]) > math.pi / 2:
        raise MeasureError("phase_margin: loop gain is not positive at the lowest frequency (sign)")
    indices = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if indices.size == 0:
        raise MeasureError("phase_margin: loop gain never falls to one")
    k = indices[0]
    x0, x1 = math.log(freq[k]), math.log(freq[k + 1])
    y0, y1 = math.log(magnitude[k]), math.log(magnitude[k + 1])
    share = y0 / (y0 - y1)
    crossing = phase[k] + share * (phase[k + 1] - phase[k])
    return float(math.exp(x0 + share * (x1 - x0))), float(180 + math.degrees(crossing))


def phase_margin(freq, loop_gain):
    """Phase margin in degrees at the first unity crossing of the loop gain (positive at DC)."""
    return unity_crossing(freq, loop_gain)[1]


def worst(values, lowest=True):
    """The worst of several readings of one figure: the lowest, or the highest."""
    values = [float(v) for v in values]
    if not values or any(not math.isfinite(v) for v in values):
        raise MeasureError("worst: no readings, or a NaN among them")
    return min(values) if lowest else max(values)


def saturation_margin(names, vds, vdsat):
    """Smallest |VDS| - |VDSAT| over devices (columns) and time (rows), with the device that sets it."""
    vds = np.atleast_2d(np.asarray(vds, dtype=float))
    vdsat = np.atleast_2d(np.asarray(vdsat, dtype=float))
    if vds.shape != vdsat.shape or vds.shape[1] != len(names) or vds.size == 0:
        raise MeasureError(f"saturation_margin: {vds.shape} VDS and {vdsat.shape} VDSAT for {len(names)} devices")
    if not (np.all(np.isfinite(vds)) and np.all(np.isfinite(vdsat))):
        raise MeasureError("saturation_margin: NaN in a device voltage")
    margins = np.min(np.abs(vds) - np.abs(vdsat), axis=0)
    k = int(np.argmin(margins))
    return float(margins[k]), names[k]


def dac_steps(codes, currents, units=None):
    """Offset in units (K), the largest step error in units and the largest relative step, in %. units gives
    the switched units at each code where they are not the code itself."""
    codes = np.asarray(codes, dtype=float)
    currents = np.asarray(currents, dtype=float)
    units = codes.copy() if units is None else np.asarray(units, dtype=float)
    if codes.size != currents.size or codes.size != units.size or codes.size < 3:
        raise MeasureError("dac_steps: need a current and a unit count for each of at least three codes")
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise MeasureError("dac_steps: NaN or non-positive current")
    order = np.argsort(codes)
    codes, currents, units = codes[order], currents[order], units[order]
    if np.any(np.diff(codes) != 1):
        raise MeasureError("dac_steps: codes must be consecutive with none repeated")
    if np.any(np.diff(units) <= 0):
        raise MeasureError("dac_steps: the unit count does not rise with the code")
    unit = (currents[-1] - currents[0]) / (units[-1] - units[0])
    if unit <= 0:
        raise MeasureError("dac_steps: the current does not rise with the code")
    steps = np.diff(currents)
    offset_units = currents[0] / unit - units[0]
    step_error = 100 * np.max(np.abs(steps / unit - np.diff(units)))
    relative = 100 * np.max(steps / currents[:-1])
    return float(offset_units), float(step_error), float(relative)
