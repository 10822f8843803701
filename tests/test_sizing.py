# ==============================================================================
# test_sizing.py    Table look-up of the sizing script
# ==============================================================================

import math
import pathlib
import subprocess
import sys

import pytest

from mssda.sizing import MosTable, NpnTable, SizingError

REPOSITORY = pathlib.Path(__file__).resolve().parent.parent
CASES = REPOSITORY / "tests" / "cases" / "sizing"


def test_npn_interpolates_in_log_current():
    npn = NpnTable(CASES / "npn_small.csv")
    assert npn.at(math.sqrt(0.1e-3 * 1e-3), "ft_ghz") == pytest.approx(200.0, abs=1e-9)
    assert npn.at(1e-3, "gm_ext_ms") == pytest.approx(16.0, abs=1e-9)
    assert npn.peak_ft() == (300.0, pytest.approx(1e-3))


def test_npn_outside_table():
    npn = NpnTable(CASES / "npn_small.csv")
    for current in (0.05e-3, 20e-3):
        with pytest.raises(SizingError):
            npn.at(current, "ft_ghz")


def test_mos_reads_the_strong_inversion_side():
    mos = MosTable(CASES / "mos_small.csv")
    assert mos.at(2, 7.5, "vgs_v") == pytest.approx(0.7, abs=1e-9)
    assert mos.at(2, 20.0, "vgs_v") == pytest.approx(0.4 + 0.2 * 5 / 15, abs=1e-9)
    assert mos.at(4, 9.0, "id_w_ua_um") == pytest.approx(0.275, abs=1e-9)
    assert mos.lengths() == [2.0, 4.0]


@pytest.mark.parametrize("length, gm_id", [(2, 30.0), (2, 4.0), (1, 10.0)])
def test_mos_outside_table(length, gm_id):
    with pytest.raises(SizingError):
        MosTable(CASES / "mos_small.csv").at(length, gm_id, "vgs_v")


@pytest.mark.parametrize("name", ["garbled.csv", "nothing_here.csv"])
def test_bad_table(name):
    with pytest.raises(SizingError):
        NpnTable(CASES / name)


def test_script_runs_on_committed_tables():
    result = subprocess.run([sys.executable, "-m", "mssda.sizing"], cwd=REPOSITORY, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "Gain at 10 GHz, code 12" in result.stdout


def test_script_fails_without_tables(tmp_path):
    result = subprocess.run([sys.executable, "-m", "mssda.sizing", "--tables", str(tmp_path)],
                            cwd=REPOSITORY, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.startswith("sizing: ")
