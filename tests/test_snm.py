"""The SNM butterfly extractor on butterflies with known answers (tests/cases/snm_*.dat)."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import snm
from waves import WaveError, column, read

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def lobes(name):
    table = read(CASES / name)
    return snm.lobes(column(table, "vin"), column(table, "i2_out"), column(table, "i1_out"))


def test_stored_zero_lobe_smaller():
    # Trips 0.6 (I2) and 0.8 (I1) at 1.6 V: squares of 0.6 and 0.8 V, less the tanh rounding.
    zero, one = lobes("snm_q0_small.dat")
    assert zero == pytest.approx(0.600, abs=0.01)
    assert one == pytest.approx(0.800, abs=0.01)


def test_stored_one_lobe_smaller():
    # The same two values in the other order: the worst is still found, and named right.
    zero, one = lobes("snm_q1_small.dat")
    assert zero == pytest.approx(0.800, abs=0.01)
    assert one == pytest.approx(0.600, abs=0.01)


def test_lost_lobe_is_zero():
    zero, one = lobes("snm_monostable.dat")
    assert zero < 0.02
    assert one > 0.6


def test_swapped_columns_change_the_answer():
    # Feeding I1's curve as I2's mirrors the butterfly: the lobes trade names.
    table = read(CASES / "snm_q0_small.dat")
    zero, one = snm.lobes(column(table, "vin"), column(table, "i1_out"), column(table, "i2_out"))
    assert zero == pytest.approx(0.800, abs=0.01) and one == pytest.approx(0.600, abs=0.01)


def test_command_prints_the_smaller_lobe_in_mv():
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "snm.py"), str(CASES / "snm_q1_small.dat")],
                          capture_output=True, text=True, check=True)
    figures = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    assert float(figures["hold_snm_mv"]) == pytest.approx(600, abs=10)
    assert float(figures["snm_q1_mv"]) == pytest.approx(600, abs=10)


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "snm.py"), str(tmp_path / "none.dat")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "hold_snm_mv" not in done.stdout


def test_garbled_file_fails(tmp_path):
    text = (CASES / "snm_q0_small.dat").read_text().split("\n")
    text[10] = text[10].replace("e", "x", 1)
    (tmp_path / "butterfly.dat").write_text("\n".join(text))
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "snm.py"), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0 and "hold_snm_mv" not in done.stdout


def test_missing_column_fails(tmp_path):
    (tmp_path / "butterfly.dat").write_text("vin i2_out\n0 1.6\n0.8 0.8\n1.6 0\n")
    with pytest.raises(WaveError):
        table = read(tmp_path / "butterfly.dat")
        snm.lobes(column(table, "vin"), column(table, "i2_out"), column(table, "i1_out"))


def test_short_or_unsorted_sweep_fails():
    vin = np.linspace(0, 1.6, 50)
    with pytest.raises(WaveError):
        snm.lobes(vin[:10], vin[:10], vin[:10])
    with pytest.raises(WaveError):
        snm.lobes(vin[::-1], 1.6 - vin, 1.6 - vin)
