# ==============================================================================
# test_pins.py    Match behind pin parasitics
# ==============================================================================

import numpy as np
import pytest

from mssda import measure, pins

FREQ = np.array([1e9, 10e9, 32e9])


def through(count=3):
    s = np.zeros((count, 2, 2), complex)
    s[:, 0, 1] = s[:, 1, 0] = 1.0
    return s


def test_series_inductance_on_a_through():
    s = pins.behind_pins(FREQ, through(), l_in=0.1e-9)
    reactance = 2j * np.pi * FREQ * 0.1e-9
    assert s[:, 0, 0] == pytest.approx(reactance / (100 + reactance))
    assert s[:, 1, 1] == pytest.approx(reactance / (100 + reactance))


def test_shunt_capacitance_on_a_through():
    s = pins.behind_pins(FREQ, through(), c_out=35e-15)
    susceptance = 2j * np.pi * FREQ * 35e-15 * 50
    assert s[:, 1, 1] == pytest.approx(-susceptance / (2 + susceptance))
    assert abs(s[2, 1, 1]) == pytest.approx(0.1733, abs=1e-4)


def test_no_parasitic_keeps_an_unequal_network():
    s = np.array([[[0.2 + 0.1j, 0.01], [4.0 - 1.0j, -0.3j]]] * 3)
    assert pins.behind_pins(FREQ, s) == pytest.approx(s)
    flipped = s[:, ::-1, ::-1]
    assert pins.behind_pins(FREQ, flipped) == pytest.approx(flipped)


def test_input_and_output_are_not_swapped():
    s = np.array([[[0.0, 0.0], [2.0, 0.0]]] * 3, complex)
    s[:, 0, 1] = 1e-6
    only_in = pins.behind_pins(FREQ, s, l_in=0.2e-9)
    only_out = pins.behind_pins(FREQ, s, l_out=0.2e-9)
    assert abs(only_in[2, 0, 0]) > 0.3 and abs(only_in[2, 1, 1]) < 1e-3
    assert abs(only_out[2, 1, 1]) > 0.3 and abs(only_out[2, 0, 0]) < 1e-3


def test_negative_parasitic_fails():
    with pytest.raises(measure.MeasureError):
        pins.behind_pins(FREQ, through(), l_in=-1e-12)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.s2p"
    path.write_text("# GHz S RI R 50\n1 2 3\n")
    assert pins.main([str(path)]) == 1
    assert pins.main([str(tmp_path / "missing.s2p")]) == 1
