import numpy as np
import pytest

from ratlaf import bench, measure

EXTRACTED = """* netlist
.subckt dvcccta_core A B
C1 A B 1f
M1 A B 0 0 n
.ends dvcccta_core

.subckt bias_dac IREF
R1 IREF 0 1k
.ends bias_dac
"""

SCHEMATIC = """* core
.subckt dvcccta_core A B
XM1 A B 0 0 nfet
.ends dvcccta_core
"""


def test_with_schematic_replaces_only_the_core():
    text = bench.with_schematic(EXTRACTED, "dvcccta_core", SCHEMATIC)
    assert "XM1 A B 0 0 nfet" in text
    assert "C1 A B 1f" not in text and "M1 A B 0 0 n\n" not in text
    assert ".subckt bias_dac IREF\nR1 IREF 0 1k\n.ends bias_dac" in text
    assert text.count(".subckt") == 2


def test_with_schematic_missing_cell_fails():
    with pytest.raises(bench.SimulationError, match="expected one"):
        bench.with_schematic(EXTRACTED.replace("dvcccta_core", "other"), "dvcccta_core", SCHEMATIC)
    with pytest.raises(bench.SimulationError, match="expected one"):
        bench.with_schematic(EXTRACTED, "dvcccta_core", "* empty\n")
    with pytest.raises(bench.SimulationError, match="expected one"):
        bench.with_schematic(EXTRACTED + EXTRACTED, "dvcccta_core", SCHEMATIC)


class FakeCorner:
    header = "HEADER"
    netlist = "NETLIST"
    one_path = False


def test_two_tones_puts_the_8mhz_source_in_series_with_the_1k():
    text = bench.two_tones(FakeCorner())
    assert "Vstop vin_source vin_tone SIN(0 0.05 8e+06)" in text
    assert "\nRin vin_tone vin 1000\n" in text
    assert "Rin vin_source vin" not in text
    # every node of the VIN drive is used twice: the tone source does not hang
    assert text.count("vin_tone") == 2 and text.count("vin_source") == 2


def test_two_tones_fails_without_the_source_resistor(monkeypatch):
    monkeypatch.setattr(bench, "testbench", lambda *args, **kwargs: "* no source resistor\n")
    with pytest.raises(bench.SimulationError, match="two tones"):
        bench.two_tones(FakeCorner())


class BenchCorner(FakeCorner):
    def __init__(self, folder, vdd=1.8):
        self.folder = folder
        self.name = "tt"
        self.header = folder / "header.spice"
        self.header.write_text(f"* corner\n.param vdd={vdd}\n.temp 27\n")


def test_code_pins_set_each_pin_to_its_bit():
    assert bench.code_pins(37, 1.8) == ["alter vd0 dc = 1.8", "alter vd1 dc = 0", "alter vd2 dc = 1.8",
                                        "alter vd3 dc = 0", "alter vd4 dc = 0", "alter vd5 dc = 1.8"]
    assert bench.code_pins(np.int64(16), 1.62)[3:5] == ["alter vd3 dc = 0", "alter vd4 dc = 1.62"]
    for code in (64, -1, 2.5, "8"):
        with pytest.raises(bench.SimulationError, match="code"):
            bench.code_pins(code, 1.8)


def test_psrr_drives_the_supply_alone(monkeypatch, tmp_path, capsys):
    freq = np.logspace(4, np.log10(2e7), 201)
    decks = []
    monkeypatch.setattr(bench, "ac_gain", lambda *args: {30: (freq, np.full(freq.size, -6.0))})
    monkeypatch.setattr(bench, "run", lambda corner, name, body, control: decks.append((body, control)) or "")
    monkeypatch.setattr(bench, "start_point", lambda corner, *args, **kwargs: "seed_0_macro.nodeset")
    monkeypatch.setattr(bench, "read_columns", lambda path, columns: np.column_stack(
        [freq, np.where(freq < 1e6, -40.0, -30.0)]))
    bench.supply_figures(BenchCorner(tmp_path), 30)
    body, control = decks[0]
    assert "Vin vin_source 0 DC {vcm}\n" in body
    assert body.endswith(".options klu gminsteps=-1 reltol=1e-05\n.include seed_0_macro.nodeset")
    assert "alter vsupply acmag = 1" in control and ".param code=30\n" in body and "alterparam" not in control
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["psrr_db"]) == pytest.approx(24.0)
    assert float(figures["psrr_10mhz_db"]) == pytest.approx(24.0)


