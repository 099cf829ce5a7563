import numpy as np
import pytest

from ratlaf import bench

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
    def __init__(self, folder):
        self.folder = folder
        self.name = "tt"


def test_psrr_drives_the_supply_alone(monkeypatch, tmp_path, capsys):
    freq = np.logspace(4, np.log10(2e7), 201)
    decks = []
    monkeypatch.setattr(bench, "trim_part", lambda corner: (30, ""))
    monkeypatch.setattr(bench, "ac_gain", lambda *args: {30: (freq, np.full(freq.size, -6.0))})
    monkeypatch.setattr(bench, "run", lambda corner, name, body, control: decks.append((body, control)) or "")
    monkeypatch.setattr(bench, "read_columns", lambda path, columns: np.column_stack(
        [freq, np.where(freq < 1e6, -40.0, -30.0)]))
    assert bench.bench_psrr(BenchCorner(tmp_path)) == 0
    body, control = decks[0]
    assert "Vin vin_source 0 DC {vcm}\n" in body
    assert "alter vsupply acmag = 1" in control and "alterparam code=30" in control
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["psrr_db"]) == pytest.approx(24.0)
    assert float(figures["psrr_10mhz_db"]) == pytest.approx(24.0)


def test_psrr_and_offset_fail_on_a_refused_trim(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "trim_part", lambda corner: (None, "gain out of range"))
    for run_bench in (bench.bench_psrr, bench.bench_offset):
        with pytest.raises(bench.SimulationError, match="refused"):
            run_bench(BenchCorner(tmp_path))


def test_offset_fails_without_its_figure(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "trim_part", lambda corner: (30, ""))
    monkeypatch.setattr(bench, "run", lambda *args: "no figure here\n")
    with pytest.raises(bench.SimulationError, match="vos_mv"):
        bench.bench_offset(BenchCorner(tmp_path))
