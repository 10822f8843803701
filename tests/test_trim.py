# ==============================================================================
# test_trim.py    Unit tests of the production trim
# ==============================================================================

import importlib.util
import math
import pathlib
import subprocess
import sys

import pytest

from mssda.trim import TrimError, read_gain_db, trim

REPOSITORY = pathlib.Path(__file__).resolve().parent.parent
CASES = REPOSITORY / "tests" / "cases"
TRIM_CASES = CASES / "trim"


def case(name):
    return str(TRIM_CASES / name)


def pair(part):
    return case(f"{part}_code04.s2p"), case(f"{part}_code20.s2p")


# Gain of a synthetic part, typed here apart from the file generator
def part_gain(slope, centre, code):
    return 13.0 + slope * math.log((10 + code) / (10 + centre))


def part_measure(slope, centre, offset=0.0):
    asked = []

    def measure(code):
        assert 0 <= code <= 31, f"measured code {code} is outside the pins"
        asked.append(code)
        return part_gain(slope, centre, code) + offset

    measure.asked = asked
    return measure


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, expected", [
    ("known_code04.s2p", 13.0 + 8.0 * math.log(14 / 23)),
    ("known_code20.s2p", 13.0 + 8.0 * math.log(30 / 23)),
    ("beyond_code04.s2p", 13.0 + 8.0 * math.log(14 / 50)),
    ("ongrid_code09.s2p", 13.0),
])
def test_gain_at_10ghz(name, expected):
    assert read_gain_db(case(name)) == pytest.approx(expected, abs=1e-5)


def test_gain_off_grid_is_interpolated():
    assert read_gain_db(case("known_code13.s2p"), 9e9) == pytest.approx(12.2, abs=1e-6)
    assert read_gain_db(case("known_code13.s2p"), 10.5e9) == pytest.approx(13.4, abs=1e-6)
    assert read_gain_db(case("known_code13.s2p"), 10e9) == pytest.approx(13.0, abs=1e-6)


def test_missing_file():
    with pytest.raises(TrimError):
        read_gain_db(case("nothing_here.s2p"))


def test_garbled_file():
    with pytest.raises(TrimError):
        read_gain_db(case("garbled.s2p"))


def test_file_without_10ghz():
    with pytest.raises(TrimError, match="does not cover"):
        read_gain_db(case("lowband.s2p"))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_part():
    measure = part_measure(8.0, 13)
    result = trim(*pair("known"), measure)
    assert result.code == 13
    assert result.passed
    assert result.gain_db == pytest.approx(13.0, abs=1e-9)
    assert result.error_db == pytest.approx(0.0, abs=1e-9)
    assert result.predicted_code == pytest.approx(13.0, abs=1e-3)
    assert result.slope_db_per_neper == pytest.approx(8.0, abs=1e-4)
    assert result.fit_gains_db == pytest.approx((13.0 + 8.0 * math.log(14 / 23), 13.0 + 8.0 * math.log(30 / 23)), abs=1e-5)
    assert sorted(measure.asked) == [12, 13, 14]
    assert result.measured[12] == pytest.approx(part_gain(8.0, 13, 12), abs=1e-12)


def test_known_part_on_grid():
    result = trim(case("ongrid_code04.s2p"), case("ongrid_code20.s2p"), part_measure(8.0, 9))
    assert result.code == 9
    assert result.predicted_code == pytest.approx(9.0, abs=1e-3)
    assert result.passed


@pytest.mark.parametrize("part, centre", [("known", 13), ("ongrid", 9), ("beyond", 40)])
def test_files_in_both_orders(part, centre):
    low, high = pair(part)
    forward = trim(low, high, part_measure(8.0, centre), codes=(4, 20))
    backward = trim(high, low, part_measure(8.0, centre), codes=(20, 4))
    assert backward.code == forward.code
    assert backward.gain_db == pytest.approx(forward.gain_db, abs=1e-12)
    assert backward.predicted_code == pytest.approx(forward.predicted_code, abs=1e-9)
    assert backward.slope_db_per_neper == pytest.approx(forward.slope_db_per_neper, abs=1e-9)
    assert backward.passed == forward.passed


# The part measures 0.3 dB off its two-point line, so a neighbour of the
# prediction is the best code, below it in one case and above it in the other.
@pytest.mark.parametrize("offset, expected", [(+0.3, 12), (-0.3, 14)])
def test_measured_neighbour_wins(offset, expected):
    result = trim(*pair("known"), part_measure(8.0, 13, offset))
    assert round(result.predicted_code) == 13
    assert result.code == expected
    assert result.error_db == pytest.approx(part_gain(8.0, 13, expected) + offset - 13.0, abs=1e-9)
    assert abs(result.error_db) < 0.1
    assert result.passed


def test_answer_at_code_0():
    measure = part_measure(8.0, 0)
    result = trim(*pair("edge0"), measure)
    assert result.code == 0
    assert result.passed
    assert result.predicted_code == pytest.approx(0.0, abs=1e-3)
    assert sorted(measure.asked) == [0, 1]


def test_answer_at_code_31():
    measure = part_measure(8.0, 31)
    result = trim(*pair("edge31"), measure)
    assert result.code == 31
    assert result.passed
    assert result.predicted_code == pytest.approx(31.0, abs=1e-3)
    assert sorted(measure.asked) == [30, 31]