def test_a_refused_trim_gives_the_noise_bench_no_figure(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(bench, "trim_part", lambda corner: (None, "gain out of range"))
    assert bench.bench_noise(BenchCorner(tmp_path)) == 0
    out = capsys.readouterr().out
    for figure in ("vn_uvrms", "psrr_db", "vos_mv"):
        assert figure not in out


def test_offset_fails_without_its_figure(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "run", lambda *args: "no figure here\n")
    monkeypatch.setattr(bench, "start_point", lambda corner, *args, **kwargs: None)
    with pytest.raises(bench.SimulationError, match="vos_mv"):
        bench.offset_figures(BenchCorner(tmp_path), 30)


def test_macro_testbench_keeps_the_q_input_quiet_and_loaded():
    text = bench.testbench(FakeCorner())
    assert "Vinq vinq_source 0 DC {vcm} AC 0" in text and "Rinq vinq_source vinq 1000" in text
    assert "Cloadq voutq 0 2e-13" in text
    assert "Xlpf vin vinq vout voutq vcm iref d0 d1 d2 d3 d4 d5 vdd 0 ratlaf" in text


def test_one_path_testbench_holds_the_i_ladder_on_the_shared_dac():
    corner = FakeCorner()
    corner.one_path = True
    text = bench.testbench(corner)
    assert " ratlaf\n" not in text + "\n" and "vinq" not in text
    dac = [line for line in text.splitlines() if line.startswith(("Xdac", "+"))]
    # sixteen outputs and two buffer biases: the I path's eight and its buffer's, the rest on VDD
    pins = " ".join(dac).replace("+", "").split()[8:-3]
    assert pins[:8] == ["ibi1", "ibi2", "ibi3", "ibi4", "idi1", "idi2", "idi3", "idi4"]
    assert pins[8:16] == ["vdd"] * 8 and pins[16:] == ["ibufi", "vdd"]


def fake_paths(monkeypatch, tmp_path, q_gain=1.0, columns=5):
    freq = np.logspace(4, 8, 401)
    h_i = 0.5 / (1 + 1j * freq / 2e6) ** 4
    h_q = q_gain * h_i
    data = np.column_stack([freq, h_i.real, h_i.imag, h_q.real, h_q.imag])[:, :columns]
    monkeypatch.setattr(bench, "run", lambda *args: np.savetxt(tmp_path / "paths.dat", data,
                                                               header="frequency h_i h_i h_q h_q", comments=""))
    monkeypatch.setattr(bench, "start_point", lambda corner, *args, **kwargs: None)


def test_path_responses_read_both_paths_from_one_sweep(monkeypatch, tmp_path):
    fake_paths(monkeypatch, tmp_path, q_gain=1.1)
    freq, h_i, h_q = bench.path_responses(BenchCorner(tmp_path), 30)
    assert freq.size == 401 and np.allclose(h_q / h_i, 1.1)
    assert measure.image_rejection(freq, h_i, h_q, *bench.IQ_BAND) == pytest.approx(26.44, abs=0.01)


def test_path_responses_refuse_a_file_without_the_q_path(monkeypatch, tmp_path):
    fake_paths(monkeypatch, tmp_path, columns=3)
    with pytest.raises(bench.SimulationError, match="columns"):
        bench.path_responses(BenchCorner(tmp_path), 30)


def test_a_refused_part_fails_every_sampled_flag_of_the_trim(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(bench, "trim_part", lambda corner: (None, "gain out of its window"))
    assert bench.bench_trim(BenchCorner(tmp_path)) == 0
    out = capsys.readouterr().out
    for flag in ("peak_ok", "irr_ok", "irr30_ok"):
        assert f"{flag} = 0" in out


RAW = """Title: * seed
Date: today
Plotname: Operating Point
Flags: real
No. Variables: 8
No. Points: 1
Variables:
\t0\tv(vdd)\tvoltage
\t1\tv(xi.x1.z)\tvoltage
\t2\tv(m.xi.x1.xm1.msky130_fd_pr__nfet_01v8#body)\tvoltage
\t3\tv(refi)\tvoltage
\t4\ti(vsupply)\tcurrent
\t5\tv(xdac.xibi2)\tvoltage
\t6\tv(vcm)\tvoltage
\t7\tv(vout)\tvoltage
Values:
 0\t1.800000000000000e+00
\t9.000000000000000e-01
\t1.000000000000000e-03
\t1.015000000000000e+00
\t-8.000000000000000e-04
\t2.500000000000000e-01
\t1.015000000000000e+00
\t1.021000000000000e+00
"""


def test_operating_point_reads_node_voltages_only(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(RAW)
    assert bench.read_operating_point(path) == {"vdd": 1.8, "xi.x1.z": 0.9, "refi": 1.015, "xdac.xibi2": 0.25,
                                                 "vcm": 1.015, "vout": 1.021}


def test_operating_point_fails_on_a_short_or_missing_file(tmp_path):
    with pytest.raises(bench.SimulationError, match="not written"):
        bench.read_operating_point(tmp_path / "none.raw")
    path = tmp_path / "short.raw"
    path.write_text(RAW.rsplit("\n", 2)[0] + "\n")
    with pytest.raises(bench.SimulationError, match="values for 8 variables"):
        bench.read_operating_point(path)
    path.write_text(RAW.replace("No. Points: 1", "No. Points: 2"))
    with pytest.raises(bench.SimulationError, match="2 points"):
        bench.read_operating_point(path)
    path.write_text("garbage\n")
    with pytest.raises(bench.SimulationError, match="not an ASCII raw"):
        bench.read_operating_point(path)


def test_macro_guess_copies_each_i_node_to_its_q_twin():
    one_path = {"vdd": 1.8, "vin": 1.01, "vout": 1.02, "refi": 1.015, "ibufi": 0.7, "ibi3": 0.95, "idi1": 0.91,
                "xi.x2.z": 0.6, "xbufi.gate": 0.3, "xdac.nref": 0.5, "xdac.xibi2": 0.25, "xdac.xibq2": 1.7}
    guess = bench.macro_nodesets(one_path)
    assert guess["xlpf.xi.x2.z"] == guess["xlpf.xq.x2.z"] == 0.6
    assert guess["xlpf.xbufi.gate"] == guess["xlpf.xbufq.gate"] == 0.3
    assert guess["xlpf.refi"] == guess["xlpf.refq"] == 1.015
    assert guess["xlpf.ibufq"] == 0.7 and guess["xlpf.ibq3"] == 0.95 and guess["xlpf.idq1"] == 0.91
    assert guess["vinq"] == 1.01 and guess["voutq"] == 1.02 and guess["vdd"] == 1.8
    # the Q output's cascode follows its I twin, not the VDD that the one-path deck ties it to
    assert guess["xlpf.xdac.xibq2"] == 0.25 and guess["xlpf.xdac.nref"] == 0.5
    assert "xi.x2.z" not in guess and "refi" not in guess


def test_macro_guess_fails_on_a_node_it_cannot_place():
    with pytest.raises(bench.SimulationError, match="no place"):
        bench.macro_nodesets({"xother.n1": 0.5})
    with pytest.raises(bench.SimulationError, match="no I twin"):
        bench.macro_nodesets({"xdac.xidq4": 1.8})


def test_start_point_runs_the_one_path_deck_once(monkeypatch, tmp_path):
    decks = []

    def fake_run(corner, name, body, control):
        decks.append((name, body, control))
        (tmp_path / f"{name}.raw").write_text(RAW.replace("\t1.800000000000000e+00", "\t1.700000000000000e+00"))
        return ""

    monkeypatch.setattr(bench, "run", fake_run)
    corner = BenchCorner(tmp_path)
    corner.netlist = tmp_path / "cells.spice"
    macro = bench.start_point(corner)
    assert len(decks) == 1 and "Xi vin vout refi" in decks[0][1] and "Xlpf" not in decks[0][1]
    assert ".param code=32\n" in decks[0][1] and "op\nwrite seed_0.raw" in decks[0][2]
    assert macro.name == "seed_0_macro.nodeset"
    assert ".nodeset v(xlpf.refq)=1.015\n" in macro.read_text() and ".nodeset v(vdd)=1.7\n" in macro.read_text()
    # the same point serves the one-path decks; another header runs a session of its own
    one_path = bench.start_point(corner, one_path=True)
    assert ".nodeset v(refi)=1.015\n" in one_path.read_text() and len(decks) == 1
    assert bench.start_point(corner) == macro and len(decks) == 1
    other = tmp_path / "header_85C.spice"
    other.write_text("* hot\n")
    assert bench.start_point(corner, other).name == "seed_1_macro.nodeset" and len(decks) == 2


def test_start_point_leaves_the_code_nodes_free(monkeypatch, tmp_path):
    raw = RAW.replace("No. Variables: 8", "No. Variables: 11").replace(
        "\t7\tv(vout)\tvoltage\n", "\t7\tv(vout)\tvoltage\n\t8\tv(d3)\tvoltage\n\t9\tv(xdac.bit3)\tvoltage\n"
        "\t10\tv(vin_source)\tvoltage\n")
    raw = raw.rstrip("\n") + "\n\t1.8e+00\n\t0.0e+00\n\t1.0e+00\n"

    def fake_run(corner, name, body, control):
        (tmp_path / f"{name}.raw").write_text(raw)
        return ""

    monkeypatch.setattr(bench, "run", fake_run)
    corner = BenchCorner(tmp_path)
    corner.netlist = tmp_path / "cells.spice"
    text = bench.start_point(corner, one_path=True).read_text()
    assert "v(d3)" not in text and "bit3" not in text and ".nodeset v(xdac.xibi2)=0.25\n" in text
    assert "_source" not in text


def test_seed_far_from_vcm_is_refused():
    good = {"vout": 1.02, "refi": 1.016, "vcm": 1.015}
    bench.check_seed(good, "seed_0.raw")
    with pytest.raises(bench.SimulationError, match="VOUT - VCM -1015.0 mV"):
        bench.check_seed({**good, "vout": 0.0}, "seed_0.raw")
    with pytest.raises(bench.SimulationError, match="REF - VCM 85.0 mV"):
        bench.check_seed({**good, "refi": 1.1}, "seed_0.raw")
    with pytest.raises(bench.SimulationError, match="no refi"):
        bench.check_seed({"vout": 1.0, "vcm": 1.0}, "seed_0.raw")


def test_ac_gain_sets_the_first_code_in_the_deck_and_alters_the_pins_for_the_rest(monkeypatch, tmp_path):
    decks = []
    freq = np.logspace(5, 7, 11)

    def fake_run(corner, name, body, control):
        decks.append((name, body, control))
        for code in (8, 32, 56):
            np.savetxt(tmp_path / f"{name}_{code}.dat", np.column_stack([freq, np.full(freq.size, -code)]),
                       header="frequency gain", comments="")
        return ""

    monkeypatch.setattr(bench, "run", fake_run)
    monkeypatch.setattr(bench, "start_point", lambda corner, *args, **kwargs: "seed_0_macro.nodeset")
    corner = BenchCorner(tmp_path, vdd=1.62)
    corner.vdd = 1.62
    responses = bench.ac_gain(corner, "trim_read", [8, 32, 56], "100k", "10meg", 50)
    assert len(decks) == 1
    name, body, control = decks[0]
    assert ".param code=8\n" in body and ".include seed_0_macro.nodeset" in body
    # code 32 turns bit 3 off and bit 5 on before the second sweep
    second = control.index("wrdata trim_read_8.dat")
    assert control.index("alter vd3 dc = 0", second) < control.index("wrdata trim_read_32.dat")
    assert control.index("alter vd5 dc = 1.62", second) < control.index("wrdata trim_read_32.dat")
    assert [responses[code][1][0] for code in (8, 32, 56)] == [-8, -32, -56]


# the thd bench's response sweep, 100 kHz to 10 MHz at 100 points a decade
THD_PART_FREQ = 1e5 * 10 ** (np.arange(201) / 100)


def thd_part(monkeypatch, fc, code=40):
    """The thd bench on a stand-in part: a fourth-order response of cutoff fc and a clean 100 mVpp tone."""
    gain = -6.0 - 10 * np.log10(1 + (THD_PART_FREQ / fc) ** 8)
    monkeypatch.setattr(bench, "trim_part", lambda corner: (code, ""))
    monkeypatch.setattr(bench, "ac_gain", lambda corner, name, codes, *sweep: {code: (THD_PART_FREQ, gain)})
    time = np.arange(0, 7 / bench.THD_FREQ, 20e-9)
    monkeypatch.setattr(bench, "transient", lambda *args: (time, [1.0 + 0.05 * np.sin(2 * np.pi * bench.THD_FREQ * time)]))


def test_thd_bench_reads_the_trimmed_cutoff_against_the_window(monkeypatch, tmp_path, capsys):
    corner = BenchCorner(tmp_path)
    corner.sampled = False
    thd_part(monkeypatch, 2.0e6)
    assert bench.bench_thd(corner) == 0
    figures = bench.printed(capsys.readouterr().out)
    assert figures["fc_mhz"] == pytest.approx(2.0, abs=0.002)
    assert figures["trimmed_ok"] == 1 and figures["thd_ok"] == 1
    # just outside the window on each side, and half and twice the cutoff
    for fc in (1.91e6, 2.09e6, 1.0e6, 4.0e6):
        thd_part(monkeypatch, fc)
        assert bench.bench_thd(corner) == 0
        figures = bench.printed(capsys.readouterr().out)
        assert figures["fc_mhz"] == pytest.approx(fc / 1e6, rel=1e-3)
        assert figures["trimmed_ok"] == 0


def test_a_refused_trim_fails_both_flags_of_the_thd_bench(monkeypatch, tmp_path, capsys):
    corner = BenchCorner(tmp_path)
    corner.sampled = False
    monkeypatch.setattr(bench, "trim_part", lambda corner: (None, "fit residual 3.1% is above the guard"))
    assert bench.bench_thd(corner) == 0
    out = capsys.readouterr().out
    assert "thd_ok = 0" in out and "trimmed_ok = 0" in out and "fc_mhz" not in out


def test_a_response_without_a_cutoff_fails_both_flags_of_the_thd_bench(monkeypatch, tmp_path, capsys):
    corner = BenchCorner(tmp_path)
    corner.sampled = False
    thd_part(monkeypatch, 2.0e6)
    monkeypatch.setattr(bench, "ac_gain", lambda corner, name, codes, *sweep: {
        40: (THD_PART_FREQ, np.full(THD_PART_FREQ.size, -6.0))})
    assert bench.bench_thd(corner) == 0
    out = capsys.readouterr().out
    assert "thd_ok = 0" in out and "trimmed_ok = 0" in out and "thd_db" not in out
