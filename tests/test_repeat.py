# ==============================================================================
# test_repeat.py    One mismatch sample across separate trim decks
# ==============================================================================
# The trim benches measure each code in a deck of its own. These tests run the
# macro on the kit's typical mismatch libraries and show that a second deck at
# the same seed repeats S21 exactly, while another seed moves it.

import os
from pathlib import Path

import pytest

from mssda import bench, trim
from mssda.simulate import ROOT, Workspace

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
CELLS = ["mssda_tier_in", "mssda_tier_out", "mssda_bias", "mssda_divider", "mssda_trim_dac"]
LIBRARIES = [
    ("cornerMOSlv.lib", "mos_tt_mismatch"),
    ("cornerMOShv.lib", "mos_tt_mismatch"),
    ("cornerRES.lib", "res_typ_mismatch"),
    ("cornerCAP.lib", "cap_typ_mismatch"),
    ("cornerHBT.lib", "hbt_typ_mismatch"),
]

def workspace(folder, seed):
    folder.mkdir()
    header = [f".lib {KIT / name} {section}" for name, section in LIBRARIES]
    header += [f".option seed={seed}", f".include {ROOT / 'models/mssda_inductor.spice'}"]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    cells = "\n".join((ROOT / f"cells/{cell}.spice").read_text() for cell in CELLS)
    (folder / "cells.spice").write_text(cells)
    return Workspace(folder, folder / "header.spice", folder / "cells.spice")

def gain(space, name, code):
    path = space.sparameters(name, code, bench.TRIM_TEMP, bench.TRIM_VDD, 9e9, 11e9, 3)
    return trim.read_gain_db(path)

def test_second_deck_repeats_the_sample(tmp_path):
    space = workspace(tmp_path / "seed7", 7)
    first = gain(space, "first", 12)
    second = gain(space, "second", 12)
    assert first == second

def test_another_seed_moves_the_gain(tmp_path):
    first = gain(workspace(tmp_path / "seed7", 7), "first", 12)
    other = gain(workspace(tmp_path / "seed8", 8), "other", 12)
    assert abs(first - other) > 1e-3