def test_target_beyond_code_31_fails_the_part():
    measure = part_measure(8.0, 40)
    result = trim(*pair("beyond"), measure)
    assert result.predicted_code == pytest.approx(40.0, abs=1e-3)
    assert result.code == 31
    assert sorted(measure.asked) == [30, 31]
    assert result.error_db == pytest.approx(8.0 * math.log(41 / 50), abs=1e-6)
    assert not result.passed


def test_target_below_code_0_fails_the_part():
    measure = part_measure(8.0, -6)
    result = trim(*pair("below"), measure)
    assert result.predicted_code == pytest.approx(-6.0, abs=1e-3)
    assert result.code == 0
    assert sorted(measure.asked) == [0, 1]
    assert result.error_db == pytest.approx(8.0 * math.log(10 / 4), abs=1e-6)
    assert not result.passed


# A flat part ties every code, so the code nearest the prediction is kept.
@pytest.mark.parametrize("gain, passed", [(13.49, True), (13.51, False), (12.51, True), (12.49, False)])
def test_tolerance_edge(gain, passed):
    result = trim(*pair("known"), lambda code: gain)
    assert result.code == 13
    assert result.error_db == pytest.approx(gain - 13.0, abs=1e-12)
    assert result.passed is passed


# ------------------------------------------------------------------------------
# Rejections
# ------------------------------------------------------------------------------

def test_identical_files_rejected():
    with pytest.raises(TrimError, match="does not rise"):
        trim(case("known_code04.s2p"), case("known_code04.s2p"), part_measure(8.0, 13))


@pytest.mark.parametrize("codes", [(4, 20), (20, 4)])
def test_wrong_sign_rejected(codes):
    low, high = pair("falling")
    first, second = (low, high) if codes == (4, 20) else (high, low)
    with pytest.raises(TrimError, match="does not rise"):
        trim(first, second, part_measure(8.0, 13), codes=codes)


def test_swapped_codes_rejected():
    with pytest.raises(TrimError, match="does not rise"):
        trim(*pair("known"), part_measure(8.0, 13), codes=(20, 4))


def test_far_prediction_is_clamped():
    result = trim(*pair("known"), part_measure(8.0, 13), target_db=1e4)
    assert result.predicted_code == math.inf
    assert result.code == 31
    assert not result.passed


def test_weak_slope_rejected():
    with pytest.raises(TrimError, match="no trim authority"):
        trim(*pair("weak"), part_measure(0.5, 13))


def test_weak_slope_accepted_below_a_lower_limit():
    result = trim(*pair("weak"), part_measure(0.5, 13), min_slope=0.4)
    assert result.slope_db_per_neper == pytest.approx(0.5, abs=1e-4)
    assert result.code == 13


@pytest.mark.parametrize("first, second", [
    ("nothing_here.s2p", "known_code20.s2p"),
    ("known_code04.s2p", "nothing_here.s2p"),
    ("garbled.s2p", "known_code20.s2p"),
    ("known_code04.s2p", "garbled.s2p"),
    ("lowband.s2p", "known_code20.s2p"),
])
def test_bad_file_raises(first, second):
    with pytest.raises(TrimError):
        trim(case(first), case(second), part_measure(8.0, 13))


def test_equal_codes_rejected():
    with pytest.raises(TrimError, match="different codes"):
        trim(*pair("known"), part_measure(8.0, 13), codes=(4, 4))


def test_code_outside_pins_rejected():
    with pytest.raises(TrimError, match="outside"):
        trim(*pair("known"), part_measure(8.0, 13), codes=(4, 32))


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, "high"])
def test_unusable_measurement_raises(value):
    with pytest.raises(TrimError):
        trim(*pair("known"), lambda code: value)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run_trim(*arguments):
    return subprocess.run([sys.executable, "-m", "mssda.trim", *arguments], cwd=REPOSITORY,
                          capture_output=True, text=True)


def test_command_good_part():
    result = run_trim(*pair("known"), "--measure", case("known_code{code:02d}.s2p"))
    assert result.returncode == 0, result.stderr
    assert "trimmed code       13" in result.stdout
    assert "pass" in result.stdout


def test_command_failed_part():
    result = run_trim(*pair("beyond"), "--measure", case("beyond_code{code:02d}.s2p"))
    assert result.returncode == 1, result.stderr
    assert "trimmed code       31" in result.stdout
    assert "FAIL" in result.stdout


@pytest.mark.parametrize("first, second, pattern", [
    ("nothing_here.s2p", "known_code20.s2p", "known_code{code:02d}.s2p"),
    ("garbled.s2p", "known_code20.s2p", "known_code{code:02d}.s2p"),
    ("known_code04.s2p", "known_code04.s2p", "known_code{code:02d}.s2p"),
    ("known_code04.s2p", "known_code20.s2p", "edge0_code{code:02d}.s2p"),
    ("known_code04.s2p", "known_code20.s2p", "known_code{index}.s2p"),
])
def test_command_errors(first, second, pattern):
    result = run_trim(case(first), case(second), "--measure", case(pattern))
    assert result.returncode == 2
    assert result.stderr.startswith("trim: ")
    assert result.stdout == ""


# ------------------------------------------------------------------------------
# Case files
# ------------------------------------------------------------------------------

def test_case_files_match_their_generator(tmp_path):
    spec = importlib.util.spec_from_file_location("make_trim_cases", CASES / "make_trim_cases.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    generator.write(tmp_path)
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == sorted(path.name for path in TRIM_CASES.iterdir())
    for name in written:
        assert (tmp_path / name).read_bytes() == (TRIM_CASES / name).read_bytes(), name
