# ==============================================================================
# trim.py    Production trim of the M-SSDA gain
# ==============================================================================

import argparse
import dataclasses
import math
import sys

import numpy as np
import skrf

TARGET_DB = 13.0
FREQUENCY = 10e9
CODES = (4, 20)
FIXED_UNITS = 10
UNIT_CURRENT = 33.3e-6
CODE_MIN = 0
CODE_MAX = 31
MIN_SLOPE_DB_PER_NEPER = 1.0
TOLERANCE_DB = 0.5


class TrimError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class TrimResult:
    code: int
    gain_db: float
    error_db: float
    passed: bool
    predicted_code: float
    slope_db_per_neper: float
    fit_gains_db: tuple
    measured: dict


# ------------------------------------------------------------------------------
# Touchstone reading
# ------------------------------------------------------------------------------

def read_gain_db(path, frequency=FREQUENCY):
    # scikit-rf raises many different types on a bad file, so every failure is
    # turned into a TrimError here.
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise TrimError(f"cannot read {path}: {error}") from error

    if network.nports != 2:
        raise TrimError(f"{path} is not a two-port file")
    grid = np.asarray(network.f, dtype=float)
    if grid.size == 0:
        raise TrimError(f"{path} holds no data")
    if np.any(np.diff(grid) <= 0):
        raise TrimError(f"{path} has frequencies out of order")
    if not grid[0] <= frequency <= grid[-1]:
        raise TrimError(f"{path} does not cover {frequency / 1e9:g} GHz")

    magnitude = np.abs(network.s[:, 1, 0])
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0):
        raise TrimError(f"{path} has an unusable S21")
    return float(np.interp(frequency, grid, 20 * np.log10(magnitude)))


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

def log_current(code, fixed_units=FIXED_UNITS, unit_current=UNIT_CURRENT):
    return math.log((fixed_units + code) * unit_current)


def checked_gain(value, source):
    try:
        gain = float(value)
    except (TypeError, ValueError) as error:
        raise TrimError(f"{source} gave no gain: {value!r}") from error
    if not math.isfinite(gain):
        raise TrimError(f"{source} gave a non-finite gain")
    return gain


def trim(first_path, second_path, measure, *, codes=CODES, target_db=TARGET_DB, frequency=FREQUENCY,
         fixed_units=FIXED_UNITS, unit_current=UNIT_CURRENT, code_min=CODE_MIN, code_max=CODE_MAX,
         min_slope=MIN_SLOPE_DB_PER_NEPER, tolerance_db=TOLERANCE_DB):
    first_code, second_code = codes
    for code in codes:
        if not code_min <= code <= code_max:
            raise TrimError(f"code {code} is outside {code_min} to {code_max}")
    if first_code == second_code:
        raise TrimError("the two files must be at different codes")

    first_gain = read_gain_db(first_path, frequency)
    second_gain = read_gain_db(second_path, frequency)

    # Gain in dB against ln of the tier-2 reference current
    first_x = log_current(first_code, fixed_units, unit_current)
    second_x = log_current(second_code, fixed_units, unit_current)
    slope = (second_gain - first_gain) / (second_x - first_x)
    if slope <= 0:
        raise TrimError(f"gain does not rise with current (slope {slope:.3g} dB per neper)")
    if slope < min_slope:
        raise TrimError(f"slope {slope:.3g} dB per neper is below {min_slope:g}, so the part has no trim authority")

    x = first_x + (target_db - first_gain) / slope
    try:
        predicted = math.exp(x) / unit_current - fixed_units
    except OverflowError:
        predicted = math.inf

    # Clamp, then measure the rounded prediction and its neighbours in range
    centre = int(round(min(max(predicted, code_min), code_max)))
    candidates = [code for code in (centre - 1, centre, centre + 1) if code_min <= code <= code_max]
    measured = {code: checked_gain(measure(code), f"measure({code})") for code in candidates}

    best = min(candidates, key=lambda code: (abs(measured[code] - target_db), abs(code - predicted), code))
    error = measured[best] - target_db
    return TrimResult(code=best, gain_db=measured[best], error_db=error, passed=abs(error) <= tolerance_db,
                      predicted_code=predicted, slope_db_per_neper=slope,
                      fit_gains_db=(first_gain, second_gain), measured=measured)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def file_measure(pattern, frequency):
    def measure(code):
        try:
            path = pattern.format(code=code)
        except (KeyError, IndexError, ValueError) as error:
            raise TrimError(f"bad file pattern {pattern!r}: {error}") from error
        return read_gain_db(path, frequency)
    return measure


def report(result, codes, target_db):
    lines = [
        f"fit codes          {codes[0]}: {result.fit_gains_db[0]:.3f} dB  {codes[1]}: {result.fit_gains_db[1]:.3f} dB",
        f"slope              {result.slope_db_per_neper:.3f} dB per neper",
        f"predicted code     {result.predicted_code:.2f}",
        "measured           " + "  ".join(f"{code}: {gain:.3f} dB" for code, gain in sorted(result.measured.items())),
        f"trimmed code       {result.code}",
        f"gain               {result.gain_db:.3f} dB",
        f"error              {round(result.error_db, 3) + 0.0:+.3f} dB from {target_db:g} dB",
        f"result             {'pass' if result.passed else 'FAIL'}",
    ]
    print("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim the M-SSDA gain from S21 files at two codes.")
    parser.add_argument("first", help="Touchstone file at the first code")
    parser.add_argument("second", help="Touchstone file at the second code")
    parser.add_argument("--measure", required=True, help="file of any code, for example 'meas/code{code:02d}.s2p'")
    parser.add_argument("--codes", type=int, nargs=2, default=CODES, metavar=("FIRST", "SECOND"))
    parser.add_argument("--target", type=float, default=TARGET_DB, help="target gain in dB")
    parser.add_argument("--frequency", type=float, default=FREQUENCY, help="frequency in Hz")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE_DB, help="largest error of a good part in dB")
    arguments = parser.parse_args(argv)

    try:
        result = trim(arguments.first, arguments.second, file_measure(arguments.measure, arguments.frequency),
                      codes=tuple(arguments.codes), target_db=arguments.target, frequency=arguments.frequency,
                      tolerance_db=arguments.tolerance)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2
    report(result, arguments.codes, arguments.target)
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
