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
