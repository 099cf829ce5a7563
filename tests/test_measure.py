import math

import numpy as np
import pytest

from ratlaf import measure
from ratlaf.measure import MeasureError


def butterworth(freq, fc, order=4, gain_db=-6.0206):
    return gain_db - 10 * np.log10(1 + (freq / fc) ** (2 * order))


FREQ = np.logspace(4, 7.3, 400)


def test_cutoff_known_answer():
    assert measure.cutoff(FREQ, butterworth(FREQ, 2.0e6)) == pytest.approx(2.0e6, rel=2e-3)


def test_cutoff_on_the_tune_grid():
    # 200 points a decade, as the tune bench sweeps: each cutoff to 0.01 %, so a 3 % step reads true
    freq = np.logspace(5, math.log10(5e6), 341)
    for fc in np.linspace(1.0e6, 1.06e6, 25):
        assert measure.cutoff(freq, butterworth(freq, fc)) == pytest.approx(fc, rel=1e-4)


def test_cutoff_catches_factor_two():
    assert measure.cutoff(FREQ, butterworth(FREQ, 1.0e6)) == pytest.approx(1.0e6, rel=2e-3)


def test_cutoff_without_crossing_fails():
    with pytest.raises(MeasureError, match="no crossing"):
        measure.cutoff(FREQ, np.full(FREQ.size, -6.0))


def test_cutoff_garbled_inputs_fail():
    gain = butterworth(FREQ, 2.0e6)
    with pytest.raises(MeasureError, match="NaN"):
        measure.cutoff(FREQ, np.where(FREQ > 1e6, np.nan, gain))
    with pytest.raises(MeasureError, match="rising"):
        measure.cutoff(FREQ[::-1], gain[::-1])
    with pytest.raises(MeasureError, match="values"):
        measure.cutoff(FREQ, gain[:-1])


def test_attenuation_at_4mhz():
    # fourth order, one octave above the cutoff: 10 log10(1 + 2^8) = 24.08 dB
    assert measure.attenuation(FREQ, butterworth(FREQ, 2.0e6), 4.0e6) == pytest.approx(24.08, abs=0.05)


def test_peaking_sign():
    second = -10 * np.log10((1 - (FREQ / 2e6) ** 2) ** 2 + (FREQ / 2e6 / 1.5) ** 2)
    # Q = 1.5: peak 20 log10(Q / sqrt(1 - 1/(4 Q^2))) = 4.03 dB
    assert measure.peaking(FREQ, second) == pytest.approx(4.03, abs=0.05)
    assert measure.peaking(FREQ, butterworth(FREQ, 2e6)) == pytest.approx(0.0, abs=1e-6)


def sine(amplitudes, fundamental=300e3, periods=4, step=2e-9):
    time = np.arange(0, periods / fundamental + step / 2, step)
    signal = sum(a * np.sin(2 * math.pi * (k + 1) * fundamental * time) for k, a in enumerate(amplitudes))
    return time, 0.95 + signal


def test_tone_amplitude_known():
    time, signal = sine([0.05])
    amplitude, _phase = measure.tone(time, signal, 300e3, 4)
    assert amplitude == pytest.approx(0.05, rel=1e-3)


def test_thd_known_third_harmonic():
    time, signal = sine([0.05, 0.0, 0.0005])
    assert measure.thd(time, signal, 300e3, 4) == pytest.approx(-40.0, abs=0.05)


def test_thd_two_harmonics_add_in_power():
    time, signal = sine([0.05, 0.0005, 0.0005])
    assert measure.thd(time, signal, 300e3, 4) == pytest.approx(-40.0 + 10 * math.log10(2), abs=0.05)


def test_tone_short_or_coarse_waveform_fails():
    time, signal = sine([0.05], periods=1)
    with pytest.raises(MeasureError, match="shorter"):
        measure.tone(time, signal, 300e3, 4)
    time, signal = sine([0.05], step=2e-7)
    with pytest.raises(MeasureError, match="coarse"):
        measure.thd(time, signal, 300e3, 1)
    time, signal = sine([0.05])
    signal[100] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        measure.tone(time, signal, 300e3, 4)


