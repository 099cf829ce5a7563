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
