# ==============================================================================
# measure.py    Figures of the amplifier benches from simulator output
# ==============================================================================

import math
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
GHZ = 1e9


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def checked(freq, *arrays):
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or freq.size < 2:
        raise MeasureError("need a frequency grid of two points or more")
    if not np.all(np.isfinite(freq)) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency grid is not finite and rising")
    out = [freq]
    for array in arrays:
        array = np.asarray(array)
        if array.shape[0] != freq.size:
            raise MeasureError("data and frequency grid differ in length")
        if not np.all(np.isfinite(array)):
            raise MeasureError("data holds a NaN or an infinity")
        out.append(array)
    return out


def band_mask(freq, low, high):
    inside = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 2 or freq[0] > low * (1 + 1e-6) or freq[-1] < high * (1 - 1e-6):
        raise MeasureError(f"grid does not cover {low / GHZ:g} to {high / GHZ:g} GHz")
    return inside


def db20(value):
    return 20.0 * np.log10(np.abs(value))


def interp_complex(freq, values, at):
    if at < freq[0] or at > freq[-1]:
        raise MeasureError(f"{at / GHZ:g} GHz is outside the grid")
    return np.interp(at, freq, values.real) + 1j * np.interp(at, freq, values.imag)


# ------------------------------------------------------------------------------
# S-parameter figures
# ------------------------------------------------------------------------------

def read_s2p(path):
    import skrf

    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no Touchstone file {path}")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if network.s.shape[1:] != (2, 2) or network.f.size < 2:
        raise MeasureError(f"{path} is not a two-port sweep")
    return checked(network.f, network.s)


def small_signal(freq, s, band=(1 * GHZ, 32 * GHZ), reference=10 * GHZ,
                 delay_band=(2 * GHZ, 30 * GHZ)):
    freq, s = checked(freq, s)
    inside = band_mask(freq, *band)
    s21_db = db20(s[:, 1, 0])
    s21_ref_db = float(db20(interp_complex(freq, s[:, 1, 0], reference)))

    return {
        "s21_10g_db": s21_ref_db,
        "s21_mean_db": float(np.mean(s21_db[inside])),
        "s21_dev_db": float(np.max(np.abs(s21_db[inside] - s21_ref_db))),
        "s11_max_db": float(np.max(db20(s[inside, 0, 0]))),
        "s22_max_db": float(np.max(db20(s[inside, 1, 1]))),
        "gd_var_ps": group_delay_variation(freq, s[:, 1, 0], *delay_band) * 1e12,
    }


def group_delay_variation(freq, s21, low, high):
    freq, s21 = checked(freq, s21)
    inside = band_mask(freq, low, high)
    phase = np.unwrap(np.angle(s21))
    delay = -np.gradient(phase, 2 * np.pi * freq)
    return float(np.max(delay[inside]) - np.min(delay[inside]))


def rollett(s):
    s = np.asarray(s)
    if not np.all(np.isfinite(s)):
        raise MeasureError("S-parameters hold a NaN or an infinity")
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise MeasureError("S12 S21 is zero, so K is undefined")
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * loop)
    return k, np.abs(delta)


# ------------------------------------------------------------------------------
# Noise figure
# ------------------------------------------------------------------------------

def noise_factor(inoise, source_ohm=50.0):
    inoise = np.asarray(inoise, dtype=float)
    if np.any(inoise < 0):
        raise MeasureError("negative input noise density")
    return 1.0 + inoise ** 2 / (4 * BOLTZMANN * T0 * source_ohm)


def nf_average_db(freq, inoise, low=2 * GHZ, high=30 * GHZ, source_ohm=50.0):
    """Mean noise factor over a linear grid, in dB.

    inoise is the input-referred density in V/sqrt(Hz) of a bench whose
    source and load resistors are noiseless.
    """
    freq, inoise = checked(freq, inoise)
    inside = band_mask(freq, low, high)
    return float(10 * math.log10(np.mean(noise_factor(inoise[inside], source_ohm))))


# ------------------------------------------------------------------------------
# Tone gain in transient
# ------------------------------------------------------------------------------

def tone_phasor(time, signal, frequency, periods):
    """Complex amplitude at one frequency over the last whole periods."""
    time, signal = checked(time, signal)
    span = periods / frequency
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise MeasureError("record is shorter than the analysis window")
    points = max(64 * periods, 256)
    grid = time[-1] - span + span * np.arange(points) / points
    samples = np.interp(grid, time, signal)
    return 2.0 / points * np.sum(samples * np.exp(-2j * np.pi * frequency * grid))


def tone_gain_db(time, output, emf_amplitude, frequency, periods=10):
    """Transducer gain from a source of EMF amplitude into a matched load."""
    if emf_amplitude <= 0:
        raise MeasureError("tone amplitude must be positive")
    phasor = tone_phasor(time, output, frequency, periods)
    return float(db20(phasor / (emf_amplitude / 2.0)))
