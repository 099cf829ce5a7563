import math

import numpy as np
import pytest

from ratlaf import measure, post
from ratlaf.measure import MeasureError
from ratlaf.post import PostError


def loop_gain(freq, unity, delay):
    # one pole far below the crossing and a pure delay, so the margin is 90 - 360 unity delay
    pole = 5e3
    return (unity / pole) / (1 + 1j * freq / pole) * np.exp(-2j * math.pi * freq * delay)


FREQ = np.logspace(4, 9.5, 600)


def write_loop(path, gain):
    # the bench writes v(xf) and v(fb), and T = -v(XF) / v(FB); take v(fb) = 1
    xf = -gain
    rows = np.column_stack([FREQ, xf.real, xf.imag, np.ones(FREQ.size), np.zeros(FREQ.size)])
    np.savetxt(path, rows, header="frequency v(xf) v(xf) v(fb) v(fb)", comments="")


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line)}


def test_unity_crossing_known_answer():
    frequency, margin = measure.unity_crossing(FREQ, loop_gain(FREQ, 50e6, 2.5e-9))
    assert frequency == pytest.approx(50e6, rel=0.01)
    assert margin == pytest.approx(45.0, abs=0.5)


def test_unity_crossing_catches_factor_two():
    frequency, margin = measure.unity_crossing(FREQ, loop_gain(FREQ, 100e6, 2.5e-9))
    assert frequency == pytest.approx(100e6, rel=0.01)
    assert margin == pytest.approx(0.0, abs=0.5)


@pytest.mark.parametrize("low", [0, 63])
def test_xloop_prints_each_code_and_the_worst(tmp_path, capsys, low):
    for code in post.XLOOP_CODES:
        delay = 2.5e-9 if code == low else 1e-9
        write_loop(tmp_path / f"xloop_{code}", loop_gain(FREQ, 50e6, delay))
    post.xloop(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values[f"pm_code{low}_deg"] == pytest.approx(45.0, abs=0.5)
    assert values["pm_deg"] == pytest.approx(45.0, abs=0.5)
    assert values["ugf_code63_mhz"] == pytest.approx(50.0, rel=0.01)


def test_xloop_missing_code_fails(tmp_path):
    write_loop(tmp_path / "xloop_0", loop_gain(FREQ, 50e6, 1e-9))
    with pytest.raises(PostError, match="xloop_63"):
        post.xloop(tmp_path)


def test_xloop_wrong_columns_fail(tmp_path):
    for code in post.XLOOP_CODES:
        np.savetxt(tmp_path / f"xloop_{code}", np.ones((10, 3)), header="a b c", comments="")
    with pytest.raises(PostError, match="columns"):
        post.xloop(tmp_path)


def write_wave(path, amplitudes, offset=1.0, periods=8, step=2e-9):
    time = np.arange(0, periods / post.CELL_TONE + step / 2, step)
    wave = offset + sum(a * np.sin(2 * math.pi * (k + 1) * post.CELL_TONE * time + 0.3 * k)
                        for k, a in enumerate(amplitudes))
    np.savetxt(path, np.column_stack([time, wave]), header="time wave", comments="")


def test_lin_dvcc_second_harmonic_in_mv(tmp_path, capsys):
    write_wave(tmp_path / "lin_dvcc", [1e-3, 5e-5, 1e-6])
    post.lin_dvcc(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values["hd2_mv"] == pytest.approx(0.05, rel=0.01)
    assert values["error_fund_mv"] == pytest.approx(1.0, rel=0.01)


def test_lin_ta_harmonics_below_the_fundamental(tmp_path, capsys):
    fundamental = post.TA_DRIVE * 100e-6
    write_wave(tmp_path / "lin_ta", [fundamental, fundamental * 10 ** (-50 / 20), fundamental * 10 ** (-58 / 20)],
               offset=-3e-6)
    post.lin_ta(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values["gm_us"] == pytest.approx(100.0, rel=0.01)
    assert values["hd2_db"] == pytest.approx(-50.0, abs=0.1)
    assert values["hd3_db"] == pytest.approx(-58.0, abs=0.1)


def test_lin_ta_without_signal_fails(tmp_path):
    write_wave(tmp_path / "lin_ta", [0.0, 0.0, 0.0])
    with pytest.raises(PostError, match="no fundamental"):
        post.lin_ta(tmp_path)


def test_lin_waveform_garbled_fails(tmp_path):
    write_wave(tmp_path / "lin_dvcc", [1e-3, 5e-5], periods=2)
    with pytest.raises(MeasureError, match="shorter"):
        post.lin_dvcc(tmp_path)
    path = tmp_path / "lin_ta"
    write_wave(path, [5e-6, 1e-9, 1e-9])
    lines = path.read_text().splitlines()
    lines[100] = lines[100].split()[0] + " nan"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="NaN"):
        post.lin_ta(tmp_path)
    lines[100] = "simulation interrupted"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PostError, match="unreadable"):
        post.lin_ta(tmp_path)


def test_lin_missing_file_fails(tmp_path):
    with pytest.raises(PostError, match="missing"):
        post.lin_dvcc(tmp_path)


def test_main_without_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["lin_ta"]) == 1
