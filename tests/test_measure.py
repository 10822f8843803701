# ==============================================================================
# test_measure.py    Known-answer tests of the bench measurements
# ==============================================================================

import math

import numpy as np
import pytest

from mssda import measure

GHZ = 1e9


def synthetic_amplifier(reverse=False):
    freq = np.arange(1, 40.25, 0.25) * GHZ
    omega = 2 * np.pi * freq
    gain_db = 13 + 2 * (freq - 10 * GHZ) / (22 * GHZ)
    beta = 8e-12 / (2 * (omega_at(30) - omega_at(2)))
    s21 = 10 ** (gain_db / 20) * np.exp(-1j * (omega * 50e-12 + beta * omega ** 2))

    s11_db = np.full(freq.size, -20.0)
    s11_db[freq == 20 * GHZ] = -9.0
    s11_db[freq == 35 * GHZ] = -3.0
    s22_db = np.full(freq.size, -18.0)
    s22_db[freq == 1.5 * GHZ] = -8.5
    s22_db[freq == 36 * GHZ] = -2.0
    if reverse:
        s11_db, s22_db = s22_db, s11_db

    s = np.zeros((freq.size, 2, 2), dtype=complex)
    s[:, 0, 0] = 10 ** (s11_db / 20)
    s[:, 1, 1] = 10 ** (s22_db / 20)
    s[:, 1, 0] = s21
    s[:, 0, 1] = 0.01
    return freq, s


def omega_at(ghz):
    return 2 * np.pi * ghz * GHZ


# ------------------------------------------------------------------------------
# S-parameter figures
# ------------------------------------------------------------------------------

def test_small_signal_known_answer():
    freq, s = synthetic_amplifier()
    figures = measure.small_signal(freq, s)

    inside = (freq >= 1 * GHZ) & (freq <= 32 * GHZ)
    mean_expected = 13 + 2 * (np.mean(freq[inside]) - 10 * GHZ) / (22 * GHZ)
    assert figures["s21_10g_db"] == pytest.approx(13.0, abs=1e-9)
    assert figures["s21_mean_db"] == pytest.approx(mean_expected, abs=1e-9)
    assert figures["s21_dev_db"] == pytest.approx(2.0, abs=1e-9)
    assert figures["s11_max_db"] == pytest.approx(-9.0, abs=1e-9)
    assert figures["s22_max_db"] == pytest.approx(-8.5, abs=1e-9)
    assert figures["gd_var_ps"] == pytest.approx(8.0, rel=0.01)


def test_worst_match_in_both_orders():
    freq, s = synthetic_amplifier(reverse=True)
    figures = measure.small_signal(freq, s)
    assert figures["s11_max_db"] == pytest.approx(-8.5, abs=1e-9)
    assert figures["s22_max_db"] == pytest.approx(-9.0, abs=1e-9)


def test_flatness_takes_the_low_side_too():
    freq, s = synthetic_amplifier()
    s[freq == 3 * GHZ, 1, 0] *= 10 ** (-3.5 / 20)
    figures = measure.small_signal(freq, s)
    drop = 3.5 + 2 * 7 / 22
    assert figures["s21_dev_db"] == pytest.approx(drop, abs=1e-9)


def test_band_not_covered_fails():
    freq, s = synthetic_amplifier()
    keep = freq <= 30 * GHZ
    with pytest.raises(measure.MeasureError):
        measure.small_signal(freq[keep], s[keep])


def test_nan_fails():
    freq, s = synthetic_amplifier()
    s[10, 1, 0] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.small_signal(freq, s)


# ------------------------------------------------------------------------------
# Stability factors
# ------------------------------------------------------------------------------

def test_rollett_known_answer_and_worst_in_both_orders():
    s = np.zeros((3, 2, 2), dtype=complex)
    s[:, 1, 0] = 2.0
    s[:, 0, 1] = [0.1, 0.2, 0.1]
    k, delta = measure.rollett(s)
    assert k[0] == pytest.approx(1.04 / 0.4)
    assert delta[1] == pytest.approx(0.4)
    assert np.argmin(k) == 1

    k_reversed, _ = measure.rollett(s[::-1])
    assert np.min(k_reversed) == pytest.approx(np.min(k))
    assert np.argmin(k_reversed) == 1


def test_rollett_potentially_unstable_part():
    s = np.zeros((1, 2, 2), dtype=complex)
    s[0] = [[0.9, 0.3], [3.0, 0.9]]
    k, delta = measure.rollett(s)
    assert k[0] < 1
    assert delta[0] == pytest.approx(abs(0.81 - 0.9))


# ------------------------------------------------------------------------------
# Noise figure
# ------------------------------------------------------------------------------

def test_noise_figure_of_a_3db_part():
    freq = np.linspace(1, 31, 61) * GHZ
    density = math.sqrt(4 * measure.BOLTZMANN * measure.T0 * 50)
    inoise = np.full(freq.size, density)
    assert measure.nf_average_db(freq, inoise) == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_noise_average_is_of_the_factor_not_of_decibels():
    freq = np.linspace(2, 30, 2) * GHZ
    unit = 4 * measure.BOLTZMANN * measure.T0 * 50
    inoise = np.sqrt(np.array([0.5, 1.5]) * unit)
    assert measure.nf_average_db(freq, inoise) == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_noise_band_not_covered_fails():
    freq = np.linspace(5, 30, 26) * GHZ
    with pytest.raises(measure.MeasureError):
        measure.nf_average_db(freq, np.full(freq.size, 1e-9))


# ------------------------------------------------------------------------------
# Tone gain
# ------------------------------------------------------------------------------

def test_tone_gain_known_answer():
    frequency = 10 * GHZ
    time = np.sort(np.concatenate([np.linspace(0, 3e-9, 2400), [1.23456e-9, 2.5e-9]]))
    emf = 2e-3
    amplitude = emf / 2 * 10 ** (13 / 20)
    output = 2.5 + amplitude * np.sin(2 * np.pi * frequency * time + 0.7)
    output += 0.1 * amplitude * np.sin(2 * np.pi * 2 * frequency * time)
    assert measure.tone_gain_db(time, output, emf, frequency) == pytest.approx(13.0, abs=0.01)


def test_tone_record_too_short_fails():
    time = np.linspace(0, 0.5e-9, 500)
    with pytest.raises(measure.MeasureError):
        measure.tone_gain_db(time, np.sin(2 * np.pi * 10e9 * time), 1e-3, 10e9)


# ------------------------------------------------------------------------------
# Touchstone input
# ------------------------------------------------------------------------------

def test_missing_touchstone_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_s2p(tmp_path / "absent.s2p")


def test_garbled_touchstone_fails(tmp_path):
    path = tmp_path / "garbled.s2p"
    path.write_text("# Hz S RI R 50\n1e9 0.1 0.2 oops\n")
    with pytest.raises(measure.MeasureError):
        measure.read_s2p(path)


def test_touchstone_round_trip(tmp_path):
    freq, s = synthetic_amplifier()
    lines = ["# Hz S RI R 50"]
    for f, matrix in zip(freq, s):
        values = [matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]]
        lines.append(f"{f:.6e} " + " ".join(f"{v.real:.9e} {v.imag:.9e}" for v in values))
    path = tmp_path / "part.s2p"
    path.write_text("\n".join(lines) + "\n")
    freq_read, s_read = measure.read_s2p(path)
    assert np.allclose(freq_read, freq)
    assert np.allclose(s_read, s, atol=1e-8)