def test_span_and_step_known():
    codes = np.arange(64)
    cutoffs = 2e6 * np.sqrt((22 + codes) / 54)
    span, step = measure.span_and_step(codes, cutoffs)
    high, low = math.sqrt(85 / 54), math.sqrt(22 / 54)
    assert span == pytest.approx(100 * (high - low) / (high + low), rel=1e-9)
    assert step == pytest.approx(100 * (math.sqrt(23 / 22) - 1), rel=1e-9)


def test_step_counts_a_fall_as_well_as_a_rise():
    codes = np.arange(4)
    rising = measure.span_and_step(codes, [1.0, 1.10, 1.12, 1.14])[1]
    falling = measure.span_and_step(codes, [1.0, 1.02, 1.04, 0.94])[1]
    assert rising == pytest.approx(10.0)
    assert falling == pytest.approx(100 * 0.10 / 0.94)


def test_span_missing_code_fails():
    with pytest.raises(MeasureError, match="consecutive"):
        measure.span_and_step([0, 1, 3], [1.0, 1.1, 1.2])
    with pytest.raises(MeasureError, match="NaN"):
        measure.span_and_step([0, 1, 2], [1.0, float("nan"), 1.2])


def two_pole_loop(freq, dc_gain, first, second):
    s = 2j * math.pi * freq
    return dc_gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def analytic_margin(dc_gain, first, second):
    freq = np.logspace(0, 10, 200001)
    loop = two_pole_loop(freq, dc_gain, first, second)
    k = np.argmin(np.abs(np.abs(loop) - 1))
    return 180 - math.degrees(math.atan(freq[k] / first) + math.atan(freq[k] / second))


def test_phase_margin_two_pole_known():
    freq = np.logspace(2, 10, 801)
    loop = two_pole_loop(freq, 1e3, 1e4, 2e7)
    expected = analytic_margin(1e3, 1e4, 2e7)
    assert measure.phase_margin(freq, loop) == pytest.approx(expected, abs=0.3)
    assert 55 < expected < 70


def test_phase_margin_sign_and_range_errors():
    freq = np.logspace(2, 10, 801)
    loop = two_pole_loop(freq, 1e3, 1e4, 2e7)
    with pytest.raises(MeasureError, match="sign"):
        measure.phase_margin(freq, -loop)
    with pytest.raises(MeasureError, match="never falls"):
        measure.phase_margin(freq[:200], loop[:200])
    with pytest.raises(MeasureError, match="above one"):
        measure.phase_margin(freq, loop / 1e4)


def test_worst_picks_either_order():
    assert measure.worst([48.0, 71.0]) == 48.0
    assert measure.worst([71.0, 48.0]) == 48.0
    assert measure.worst([3.0, 7.5], lowest=False) == 7.5
    assert measure.worst([7.5, 3.0], lowest=False) == 7.5
    with pytest.raises(MeasureError):
        measure.worst([])
    with pytest.raises(MeasureError):
        measure.worst([1.0, float("nan")])


def test_saturation_margin_known_and_either_order():
    vds = np.array([[0.40, -0.30], [0.20, -0.35]])
    vdsat = np.array([[0.10, -0.12], [0.10, -0.12]])
    assert measure.saturation_margin(["n", "p"], vds, vdsat) == (pytest.approx(0.10), "n")
    assert measure.saturation_margin(["p", "n"], vds[:, ::-1], vdsat[:, ::-1]) == (pytest.approx(0.10), "n")
    # a PMOS with negative voltages counts by magnitude, and a device in triode comes out negative
    margin, name = measure.saturation_margin(["n", "p"], [[0.4, -0.05]], [[0.1, -0.12]])
    assert (margin, name) == (pytest.approx(-0.07), "p")


