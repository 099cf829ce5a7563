"""The model's records: the drive's phase convention, the harmonics through the ladder, and bad inputs."""

import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ratlaf import model, records

ROOT = Path(__file__).resolve().parent.parent
RX = 10e3


def ngspice_sin(line, time):
    """Evaluates an ngspice SIN(VO VA FREQ TD THETA PHASE) source line, VCM taken as 0."""
    args = re.search(r"SIN\(\{vcm\} (\S+) (\S+) (\S+) (\S+) (\S+)\)", line).groups()
    amplitude, freq, delay, _damping, phase = (float(a) for a in args)
    return amplitude * np.sin(2 * math.pi * freq * (time - delay) + math.radians(phase))


@pytest.mark.parametrize("phasor", [0.05, -0.05, 0.03j, 0.02 - 0.04j])
def test_sine_source_is_the_real_part_of_the_phasor(phasor):
    time = np.linspace(0, 2 / 300e3, 41)
    expected = np.real(phasor * np.exp(2j * math.pi * 300e3 * time))
    line = records.sine_source("V1", "n1", phasor)
    assert line.startswith("V1 n1 0 DC {vcm} SIN(")
    assert np.allclose(ngspice_sin(line, time), expected, atol=1e-8)


def test_a_harmonic_current_at_vout_reads_through_the_ladder():
    lpf = model.ideal(RX)
    # 1 uA of second harmonic into VOUT; at 600 kHz the ladder's impedance there is close to its DC value Rx/2
    z = abs(np.linalg.inv(lpf.matrix(2j * math.pi * 600e3))[model.VOUT, model.VOUT])
    thd, hd2, hd3 = records.distortion(lpf, 0.05, {2: [0, 0, 0, 1e-6], 3: [0, 0, 0, 0]})
    assert hd2 == pytest.approx(20 * math.log10(1e-6 * z / 0.05), abs=1e-9)
    assert z == pytest.approx(RX / 2, rel=0.02)
    assert thd == pytest.approx(hd2, abs=1e-9)
    assert hd3 < -250
    # twice the current is 6.02 dB more, and a third harmonic of the same size adds its power
    assert records.distortion(lpf, 0.05, {2: [0, 0, 0, 2e-6], 3: [0, 0, 0, 0]})[1] == pytest.approx(hd2 + 6.0206,
                                                                                                     abs=1e-3)
    both = records.distortion(lpf, 0.05, {2: [0, 0, 0, 1e-6], 3: [0, 0, 0, 1e-6]})
    assert both[0] > hd2 and both[2] > -100


def test_equal_and_opposite_currents_in_one_node_cancel():
    lpf = model.ideal(RX)
    thd, hd2, _ = records.distortion(lpf, 0.05, {2: [1e-6, 0, 0, 0], 3: [0, 0, 0, 0]})
    assert hd2 > -100
    assert records.distortion(lpf, 0.05, {2: [1e-6 - 1e-6, 0, 0, 0], 3: [0, 0, 0, 0]})[1] < -250


def test_distortion_refuses_a_short_list_or_no_fundamental():
    lpf = model.ideal(RX)
    with pytest.raises(records.RecordError, match="expected 4"):
        records.distortion(lpf, 0.05, {2: [1e-6, 0, 0], 3: [0, 0, 0, 0]})
    with pytest.raises(records.RecordError, match="fundamental"):
        records.distortion(lpf, 0.0, {2: [1e-6, 0, 0, 0], 3: [0, 0, 0, 0]})
    with pytest.raises(records.RecordError, match="harmonics 2 and 3"):
        records.distortion(lpf, 0.05, {2: [1e-6, 0, 0, 0]})


def test_a_run_without_the_model_bench_fails(tmp_path):
    with pytest.raises(records.RecordError, match="missing"):
        records.corner_of(tmp_path, "tt", tmp_path / "work")


def model_folder(tmp_path, header):
    folder = tmp_path / "model" / "ss_cold"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text("* cells\n")
    (folder / "model_params.json").write_text("{}")
    return tmp_path


HEADER = "* ss_cold\n.param MC_MM_SWITCH=0\n.option seed=1 \n.temp -20\n.param vdd=1.62\n"


