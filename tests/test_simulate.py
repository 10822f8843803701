# ==============================================================================
# test_simulate.py    Netlists, bench decks and log scan of the sign-off runs
# ==============================================================================

from pathlib import Path

import pytest

from mssda.simulate import (AMPLIFIER, FALLBACK, OPTRAN, ROOT, SimulationError, Workspace,
                            inert_dropped, provenance, scan, steppings, subcircuits, units)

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


# ------------------------------------------------------------------------------
# Log scan
# ------------------------------------------------------------------------------

LOGS = Path(__file__).parent / "cases/logs"
FAILING = {
    "gmin_dynamic_failed.log": "Dynamic gmin stepping failed",
    "gmin_true_failed.log": "True gmin stepping failed",
    "gmin_spice3_failed.log": "spice3 gmin stepping failed",
    "gmin_step_failed.log": "gmin step failed",
    "source_failed.log": "source stepping failed",
    "optran_started.log": "Transient op started",
    "optran_finished.log": "Transient op finished successfully",
    "optran_failed.log": "Transient op failed",
    "nan.log": "received NaN",
    "nan_limiting.log": "received NaN",
}


def log(name):
    return (LOGS / name).read_text()


def test_every_fallback_message_has_a_case():
    assert set(FALLBACK) == set(FAILING.values())


@pytest.mark.parametrize("name, message", FAILING.items())
def test_fallback_stops_the_run(name, message):
    reason = scan(log(name))
    assert reason is not None and message in reason


def test_clean_log_passes():
    assert scan(log("clean.log")) is None
    assert steppings(log("clean.log")) == (0, 0)


@pytest.mark.parametrize("name, counts", [
    ("gmin_completed.log", (2, 0)),
    ("source_completed.log", (0, 1)),
    ("gmin_dynamic_failed.log", (2, 0)),
])
def test_steppings_counted(name, counts):
    assert steppings(log(name)) == counts


@pytest.mark.parametrize("first, second", [
    ("optran_started.log", "nan.log"),
    ("nan.log", "optran_started.log"),
])
def test_first_voiding_line_is_reported(first, second):
    assert FAILING[first] in scan(log(first) + log(second))


def test_completed_stepping_passes():
    assert scan(log("gmin_completed.log")) is None
    assert scan(log("source_completed.log")) is None


# ------------------------------------------------------------------------------
# Bench decks
# ------------------------------------------------------------------------------

@pytest.fixture
def space(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib cornerHBT.lib hbt_typ\n.option seed=1\n.temp 27\n.param vdd=2.5\n"
                      f".include \"{ROOT / 'models/mssda_inductor.spice'}\"\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    return Workspace(tmp_path / "run", header, netlist)


def circuit(path):
    lines = path.read_text().split(".control")[0].splitlines()[1:]
    return [line for line in lines if line.strip() and not line.startswith("*")]


def test_trim_point_deck(space):
    deck = space.bench(AMPLIFIER, "point", 85, 2.375, {"code": 4, "tone": 0.0},
                       {"sweep_out": "point.s2p", "sweep_points": 3, "sweep_start": "9e+09",
                        "sweep_stop": "1.1e+10", "noise_out": None, "tone_out": None})
    text = deck.read_text()
    lines = text.splitlines()
    assert ".temp 85" in lines and ".param vdd=2.375" in lines
    assert ".param code=4 tone=0 ramp=0 reference=1" in lines
    assert f".include {space.netlist}" in lines
    assert text.count("mssda_inductor") == 1
    assert "set sweep_points = 3" in lines and "noise_out =" not in text and "tone_out =" not in text
    assert lines.index(".nodeset v(xdut.xtier1.x9.t)=0") < lines.index(".control")


def test_decks_hold_one_circuit(space):
    trimmed = space.bench(AMPLIFIER, "trim", 27, 2.5, {"code": 13, "tone": 0.0},
                          {"sweep_out": "trim.s2p", "noise_out": None, "tone_out": None})
    full = space.bench(AMPLIFIER, "full", 27, 2.5, {"code": 13, "tone": 2e-3}, {})
    first, second = circuit(trimmed), circuit(full)
    changed = [index for index, (one, other) in enumerate(zip(first, second)) if one != other]
    assert len(first) == len(second)
    assert [first[index] for index in changed] == [".param code=13 tone=0 ramp=0 reference=1"]
    assert [second[index] for index in changed] == [".param code=13 tone=0.002 ramp=0 reference=1"]


def test_unknown_name_fails(space):
    with pytest.raises(SimulationError):
        space.bench(AMPLIFIER, "deck", 27, 2.5, {"code": 12, "gain": 1}, {})
    with pytest.raises(SimulationError):
        space.bench(AMPLIFIER, "deck", 27, 2.5, {"code": 12}, {"spectrum_out": None})


def test_fallback_is_switched_off(space):
    assert OPTRAN in (space.folder / ".spiceinit").read_text().splitlines()
    deck = space.folder / "floating.sp"
    deck.write_text("floating capacitor charged by a current source\n"
                    "I1 0 1 1\nC1 1 0 1n\nR2 2 0 1k\nV2 2 0 1\n"
                    ".control\nop\nprint v(2)\n.endc\n.end\n")
    with pytest.raises(SimulationError):
        space.run(deck, [])
    text = deck.with_suffix(".log").read_text()
    assert "source stepping failed" in text and "Transient op" not in text