def test_saturation_margin_garbled_fails():
    with pytest.raises(MeasureError, match="NaN"):
        measure.saturation_margin(["n"], [[np.nan]], [[0.1]])
    with pytest.raises(MeasureError, match="devices"):
        measure.saturation_margin(["n", "p"], [[0.4]], [[0.1]])
    with pytest.raises(MeasureError, match="devices"):
        measure.saturation_margin(["n"], [[0.4, 0.3]], [[0.1]])


DAC_CODES = np.arange(64)


def test_dac_steps_known_answer():
    offset, error, relative = measure.dac_steps(DAC_CODES, 0.1e-6 * (22 + DAC_CODES))
    assert offset == pytest.approx(22, abs=1e-9)
    assert error == pytest.approx(0, abs=1e-9)
    assert relative == pytest.approx(100 / 22, rel=1e-9)


def test_dac_steps_sees_a_doubled_unit_and_a_halved_offset():
    currents = 0.1e-6 * (22 + DAC_CODES)
    currents[1:] += 0.1e-6
    offset, error, relative = measure.dac_steps(DAC_CODES, currents)
    assert error == pytest.approx(100 * (2 / (64 / 63) - 1), rel=1e-6)
    assert relative == pytest.approx(100 * 2 / 22, rel=1e-6)
    offset, _, _ = measure.dac_steps(DAC_CODES, 0.1e-6 * (11 + DAC_CODES))
    assert offset == pytest.approx(11, abs=1e-9)


def test_dac_steps_counts_a_heavier_msb():
    units = DAC_CODES + (DAC_CODES >= 32)
    currents = 0.1e-6 * (26 + units)
    offset, error, _ = measure.dac_steps(DAC_CODES, currents, units)
    assert offset == pytest.approx(26) and error == pytest.approx(0, abs=1e-9)
    # read as binary, a unit is 64/63 of the true one and the two-unit jump at code 32 is 2 * 63/64 of it
    _, error, _ = measure.dac_steps(DAC_CODES, currents)
    assert error == pytest.approx(100 * (2 * 63 / 64 - 1))
    with pytest.raises(measure.MeasureError, match="unit count"):
        measure.dac_steps(DAC_CODES, currents, units[::-1])
    with pytest.raises(measure.MeasureError, match="unit count for each"):
        measure.dac_steps(DAC_CODES, currents, units[:10])


def test_dac_steps_any_order():
    currents = 0.1e-6 * (22 + DAC_CODES)
    forward = measure.dac_steps(DAC_CODES, currents)
    assert measure.dac_steps(DAC_CODES[::-1], currents[::-1]) == pytest.approx(forward)


def test_dac_steps_garbled_inputs_fail():
    currents = 0.1e-6 * (22 + DAC_CODES)
    with pytest.raises(MeasureError, match="NaN"):
        measure.dac_steps(DAC_CODES, np.where(DAC_CODES == 5, np.nan, currents))
    with pytest.raises(MeasureError, match="consecutive"):
        measure.dac_steps(np.delete(DAC_CODES, 7), np.delete(currents, 7))
    with pytest.raises(MeasureError, match="rise"):
        measure.dac_steps(DAC_CODES, currents[::-1])
    with pytest.raises(MeasureError, match="each"):
        measure.dac_steps(DAC_CODES, currents[:-1])


def supply_path(freq, low_db=-40.0, corner=300e3):
    # flat at low frequency, then rising 20 dB a decade, as a capacitive path does
    return low_db + 10 * np.log10(1 + (freq / corner) ** 2)


PSRR_FREQ = np.logspace(4, math.log10(2e7), 301)