def test_a_mismatch_sample_switches_mismatch_on_with_its_seed(tmp_path):
    run = model_folder(tmp_path, HEADER)
    corner = records.corner_of(run, "ss_cold", tmp_path / "work", temp=85, seed=10007)
    text = corner.header.read_text()
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=10007" in text and ".temp 85" in text
    assert corner.vdd == 1.62 and corner.temp == 85


def test_a_header_without_the_mismatch_switch_fails(tmp_path):
    run = model_folder(tmp_path, HEADER.replace(".param MC_MM_SWITCH=0\n", ""))
    with pytest.raises(records.RecordError, match="mismatch"):
        records.corner_of(run, "ss_cold", tmp_path / "work", seed=5)


def test_drift_code_needs_one_code_at_both_temperatures(tmp_path):
    for temp, code in ((-20, 24), (85, 24)):
        folder = tmp_path / "drift" / f"tt_temp_{temp}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"code = {code}\nfc_mhz = 2.2\n")
    assert records.drift_code(tmp_path, "tt") == 24
    (tmp_path / "drift" / "tt_temp_85" / "command.log").write_text("code = 25\n")
    with pytest.raises(records.RecordError, match="one code"):
        records.drift_code(tmp_path, "tt")
    with pytest.raises(records.RecordError, match="one code"):
        records.drift_code(tmp_path, "ff_hot")


def test_an_empty_record_is_not_written(tmp_path):
    with pytest.raises(records.RecordError, match="no rows"):
        records.write(tmp_path / "thd.csv", [])


def test_the_plots_refuse_a_missing_run(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), "--run", str(tmp_path / "none"),
                             "--records", str(tmp_path), "--stamp", str(tmp_path / "stamp"), "--out", str(tmp_path)],
                            capture_output=True, text=True, env={"MPLBACKEND": "Agg", "PATH": "/usr/bin:/bin",
                                                                  "MPLCONFIGDIR": str(tmp_path)})
    assert result.returncode == 1 and "stamp" in result.stderr
    (tmp_path / "stamp").write_text("signoff run of test\n")
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), "--run", str(tmp_path / "none"),
                             "--records", str(tmp_path), "--stamp", str(tmp_path / "stamp"), "--out", str(tmp_path)],
                            capture_output=True, text=True, env={"MPLBACKEND": "Agg", "PATH": "/usr/bin:/bin",
                                                                  "MPLCONFIGDIR": str(tmp_path)})
    assert result.returncode == 1 and "plots:" in result.stderr and "none" in result.stderr
    assert not list(tmp_path.glob("*.png"))


def test_records_refuse_an_unknown_record_and_a_missing_run(tmp_path, capsys):
    assert records.main(["--run", str(tmp_path), "--out", str(tmp_path / "out"), "noise"]) == 1
    assert "no record named noise" in capsys.readouterr().err
    assert records.main(["--run", str(tmp_path), "--out", str(tmp_path / "out"), "drift"]) == 1
    assert "one code" in capsys.readouterr().err


# the I/Q record on stand-in numbers for the DAC's currents and the cell benches
STANDIN_IB = 1e-6


def iq_run(tmp_path):
    run = model_folder(tmp_path, HEADER)
    params = {"code": 36, "cell": model.Cell.ideal(RX).to_dict(), "top": model.Top.ideal(RX).to_dict()}
    (run / "model" / "ss_cold" / "model_params.json").write_text(json.dumps(params))
    return run


def standin_dac(ib_i, ib_q):
    def dac_currents(corner, code):
        assert "MC_MM_SWITCH=1" in corner.header.read_text()
        return {"ib_i": list(ib_i), "id_i": list(ib_i), "ib_q": list(ib_q), "id_q": list(ib_q),
                "ibuf_i": 20e-6, "ibuf_q": 20e-6}
    return dac_currents


def standin_cells(calls):
    """Rx and gm follow the bias as in the cell (gm Rx held), and each call's seed and bias are kept."""
    def small_signal_parameters(corner, code, ibias, idbias):
        seed = int(re.search(r"(?m)^\.option seed=(\d+)", corner.header.read_text()).group(1))
        calls.append((corner.folder.name, seed, ibias, idbias))
        rx = RX * STANDIN_IB / ibias
        return {"rx": rx, "gm": 1 / rx}
    return small_signal_parameters


