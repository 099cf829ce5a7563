import math

import numpy as np
import pytest

from ratlaf import post
from ratlaf.measure import MeasureError

FREQ = 300e3


def waveform(folder, current, xstage, periods=6, step=5e-9, name="lin_x"):
    time = np.arange(0, periods / FREQ + step / 2, step)
    phase = 2 * math.pi * FREQ * time
    columns = [time]
    for amplitudes in (current, xstage):
        columns.append(1e-7 + sum(a * np.sin((k + 1) * phase) for k, a in enumerate(amplitudes)))
    lines = ["time i(vz) xstage"] + [" ".join(f"{v:.12e}" for v in row) for row in zip(*columns)]
    (folder / name).write_text("\n".join(lines) + "\n")


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def test_lin_x_known_harmonics(tmp_path, capsys):
    # 5 uA with its second 60 dB and its third 50 dB down; XF has a second 80 dB down
    waveform(tmp_path, [5e-6, 5e-9, 5e-6 * 10 ** (-50 / 20)], [0.05, 5e-6])
    post.lin_x(tmp_path)
    result = figures(capsys.readouterr().out)
    assert result["iz_peak_ua"] == pytest.approx(5.0, rel=1e-3)
    assert result["hd2_db"] == pytest.approx(-60.0, abs=0.1)
    assert result["hd3_db"] == pytest.approx(-50.0, abs=0.1)
    assert result["xf_hd2_db"] == pytest.approx(-80.0, abs=0.2)
    # XF's second, in phase with the current's, takes a tenth of it away
    assert result["x_hd2_db"] == pytest.approx(20 * math.log10(0.9e-3), abs=0.05)
    assert result["x_hd3_db"] == pytest.approx(-50.0, abs=0.1)


def test_lin_x_keeps_second_and_third_apart(tmp_path, capsys):
    waveform(tmp_path, [5e-6, 5e-6 * 10 ** (-50 / 20), 5e-9], [0.05])
    post.lin_x(tmp_path)
    result = figures(capsys.readouterr().out)
    assert result["hd2_db"] == pytest.approx(-50.0, abs=0.1)
    assert result["hd3_db"] == pytest.approx(-60.0, abs=0.1)


def test_lin_x_removes_what_xf_brings(tmp_path, capsys):
    # the current copies XF's second harmonic at the stage's gain of 1e-4 S, so the stage adds none
    waveform(tmp_path, [5e-6, 5e-9], [0.05, 5e-5])
    post.lin_x(tmp_path)
    result = figures(capsys.readouterr().out)
    assert result["hd2_db"] == pytest.approx(-60.0, abs=0.1)
    assert result["xf_hd2_db"] == pytest.approx(-60.0, abs=0.1)
    assert result["x_hd2_db"] < -120
    # the same harmonic with the opposite sign on XF: the stage's own is twice it, 6 dB up
    waveform(tmp_path, [5e-6, 5e-9], [0.05, -5e-5])
    post.lin_x(tmp_path)
    result = figures(capsys.readouterr().out)
    assert result["x_hd2_db"] == pytest.approx(-60.0 + 20 * math.log10(2), abs=0.1)


def test_phasors_catch_a_doubled_harmonic():
    time = np.arange(0, 4 / FREQ + 2.5e-9, 5e-9)
    phase = 2 * math.pi * FREQ * time
    first, second, _ = post.phasors(time, np.sin(phase) + 2e-3 * np.sin(2 * phase), FREQ, 4)
    assert post.decibels(second, first) == pytest.approx(20 * math.log10(2e-3), abs=0.05)


def test_lin_x_missing_or_garbled_data_fails(tmp_path):
    with pytest.raises(post.PostError, match="missing"):
        post.lin_x(tmp_path)
    (tmp_path / "lin_x").write_text("time i(vz)\n0 1\n1e-9 2\n")
    with pytest.raises(post.PostError, match="columns"):
        post.lin_x(tmp_path)
    waveform(tmp_path, [5e-6], [0.05], periods=2)
    with pytest.raises(MeasureError, match="shorter"):
        post.lin_x(tmp_path)
    waveform(tmp_path, [5e-6], [0.05])
    lines = (tmp_path / "lin_x").read_text().splitlines()
    lines[-1] = lines[-1].split()[0] + " nan 0.0"
    (tmp_path / "lin_x").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="NaN"):
        post.lin_x(tmp_path)