def test_rejection_known_answer():
    supply = supply_path(PSRR_FREQ)
    # the worst point in 10 kHz to 2 MHz is 2 MHz: -40 + 10 log10(1 + (2/0.3)^2) = -23.43 dB
    expected = -6.0 - (-40.0 + 10 * math.log10(1 + (2e6 / 300e3) ** 2))
    assert measure.rejection(PSRR_FREQ, supply, -6.0, 10e3, 2e6) == pytest.approx(expected, abs=0.02)
    assert expected == pytest.approx(17.43, abs=0.01)
    # one frequency alone reads the curve there
    at_10mhz = -6.0 - (-40.0 + 10 * math.log10(1 + (10e6 / 300e3) ** 2))
    assert measure.rejection(PSRR_FREQ, supply, -6.0, 10e6, 10e6) == pytest.approx(at_10mhz, abs=0.02)


def test_rejection_sign_and_factor_two():
    flat = np.full(PSRR_FREQ.size, -40.0)
    assert measure.rejection(PSRR_FREQ, flat, -6.0, 10e3, 2e6) == pytest.approx(34.0)
    # twice the supply path (6 dB more) is 6 dB less rejection, not more
    assert measure.rejection(PSRR_FREQ, flat + 20 * math.log10(2), -6.0, 10e3, 2e6) == pytest.approx(
        34.0 - 6.02, abs=0.01)


def test_rejection_picks_the_worst_point_either_way():
    rising = supply_path(PSRR_FREQ)
    falling = rising[::-1] - rising[-1] + rising[0]
    band = (PSRR_FREQ >= 10e3) & (PSRR_FREQ <= 2e6)
    for supply in (rising, falling):
        assert measure.rejection(PSRR_FREQ, supply, -6.0, 10e3, 2e6) == pytest.approx(
            -6.0 - np.max(supply[band]), abs=0.05)
    # a peak inside the band counts, and one outside it does not
    peaked = np.full(PSRR_FREQ.size, -40.0)
    peaked[np.argmin(np.abs(PSRR_FREQ - 500e3))] = -20.0
    peaked[np.argmin(np.abs(PSRR_FREQ - 8e6))] = -10.0
    assert measure.rejection(PSRR_FREQ, peaked, -6.0, 10e3, 2e6) == pytest.approx(14.0)


def test_rejection_garbled_inputs_fail():
    supply = supply_path(PSRR_FREQ)
    with pytest.raises(MeasureError, match="NaN"):
        measure.rejection(PSRR_FREQ, np.where(PSRR_FREQ > 1e6, np.nan, supply), -6.0, 10e3, 2e6)
    with pytest.raises(MeasureError, match="outside"):
        measure.rejection(PSRR_FREQ[PSRR_FREQ > 20e3], supply[PSRR_FREQ > 20e3], -6.0, 10e3, 2e6)
    with pytest.raises(MeasureError, match="values"):
        measure.rejection(PSRR_FREQ, supply[:-1], -6.0, 10e3, 2e6)
    with pytest.raises(MeasureError, match="passband"):
        measure.rejection(PSRR_FREQ, supply, float("nan"), 10e3, 2e6)
    with pytest.raises(MeasureError, match="empty"):
        measure.rejection(PSRR_FREQ, supply, -6.0, 2e6, 10e3)


# 1.5 MHz falls between two points of this grid, as it does on the trim bench's sweep
IQ_FREQ = np.logspace(5, 7, 201)


def iq_pair(gain=1.0, phase_deg=0.0):
    h_i = 0.5 / (1 + 1j * IQ_FREQ / 2e6)
    return h_i, h_i * gain * np.exp(1j * math.radians(phase_deg))


def test_image_rejection_known_answers():
    # gain 1.1 alone: 4.41 / 0.01, 26.44 dB; phase 2 degrees alone: cot^2(1 degree), 35.16 dB
    assert measure.image_rejection(IQ_FREQ, *iq_pair(gain=1.1), 100e3, 1.5e6) == pytest.approx(26.444, abs=0.01)
    assert measure.image_rejection(IQ_FREQ, *iq_pair(phase_deg=2.0), 100e3, 1.5e6) == pytest.approx(35.16, abs=0.01)
    # twice the gain error costs about 6 dB, a factor of 2 in the image
    assert measure.image_rejection(IQ_FREQ, *iq_pair(gain=1.02), 100e3, 1.5e6) == pytest.approx(40.09, abs=0.02)
    assert measure.image_rejection(IQ_FREQ, *iq_pair(gain=1.04), 100e3, 1.5e6) == pytest.approx(34.15, abs=0.02)


