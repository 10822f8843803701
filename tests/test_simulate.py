# ==============================================================================
# test_simulate.py    Unit lookup and provenance of sign-off netlists
# ==============================================================================

from pathlib import Path

import pytest

from mssda.simulate import SimulationError, inert_dropped, provenance, subcircuits, units

CELLS = (Path(__file__).parent / "cases/netlists/cells.spice").read_text()


def test_units_of_an_extraction():
    cells = subcircuits(CELLS)
    assert units(cells, "mssda_tier_in", "mid", "in", "vss") == ["x9", "x10", "x11"]
    assert units(cells, "mssda_tier_in", "vb", "br1", "vss") == ["x5", "x6"]


def test_units_of_a_schematic_with_continuation():
    cells = subcircuits(CELLS)
    assert units(cells, "MSSDA_TIER_OUT", "MID", "B3", "VSS") == ["xq3a", "xq3b"]


def test_missing_units_fail():
    cells = subcircuits(CELLS)
    with pytest.raises(SimulationError):
        units(cells, "mssda_tier_in", "mid", "br1", "vss")
    with pytest.raises(SimulationError):
        units(cells, "mssda_bias", "vb1", "br1", "vss")


def test_provenance():
    assert provenance(CELLS) == "extracted mssda_tier_in; schematic mssda_tier_out"


def test_inert_instances_dropped(tmp_path):
    copy, dropped = inert_dropped(Path(__file__).parent / "cases/netlists/cells.spice",
                                  tmp_path / "netlist.spice")
    assert dropped == 1
    text = copy.read_text()
    assert "X20 " not in text and "X19 VB" in text and "Nx=1" in text
