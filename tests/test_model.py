"""The filter model: known answers of the ideal ladder, a factor of 2 seen, and garbled parameters refused."""

import copy
import math

import numpy as np
import pytest

from ratlaf import bench, model

RX = 10e3
BOLTZMANN = 1.380649e-23


def lc_ladder(freq, elements, f0=2e6):
    """VOUT / VS of the doubly terminated ladder Rs - L1 - C1 - L2 - C2 || RL (Rs = RL = 1), by chain matrices."""
    out = []
    for f in freq:
        s = 1j * f / f0
        chain = np.eye(2, dtype=complex)
        for k, value in enumerate(elements):
            step = np.array([[1, s * value], [0, 1]]) if k % 2 == 0 else np.array([[1, 0], [s * value, 1]])
            chain = chain @ step
        a, b, c, d = chain.ravel()
        # source 1 Ohm in front, load 1 Ohm behind: VS = (A + B/RL) V2 + Rs (C + D/RL) V2
        out.append(1 / (a + b + c + d))
    return np.array(out)


def parts(rx=RX):
    cells = [model.Cell.ideal(rx) for _ in range(4)]
    return cells, model.Top.ideal(rx)


FREQ = np.logspace(5, 7, 41)


def test_ideal_integrators_give_the_butterworth():
    lpf = model.ideal()
    figures = lpf.figures()
    # the -3.01 dB point of a Butterworth at 2.0 MHz (3.0103 dB is exactly 2.0 MHz)
    assert figures["fc_hz"] == pytest.approx(2.0e6, rel=5e-5)
    assert figures["gain_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert figures["peak_db"] < 1e-6
    assert np.allclose(lpf.response(FREQ), model.butterworth(FREQ), rtol=1e-9, atol=1e-12)
    assert np.allclose(lpf.response(FREQ), lc_ladder(FREQ, model.PROTOTYPE), rtol=1e-9, atol=1e-12)


def test_cutoff_follows_one_over_rx_c():
    # every capacitor 10 % larger moves the whole response down by 10 %
    cells, top = parts()
    for branch in top.branches:
        branch.c *= 1.1
    assert model.Filter(cells, top).figures()["fc_hz"] == pytest.approx(2.0e6 / 1.1, rel=1e-4)


@pytest.mark.parametrize("k", range(4))
def test_a_factor_of_two_in_one_capacitor_is_seen(k):
    cells, top = parts()
    top.branches[k].c *= 2
    elements = list(model.PROTOTYPE)
    elements[k] *= 2
    response = model.Filter(cells, top).response(FREQ)
    assert np.allclose(response, lc_ladder(FREQ, elements), rtol=1e-9, atol=1e-12)
    assert np.max(np.abs(np.abs(response) - np.abs(model.butterworth(FREQ)))) > 0.05


@pytest.mark.parametrize("k", (1, 2))
def test_a_factor_of_two_in_a_lossless_cells_rx_is_its_capacitor_doubled(k):
    cells, top = parts()
    cells[k] = model.Cell.ideal(2 * RX)
    cells[k].gm = 1 / RX
    elements = list(model.PROTOTYPE)
    elements[k] *= 2
    assert np.allclose(model.Filter(cells, top).response(FREQ), lc_ladder(FREQ, elements), rtol=1e-9, atol=1e-12)


@pytest.mark.parametrize("k", (0, 3))
def test_a_factor_of_two_in_a_lossy_cells_rx_halves_its_dc_gain(k):
    # twice Rx with gm unchanged: that state is G/gm = 1/2 of its input at DC, and VOUT = VIN/3
    cells, top = parts()
    cells[k] = model.Cell.ideal(2 * RX)
    cells[k].gm = 1 / RX
    assert model.Filter(cells, top).figures()["gain_db"] == pytest.approx(20 * math.log10(1 / 3), abs=1e-3)


@pytest.mark.parametrize("k", (0, 3))
def test_a_rest_current_in_a_lossy_cell_gives_half_of_it_times_rx(k):
    cells, top = parts()
    cells[k].iz_rest = 1e-6
    assert model.Filter(cells, top).offset() == pytest.approx(5e-3, rel=1e-6)
    cells[k].iz_rest = -2e-6
    assert model.Filter(cells, top).offset() == pytest.approx(-10e-3, rel=1e-6)


def test_source_resistance_noise_through_the_butterworth():
    lpf = model.ideal()
    freq = np.array([1e3, 1e6, 3e6])
    source = math.sqrt(4 * BOLTZMANN * 300.15 * 1e3)
    assert np.allclose(lpf.noise_density(freq), source * np.abs(model.butterworth(freq)), rtol=1e-9)
    grid = np.logspace(3, math.log10(4e6), 20001)
    expected = source * math.sqrt(np.trapezoid(np.abs(model.butterworth(grid)) ** 2, grid))
    assert lpf.noise() == pytest.approx(expected, rel=2e-3)


def test_a_cell_noise_current_reaches_vout_through_its_transimpedance():
    # 10 pA/sqrt(Hz) into VOUT (the lossy I4) reads Rx/2 times it at low frequency, like the offset above
    cells, top = parts()
    top.rs = 1e-6  # VIN held by a 1 uOhm source, whose own noise 4kT Rs is then nil
    cells[3].noise_lossy = np.array([10e-12, 10e-12])
    assert model.Filter(cells, top).noise_density([1e3])[0] == pytest.approx(10e-12 * RX / 2, rel=1e-4)
    cells[3].noise_lossy = np.array([20e-12, 20e-12])
    assert model.Filter(cells, top).noise_density([1e3])[0] == pytest.approx(20e-12 * RX / 2, rel=1e-4)


def test_excess_phase_adds_peaking_and_more_adds_more():
    peaks = []
    for lag in (0.0, 2.0, 4.0):
        cells, top = parts()
        for cell in cells:
            cell.lag_deg = lag
        peaks.append(model.Filter(cells, top).figures()["peak_db"])
    assert peaks[0] < 1e-6 < peaks[1] < peaks[2]
    # the architecture's budget table: 2 and 4 degrees on every integrator give 0.33 and 1.03 dB
    assert peaks[1] == pytest.approx(0.33, abs=0.05)
    assert peaks[2] == pytest.approx(1.03, abs=0.1)


def cell_params():
    params = model.Cell.ideal(RX).to_dict()
    return params


def test_cell_parameters_round_trip():
    params = cell_params()
    assert model.Cell.from_dict(params).to_dict() == params


@pytest.mark.parametrize("key", ["rx", "alpha", "beta", "gm", "lag_deg", "cy2", "yz_im", "noise_lossy",
                                 "bias_freq", "port_freq"])
def test_a_missing_parameter_fails(key):
    params = cell_params()
    del params[key]
    with pytest.raises(model.ModelError, match=key):
        model.Cell.from_dict(params)


@pytest.mark.parametrize("key, value", [("rx", "ten"), ("rx", float("nan")), ("rx", -1e4), ("gm", 0.0),
                                        ("alpha", None), ("cy1", -1e-15), ("lag_deg", float("inf"))])
def test_a_garbled_parameter_fails(key, value):
    params = cell_params()
    params[key] = value
    with pytest.raises(model.ModelError, match=key):
        model.Cell.from_dict(params)


def test_garbled_noise_curves_fail():
    params = cell_params()
    params["noise_lossless"] = [1e-12]
    with pytest.raises(model.ModelError):
        model.Cell.from_dict(params)
    params = cell_params()
    params["noise_freq"] = [4e6, 1e3]
    with pytest.raises(model.ModelError, match="rising"):
        model.Cell.from_dict(params)
    params = cell_params()
    params["noise_freq"] = [1e3, 1e6]
    with pytest.raises(model.ModelError, match="cover"):
        model.Cell.from_dict(params)
    params = cell_params()
    params["noise_lossy"] = [1e-12, float("nan")]
    with pytest.raises(model.ModelError, match="NaN"):
        model.Cell.from_dict(params)


def test_garbled_top_fails():
    good = model.Top.ideal().to_dict()
    assert model.Top.from_dict(good).to_dict() == good
    for change in ({"branches": good["branches"][:3]}, {"wires": [0.0, 0.0, float("nan"), 0.0]},
                   {"rs": 0.0}, {"ref_r": -1.0}, {"ref_noise": [0.0]}):
        broken = copy.deepcopy(good)
        broken.update(change)
        with pytest.raises(model.ModelError):
            model.Top.from_dict(broken)
    broken = copy.deepcopy(good)
    del broken["branches"][1]["c"]
    with pytest.raises(model.ModelError, match="branch 2"):
        model.Top.from_dict(broken)


def test_the_leapfrog_needs_four_cells():
    cells, top = parts()
    with pytest.raises(model.ModelError, match="four cells"):
        model.Filter(cells[:3], top)


# ---- the model bench's deck text and log reading ----

@pytest.mark.parametrize("name", bench.MODEL_CELL_DECKS)
def test_the_cell_benches_keep_the_lines_the_model_bench_sets(name):
    text = bench.cell_deck_text(name, 34, 4.5e-6, 4.6e-6, "HEADER", "NETLIST")
    assert ".include HEADER\n.include NETLIST\n" in text
    assert ".param ibias=4.500000e-06" in text and ".param idbias=4.600000e-06" in text
    assert "set codes = ( 34 )" in text and "set codes = ( 0 32 63 )" not in text
    assert "$ROOT" not in text and "10Meg" not in text


def test_a_deck_without_the_line_to_set_fails():
    with pytest.raises(bench.SimulationError, match="expected one"):
        bench.replace_once("* deck\n.param other=1\n", r"^\.param ibias=.*$", ".param ibias=1", "deck")
    with pytest.raises(bench.SimulationError, match="found 2"):
        bench.replace_once(".param ibias=1\n.param ibias=2\n", r"^\.param ibias=.*$", ".param ibias=3", "deck")


def test_printed_reads_figures_and_skips_other_lines():
    log = "rx_kohm_34 = 9.5\nNote: x = y\nalpha_34 = -1.5e-3\nbeta_34 =\n"
    assert bench.printed(log) == {"rx_kohm_34": 9.5, "alpha_34": -1.5e-3}
