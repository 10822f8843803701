# ==============================================================================
# pins.py    Match of the macro behind pin parasitics
# ==============================================================================

import argparse
import sys

import numpy as np

from mssda import measure

Z0 = 50.0
CASES = (
    ("at the pins", 0.0, 0.0, 0.0),
    ("0.1 nH at each port", 0.1e-9, 0.1e-9, 0.0),
    ("0.2 nH at each port", 0.2e-9, 0.2e-9, 0.0),
    ("35 fF at RFOUT", 0.0, 0.0, 35e-15),
    ("0.1 nH at each port, 35 fF at RFOUT", 0.1e-9, 0.1e-9, 35e-15),
)


def abcd_from_s(s, z0=Z0):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    a = ((1 + s11) * (1 - s22) + s12 * s21) / (2 * s21)
    b = z0 * ((1 + s11) * (1 + s22) - s12 * s21) / (2 * s21)
    c = ((1 - s11) * (1 - s22) - s12 * s21) / (2 * s21 * z0)
    d = ((1 - s11) * (1 + s22) + s12 * s21) / (2 * s21)
    return np.stack([np.stack([a, b], -1), np.stack([c, d], -1)], -2)


def s_from_abcd(m, z0=Z0):
    a, b, c, d = m[:, 0, 0], m[:, 0, 1], m[:, 1, 0], m[:, 1, 1]
    den = a + b / z0 + c * z0 + d
    s11 = (a + b / z0 - c * z0 - d) / den
    s12 = 2 * (a * d - b * c) / den
    s21 = 2 / den
    s22 = (-a + b / z0 - c * z0 + d) / den
    return np.stack([np.stack([s11, s12], -1), np.stack([s21, s22], -1)], -2)


def series(impedance):
    one = np.ones_like(impedance)
    return np.stack([np.stack([one, impedance], -1), np.stack([0 * one, one], -1)], -2)


def shunt(admittance):
    one = np.ones_like(admittance)
    return np.stack([np.stack([one, 0 * one], -1), np.stack([admittance, one], -1)], -2)


def behind_pins(freq, s, l_in=0.0, l_out=0.0, c_out=0.0):
    """S-parameters seen through a series inductance at each port and a
    shunt capacitance at the output pin (inside the output inductance)."""
    freq, s = measure.checked(freq, s)
    if min(l_in, l_out, c_out) < 0:
        raise measure.MeasureError("a pin parasitic is negative")
    omega = 2j * np.pi * freq.astype(complex)
    chain = series(omega * l_in) @ abcd_from_s(s) @ shunt(omega * c_out) @ series(omega * l_out)
    return s_from_abcd(chain)


def main(argv=None):
    parser = argparse.ArgumentParser(description="S11 and S22 behind pin parasitics")
    parser.add_argument("touchstone", help="S-parameters of the macro from 1 GHz up")
    args = parser.parse_args(argv)
    try:
        freq, s = measure.read_s2p(args.touchstone)
        print(f"{'Case':<38s} {'S11 dB':>7s} {'S22 dB':>7s}")
        for label, l_in, l_out, c_out in CASES:
            figures = measure.small_signal(freq, behind_pins(freq, s, l_in, l_out, c_out))
            print(f"{label:<38s} {figures['s11_max_db']:7.2f} {figures['s22_max_db']:7.2f}")
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