def test_iq_part_takes_each_paths_own_currents_and_seeds(tmp_path, monkeypatch):
    run = iq_run(tmp_path)
    ib_i = [STANDIN_IB * f for f in (1.0, 1.01, 0.99, 1.0)]
    ib_q = [1.02 * i for i in ib_i]
    calls = []
    monkeypatch.setattr(records.bench, "dac_currents", standin_dac(ib_i, ib_q))
    monkeypatch.setattr(records.bench, "small_signal_parameters", standin_cells(calls))
    row = records.iq_task(run, 3, tmp_path / "work")

    # eight cells, I then Q, each from its own seed at its own path's current
    assert [c[0] for c in calls] == [f"{p}_cell{k}" for p in "iq" for k in range(1, 5)]
    assert [c[1] for c in calls] == [records.IQ_CELL_SEED + 8 * 3 + k for k in range(1, 9)]
    assert [c[2] for c in calls] == pytest.approx(ib_i + ib_q)

    # Q's bias 2 % up: its Rx 2 % down and its cutoff 2 % up, and the paths no longer match
    assert row["fc_q_mhz"] / row["fc_i_mhz"] == pytest.approx(1.02, rel=2e-3)
    assert 10 < row["irr_db"] < 40
    assert row["irr_ok"] == int(row["irr_db"] >= 20) and row["irr30_ok"] == int(row["irr_db"] >= 30)


def test_iq_part_with_matched_paths_has_no_image(tmp_path, monkeypatch):
    run = iq_run(tmp_path)
    monkeypatch.setattr(records.bench, "dac_currents", standin_dac([STANDIN_IB] * 4, [STANDIN_IB] * 4))
    monkeypatch.setattr(records.bench, "small_signal_parameters", standin_cells([]))
    row = records.iq_task(run, 1, tmp_path / "work")
    assert row["irr_db"] > 200 and row["irr_ok"] == 1 and row["irr30_ok"] == 1
    assert row["fc_i_mhz"] == pytest.approx(2.0, rel=1e-4) and row["fc_q_mhz"] == row["fc_i_mhz"]


def test_a_lossy_cell_gain_error_on_q_reads_as_the_analysis_has_it(tmp_path, monkeypatch):
    # ln H moves by about 0.69 per unit gain error of a lossy cell: 2 % on I4 of Q gives |1 - r| of about
    # 0.0138 at low frequency, IRR about 20 log10(2 / 0.0138) = 43 dB
    run = iq_run(tmp_path)
    monkeypatch.setattr(records.bench, "dac_currents", standin_dac([STANDIN_IB] * 4, [STANDIN_IB] * 4))
    calls = []

    def cells(corner, code, ibias, idbias):
        calls.append(corner.folder.name)
        return {"alpha": 1.02} if corner.folder.name == "q_cell4" else {}
    monkeypatch.setattr(records.bench, "small_signal_parameters", cells)
    row = records.iq_task(run, 1, tmp_path / "work")
    assert len(calls) == 8
    assert 38 < row["irr_db"] < 46


@pytest.mark.parametrize("dac, message", [
    (([1e-6] * 4, [1e-6] * 4, 20e-6), "not the macro's currents"),
    ({"ib_i": [1e-6] * 4, "id_i": [1e-6] * 4, "ib_q": [1e-6] * 4, "ibuf_i": 2e-5, "ibuf_q": 2e-5}, "no id_q"),
    ({"ib_i": [1e-6] * 3, "id_i": [1e-6] * 4, "ib_q": [1e-6] * 4, "id_q": [1e-6] * 4}, "four positive"),
    ({"ib_i": [1e-6] * 4, "id_i": [1e-6] * 4, "ib_q": [1e-6, -1e-6, 1e-6, 1e-6], "id_q": [1e-6] * 4},
     "four positive"),
    ({"ib_i": [1e-6] * 4, "id_i": [float("nan")] * 4, "ib_q": [1e-6] * 4, "id_q": [1e-6] * 4}, "four positive"),
    ({"ib_i": "1u", "id_i": [1e-6] * 4, "ib_q": [1e-6] * 4, "id_q": [1e-6] * 4}, "not a list of numbers"),
])
def test_a_garbled_dac_operating_point_fails(dac, message):
    with pytest.raises(records.RecordError, match=message):
        records.path_currents(dac)