def test_image_rejection_is_symmetric_and_picks_the_worst_point_either_way():
    h_i, h_q = iq_pair(gain=1.1)
    assert measure.image_rejection(IQ_FREQ, h_q, h_i, 100e3, 1.5e6) == pytest.approx(26.44, abs=0.02)
    # a phase error growing with frequency is worst at the band's top, one falling with it at the bottom
    growing = np.exp(1j * np.radians(4.0 * IQ_FREQ / 1.5e6))
    base = 0.5 / (1 + 1j * IQ_FREQ / 2e6)
    worst_top = 20 * math.log10(1 / math.tan(math.radians(2.0)))
    assert measure.image_rejection(IQ_FREQ, base, base * growing, 100e3, 1.5e6) == pytest.approx(worst_top, abs=0.05)
    falling = np.exp(1j * np.radians(4.0 * 100e3 / IQ_FREQ))
    assert measure.image_rejection(IQ_FREQ, base * falling, base, 100e3, 1.5e6) == pytest.approx(worst_top, abs=0.05)
    # an error outside the band does not count
    spike = base.copy()
    spike[IQ_FREQ > 3e6] *= 2
    assert measure.image_rejection(IQ_FREQ, base, spike, 100e3, 1.5e6) == math.inf


def test_image_rejection_garbled_inputs_fail():
    h_i, h_q = iq_pair(gain=1.1)
    with pytest.raises(MeasureError, match="NaN"):
        measure.image_rejection(IQ_FREQ, h_i, np.where(IQ_FREQ > 1e6, np.nan, h_q), 100e3, 1.5e6)
    with pytest.raises(MeasureError, match="values"):
        measure.image_rejection(IQ_FREQ, h_i, h_q[:-1], 100e3, 1.5e6)
    with pytest.raises(MeasureError, match="empty"):
        measure.image_rejection(IQ_FREQ, h_i, h_q, 1.5e6, 100e3)
    with pytest.raises(MeasureError, match="outside"):
        measure.image_rejection(IQ_FREQ, h_i, h_q, 20e6, 30e6)
    with pytest.raises(MeasureError, match="fewer than two"):
        measure.image_rejection(IQ_FREQ, h_i, h_q, 1.001e6, 1.002e6)
    with pytest.raises(MeasureError, match="zero"):
        measure.image_rejection(IQ_FREQ, np.zeros_like(h_i), h_q, 100e3, 1.5e6)


# image rejection on a fourth-order low-pass, on a grid with points on the band's ends
IRR_FREQ = np.union1d(np.logspace(4, 7, 181), [1.5e6])


def lowpass(freq, fc=2e6):
    s = 1j * freq / fc
    return 0.5 / ((s ** 2 + 0.765 * s + 1) * (s ** 2 + 1.848 * s + 1))


def test_irr_known_answers():
    h_i = lowpass(IRR_FREQ)
    # g = 1.1, phi = 0: (2.1 / 0.1)^2 = 441
    assert measure.image_rejection(IRR_FREQ, h_i, 1.1 * h_i, 100e3, 1.5e6) == pytest.approx(26.444, abs=1e-3)
    # g = 1, phi = 2 deg: cot^2(1 deg)
    rotated = h_i * np.exp(1j * math.radians(2))
    expected = 20 * math.log10(1 / math.tan(math.radians(1)))
    assert expected == pytest.approx(35.16, abs=0.01)
    assert measure.image_rejection(IRR_FREQ, h_i, rotated, 100e3, 1.5e6) == pytest.approx(expected, abs=1e-6)


