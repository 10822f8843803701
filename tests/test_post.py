# ==============================================================================
# test_post.py    Known-answer tests of the plain-bench post steps
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from mssda import measure, post

CELLS = Path(__file__).parent / "cases/netlists/cells.spice"


def exponential_start(tau, end=12e-6, step=2e-9):
    time = np.arange(0, end + step / 2, step)
    return time, 6.7e-3 * (1 - np.exp(-time / tau))


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("tau", [0.3e-6, 0.6e-6])
def test_settling_of_an_exponential(tau):
    time, current = exponential_start(tau)
    index = post.settling_index(time, current)

    # |I(t + 1 us) - I(t)| = I0 exp(-t/tau) (1 - exp(-1 us/tau)) falls to 0.1 %
    start = tau * math.log((1 - math.exp(-1e-6 / tau)) / 1e-3)
    assert time[index] == pytest.approx(start + 1e-6, abs=5e-9)


def test_late_step_moves_the_reading():
    time, current = exponential_start(0.3e-6)
    current = current + np.where(time > 8e-6, 1e-4, 0.0)
    index = post.settling_index(time, current)
    assert time[index] == pytest.approx(8e-6 + 1e-6, abs=5e-9)


def test_never_settling_fails():
    time = np.linspace(0, 12e-6, 6001)
    current = 1e-3 * (1 + 0.01 * np.sin(2 * np.pi * time / 3e-6))
    with pytest.raises(measure.MeasureError):
        post.settling_index(time, current)


# ------------------------------------------------------------------------------
# Tables and folders
# ------------------------------------------------------------------------------

def write_power(folder, peak_first):
    time, current = exponential_start(0.3e-6)
    peaks = np.full(time.size, 1.2)
    peaks[100 if peak_first else 5000] = 1.45
    peaks[5000 if peak_first else 100] = 1.40
    rows = np.column_stack([time, np.full(time.size, 2.5), current, current * 0.44, peaks])
    header = "time supply idd ic1 vce_peak"
    np.savetxt(folder / "power.data", rows, header=header, comments="")


@pytest.mark.parametrize("peak_first", [True, False])
def test_power_figures(tmp_path, capsys, monkeypatch, peak_first):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    write_power(tmp_path, peak_first)
    (tmp_path / "cells.spice").write_text(CELLS.read_text())
    post.power(tmp_path)
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert "note: extracted mssda_tier_in; schematic mssda_tier_out;" in out
    assert float(figures["pdc_mw"]) == pytest.approx(2.5 * 6.7, rel=1e-3)
    assert float(figures["ic1_ma"]) == pytest.approx(0.44 * 6.7, rel=1e-3)
    assert float(figures["vce_peak_v"]) == pytest.approx(1.45)


def test_missing_power_data_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        post.power(tmp_path)


def test_garbled_power_data_fails(tmp_path):
    (tmp_path / "power.data").write_text("time supply idd ic1 vce_peak\n0 2.5 oops 1 1\n")
    with pytest.raises(measure.MeasureError):
        post.power(tmp_path)


def test_missing_column_fails(tmp_path):
    (tmp_path / "power.data").write_text("time supply idd\n0 2.5 1\n1 2.5 1\n")
    with pytest.raises(measure.MeasureError):
        post.power(tmp_path)


def test_missing_stability_code_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        post.stability(tmp_path)


# ------------------------------------------------------------------------------
# Noise contributors
# ------------------------------------------------------------------------------

def listing(first, second):
    unit = 4 * measure.BOLTZMANN * measure.T0 * 50
    gain = 3.0
    lines = [
        "frequency = 1.0e10",
        f"inoise_spectrum = {math.sqrt(1.5 * unit):.10e}",
        f"onoise_q.xdut.xtier1.xq1a.qnpn13g2 = {math.sqrt(first / 2 * unit) * gain:.10e}",
        f"onoise_q.xdut.xtier1.xq1a.qnpn13g2_ic = {math.sqrt(first / 2 * unit) * gain:.10e}",
        f"onoise_q.xdut.xtier1.xq1b.qnpn13g2 = {math.sqrt(first / 2 * unit) * gain:.10e}",
        f"onoise_q.xdut.xtier1.xq1b.qnpn13g2_ic = {math.sqrt(first / 2 * unit) * gain:.10e}",
        f"onoise_r.xdut.xrtin.nr1 = {math.sqrt(second * unit) * gain:.10e}",
        f"onoise_r.xdut.xrtin.nr1_thermal = {math.sqrt(second * unit) * gain:.10e}",
    ]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("first, second", [(1.0, 0.5), (0.5, 1.0)])
def test_noise_shares_known_answer(tmp_path, first, second):
    (tmp_path / "noise_listing.txt").write_text(listing(first, second))
    factor, shares = post.noise_shares(post.read_listing(tmp_path / "noise_listing.txt"))
    assert factor == pytest.approx(2.5)
    assert shares["xtier1.xq1*"] == pytest.approx(1.5 * first / (first + second))
    assert shares["xrtin"] == pytest.approx(1.5 * second / (first + second))


def test_garbled_listing_fails(tmp_path):
    (tmp_path / "noise_listing.txt").write_text("inoise_spectrum = oops\n")
    with pytest.raises(measure.MeasureError):
        post.read_listing(tmp_path / "noise_listing.txt")


def test_listing_without_devices_fails(tmp_path):
    (tmp_path / "noise_listing.txt").write_text("inoise_spectrum = 1e-9\n")
    with pytest.raises(measure.MeasureError):
        post.noise_shares(post.read_listing(tmp_path / "noise_listing.txt"))


# ------------------------------------------------------------------------------
# Return sweep
# ------------------------------------------------------------------------------

def write_flat(folder, name, gain, reflection):
    import skrf

    freq = np.linspace(1e9, 32e9, 32)
    s = np.zeros((freq.size, 2, 2), complex)
    s[:, 1, 0] = gain * np.exp(-2j * np.pi * freq * 20e-12)
    s[:, 0, 1] = 1e-3
    s[:, 0, 0] = s[:, 1, 1] = reflection
    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=50)
    network.write_touchstone(str(folder / name))


@pytest.mark.parametrize("order", [(4.0, 2.0), (2.0, 4.0)])
def test_return_sweep_known_answers(tmp_path, capsys, monkeypatch, order):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CELLS))
    for index, value in enumerate(post.RETURNS):
        gain = order[0] if index == 0 else order[1]
        write_flat(tmp_path, f"return{value}.s2p", gain, 0.1 * (index + 1))
    post.return_sweep(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if " = " in line and not line.startswith("note"))
    assert float(printed["s21_mean_db_return0p"]) == pytest.approx(20 * math.log10(order[0]), abs=1e-6)
    assert float(printed["s21_mean_db_return20p"]) == pytest.approx(20 * math.log10(order[1]), abs=1e-6)
    assert float(printed["s11_max_db_return0p"]) == pytest.approx(-20.0, abs=1e-6)
    assert float(printed["s11_max_db_return20p"]) == pytest.approx(20 * math.log10(0.5), abs=1e-6)
    assert float(printed["s21_dev_db_return10p"]) == pytest.approx(0.0, abs=1e-6)


def test_missing_return_point_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CELLS))
    write_flat(tmp_path, f"return{post.RETURNS[0]}.s2p", 4.0, 0.1)
    with pytest.raises(measure.MeasureError):
        post.return_sweep(tmp_path)