def test_the_iq_record_writes_its_shares(tmp_path):
    rows = [{"part": 1, "irr_db": 25.0, "irr_ok": 1, "irr30_ok": 0},
            {"part": 2, "irr_db": 18.0, "irr_ok": 0, "irr30_ok": 0},
            {"part": 3, "irr_db": 33.0, "irr_ok": 1, "irr30_ok": 1},
            {"part": 4, "irr_db": 31.0, "irr_ok": 1, "irr30_ok": 1}]
    records.write(tmp_path / "iq.csv", rows, records.iq_notes(rows))
    text = (tmp_path / "iq.csv").read_text()
    assert "# irr_ok share = 0.750 of 4 parts" in text and "# irr30_ok share = 0.500 of 4 parts" in text


def plots(tmp_path, *figures):
    return subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), "--run", str(tmp_path / "run"),
                           "--records", str(tmp_path), "--stamp", str(tmp_path / "stamp"), "--out",
                           str(tmp_path / "out"), *figures],
                          capture_output=True, text=True, env={"MPLBACKEND": "Agg", "PATH": "/usr/bin:/bin",
                                                                "MPLCONFIGDIR": str(tmp_path)})


def test_the_iq_plot_sets_the_model_beside_the_trim_samples(tmp_path):
    (tmp_path / "stamp").write_text("signoff run of test\n")
    (tmp_path / "out").mkdir()
    good = (ROOT / "tests" / "cases" / "iq" / "good.log").read_text()
    for n in range(1, 41):
        folder = tmp_path / "run" / "trim" / f"ss_cold_sample_{n}"
        folder.mkdir(parents=True)
        irr = 15.0 + n / 2
        (folder / "command.log").write_text(good.replace("irr_db = 27.415", f"irr_db = {irr:.3f}")
                                            .replace("irr_ok = 1", f"irr_ok = {int(irr >= 20)}"))
    rows = [{"part": p, "irr_db": 20.0 + p / 4, "irr_ok": 1, "irr30_ok": int(20 + p / 4 >= 30)} for p in range(1, 41)]
    records.write(tmp_path / "iq.csv", rows, records.iq_notes(rows))

    result = plots(tmp_path, "iq")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "out" / "ds_iq.png").stat().st_size > 1000
    text = (tmp_path / "out" / "ds_iq_table.rst").read_text()
    # model 20.25 to 30 dB: 40 of 40 at 20 dB and one at 30 dB; transistors 15.5 to 35 dB: 31 at 20 dB
    # (samples 10 to 40) and 11 at 30 dB (samples 30 to 40)
    assert re.search(r"(?m)^model\s+40\s+1\.000\s+0\.025\s+20\.2\s+25\.1\s+30\.0$", text), text
    assert re.search(r"(?m)^transistors, trim\s+40\s+0\.775\s+0\.275\s+15\.5\s+25\.2\s+35\.0$", text), text

    # one sample garbled: no figure and no table
    (tmp_path / "out" / "ds_iq.png").unlink()
    (tmp_path / "out" / "ds_iq_table.rst").unlink()
    (tmp_path / "run" / "trim" / "ss_cold_sample_17" / "command.log").write_text("irr_db = \nirr_ok = 1\n")
    result = plots(tmp_path, "iq")
    assert result.returncode == 1 and "ss_cold_sample_17" in result.stderr
    assert not list((tmp_path / "out").iterdir())


def test_the_plots_refuse_an_unknown_figure(tmp_path):
    (tmp_path / "stamp").write_text("signoff run of test\n")
    result = plots(tmp_path, "iq_match")
    assert result.returncode == 1 and "no figure named iq_match" in result.stderr


def test_the_iq_record_refuses_a_missing_run_and_the_old_dac_interface(tmp_path, monkeypatch, capsys):
    assert records.main(["--run", str(tmp_path), "--out", str(tmp_path / "out"), "--jobs", "1", "--parts", "1",
                         "iq"]) == 1
    assert "model_params.json" in capsys.readouterr().err
    run = iq_run(tmp_path)
    monkeypatch.setattr(records.bench, "dac_currents", lambda corner, code: ([1e-6] * 4, [1e-6] * 4, 2e-5))
    with pytest.raises(records.RecordError, match="not the macro's currents"):
        records.iq_task(run, 1, tmp_path / "work")
    assert not (tmp_path / "out" / "iq.csv").exists()