def test_irr_factor_of_two_and_sign():
    h_i = lowpass(IRR_FREQ)
    # g = 2: (3 / 1)^2, 9.54 dB, as a power ratio and not an amplitude one
    assert measure.image_rejection(IRR_FREQ, h_i, 2 * h_i, 100e3, 1.5e6) == pytest.approx(9.542, abs=1e-3)
    # a Q path of the opposite sign puts the wanted tone on the image
    assert measure.image_rejection(IRR_FREQ, h_i, -1.1 * h_i, 100e3, 1.5e6) == pytest.approx(-26.444, abs=1e-3)
    # matched paths leave no image
    assert measure.image_rejection(IRR_FREQ, h_i, h_i, 100e3, 1.5e6) > 200


def test_irr_is_the_same_with_the_paths_swapped():
    h_i = lowpass(IRR_FREQ)
    h_q = lowpass(IRR_FREQ, 2.04e6) * 1.02
    forward = measure.image_rejection(IRR_FREQ, h_i, h_q, 100e3, 1.5e6)
    assert measure.image_rejection(IRR_FREQ, h_q, h_i, 100e3, 1.5e6) == pytest.approx(forward, abs=1e-9)
    assert 15 < forward < 40


def test_irr_picks_the_least_either_way():
    h_i = lowpass(IRR_FREQ)
    # phase error rising with frequency: 0.5 deg at 100 kHz to 5 deg at 1.5 MHz and on
    rising = np.interp(np.log(IRR_FREQ), np.log([100e3, 1.5e6]), [0.5, 5.0])
    falling = np.interp(np.log(IRR_FREQ), np.log([100e3, 1.5e6]), [5.0, 0.5])
    for degrees, worst in ((rising, 5.0), (falling, 5.0)):
        h_q = h_i * np.exp(1j * np.radians(degrees))
        expected = 20 * math.log10(1 / math.tan(math.radians(worst / 2)))
        assert measure.image_rejection(IRR_FREQ, h_i, h_q, 100e3, 1.5e6) == pytest.approx(expected, abs=1e-6)
        assert measure.image_rejection(IRR_FREQ, h_q, h_i, 100e3, 1.5e6) == pytest.approx(expected, abs=1e-6)
    # a bad point inside the band counts, and one outside it does not
    h_q = h_i.copy()
    h_q[np.argmin(np.abs(IRR_FREQ - 500e3))] *= 1.1
    h_q[np.argmin(np.abs(IRR_FREQ - 5e6))] *= 2
    assert measure.image_rejection(IRR_FREQ, h_i, h_q, 100e3, 1.5e6) == pytest.approx(26.444, abs=1e-3)


def test_irr_garbled_inputs_fail():
    h_i = lowpass(IRR_FREQ)
    h_q = 1.1 * h_i
    with pytest.raises(MeasureError, match="empty"):
        measure.image_rejection(IRR_FREQ, h_i, h_q, 1.5e6, 100e3)
    with pytest.raises(MeasureError, match="outside"):
        measure.image_rejection(IRR_FREQ[IRR_FREQ > 200e3], h_i[IRR_FREQ > 200e3], h_q[IRR_FREQ > 200e3], 100e3, 1.5e6)
    with pytest.raises(MeasureError, match="NaN"):
        measure.image_rejection(IRR_FREQ, np.where(IRR_FREQ > 1e6, np.nan, h_i), h_q, 100e3, 1.5e6)
    with pytest.raises(MeasureError, match="NaN"):
        measure.image_rejection(IRR_FREQ, h_i, np.where(IRR_FREQ > 1e6, np.nan, h_q), 100e3, 1.5e6)
    with pytest.raises(MeasureError, match="values"):
        measure.image_rejection(IRR_FREQ, h_i, h_q[:-1], 100e3, 1.5e6)
    with pytest.raises(MeasureError, match="values"):
        measure.image_rejection(IRR_FREQ, h_i[:-1], h_q, 100e3, 1.5e6)
    with pytest.raises(MeasureError, match="zero"):
        measure.image_rejection(IRR_FREQ, h_i, np.zeros(IRR_FREQ.size, dtype=complex), 100e3, 1.5e6)
