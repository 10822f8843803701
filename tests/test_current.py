# ==============================================================================
# test_current.py    Strap widths and cut counts from the kit's limits
# ==============================================================================

import pathlib
import sys
import types

import pytest

# kit.py draws through KLayout's pya, which the unit tests do not load; its
# current-density functions need none of it.
sys.modules.setdefault("pya", types.ModuleType("pya"))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))

import kit  # noqa: E402


def test_line_width_known_answers():
    assert kit.line_width("Metal1", 2.3) == pytest.approx(2.3)
    assert kit.line_width("Metal2", 4.2) == pytest.approx(2.1)
    assert kit.line_width("Metal5", 1.64) == pytest.approx(0.82)
    assert kit.line_width("TopMetal1", 15.0) == pytest.approx(1.0)


def test_line_width_rounds_up_to_the_grid():
    assert kit.line_width("Metal2", 1.001) == pytest.approx(0.505)
    assert kit.line_width("Metal1", 0.7) == pytest.approx(0.7)


def test_line_width_keeps_a_minimum():
    assert kit.line_width("Metal1", 0.2, minimum=1.2) == pytest.approx(1.2)
    assert kit.line_width("Metal1", 3.0, minimum=1.2) == pytest.approx(3.0)


def test_line_limit_in_both_orders():
    assert kit.line_limit("Metal1", 1.42) == pytest.approx(1.42)
    assert kit.line_limit("Metal2", 1.42) == pytest.approx(2.84)
    assert kit.line_limit("Metal1", 2.0) > kit.line_limit("Metal1", 1.0)


def test_cut_count_known_answers():
    assert kit.cut_count("Via1", 0.4) == 1
    assert kit.cut_count("Via1", 0.41) == 2
    assert kit.cut_count("Via2", 1.64) == 5
    assert kit.cut_count("Via4", 4.2) == 11
    assert kit.cut_count("TopVia1", 2.9) == 3
    assert kit.cut_count("TopVia2", 9.0) == 1
    assert kit.cut_count("Cont", 0.61) == 3


def test_an_unloaded_group_still_has_a_cut():
    assert kit.cut_count("Via3", 0.0) == 1


@pytest.mark.parametrize("call", [
    lambda: kit.line_width("Metal9", 1.0),
    lambda: kit.line_width("Metal1", -1.0),
    lambda: kit.line_limit("Metal1", 0.0),
    lambda: kit.cut_count("Via9", 1.0),
    lambda: kit.cut_count("Via1", -0.1),
])
def test_unknown_layer_or_bad_value_fails(call):
    with pytest.raises(kit.CurrentError):
        call()
