"""The access-time probe on waveforms with known answers (tests/cases/access_*.dat)."""

import subprocess
import sys
from pathlib import Path

import pytest

import access
from waves import WaveError, read

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_worst_fall():
    worst = access.access_times(read(CASES / "access_fall_worst.dat"), "access", 1.8)
    assert worst["fall"] == pytest.approx(2.32, abs=0.005)
    assert worst["rise"] == pytest.approx(2.02, abs=0.005)


def test_worst_rise():
    # The same bits with the worst on the other edge: the larger of the two is reported.
    worst = access.access_times(read(CASES / "access_rise_worst.dat"), "access", 1.8)
    assert worst["rise"] == pytest.approx(2.62, abs=0.005)
    assert worst["fall"] == pytest.approx(1.92, abs=0.005)


def test_glitch_counts_at_its_last_crossing():
    worst = access.access_times(read(CASES / "access_glitch.dat"), "access", 1.8)
    assert worst["rise"] == pytest.approx(2.82, abs=0.005)


@pytest.mark.parametrize("case", ["access_first_pulse.dat", "access_first_fall.dat"])
def test_first_change_is_the_least_over_reads(case):
    # 0.72 ns whether the pulse or the early fall comes first; 1.44 or 0.36 would be a
    # factor of 2, and a time from the clock's fall would be negative or over 5 ns
    assert access.first_change(read(CASES / case), "access", 1.8) == pytest.approx(0.72, abs=0.002)


def test_first_change_counts_a_pulse_that_returns():
    # The pulse of q3 leaves no change of the word, so the access times ignore it.
    worst = access.access_times(read(CASES / "access_first_pulse.dat"), "access", 1.8)
    assert worst["fall"] == pytest.approx(1.27, abs=0.005)


@pytest.mark.parametrize("case, expected", [("access_fall_worst.dat", {1: 2.02, 15: 2.32, 0: 1.27}),
                                            ("access_rise_worst.dat", {1: 2.62, 15: 1.27, 0: 1.92})])
def test_worst_of_each_row(case, expected):
    # Row 15's fall is the slower in one file and row 0's in the other: each row keeps its own.
    rows = access.row_times(read(CASES / case), "access", 1.8)
    assert set(rows) == set(expected)
    for row, late in expected.items():
        assert rows[row] == pytest.approx(late, abs=0.005), row


def test_first_change_without_any_move_fails(tmp_path):
    text = (CASES / "access_first_pulse.dat").read_text().splitlines()
    header = next(line for line in text if line.startswith("time"))
    body = [line.split() for line in text if line and line[0].isdigit()]
    flat = [" ".join(row[:2] + ["0"] * 16) for row in body]
    path = tmp_path / "q.dat"
    path.write_text("\n".join([header] + flat) + "\n")
    with pytest.raises(WaveError, match="no Q moves"):
        access.first_change(read(path), "access", 1.8)


def test_level_is_half_of_the_given_supply():
    # Told 3.6 V, the 50% level (1.8 V) is never crossed: the probe must refuse, not report.
    with pytest.raises(WaveError):
        access.access_times(read(CASES / "access_fall_worst.dat"), "access", 3.6)


def test_stuck_output_fails():
    with pytest.raises(WaveError, match="q2 never settles"):
        access.access_times(read(CASES / "access_stuck.dat"), "access", 1.8)


def test_command_prints_the_worst(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "access.py"), "access",
                           str(CASES / "access_rise_worst.dat"), "1.8"], capture_output=True, text=True, check=True)
    figures = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    assert float(figures["t_access_ns"]) == pytest.approx(2.62, abs=0.005)
    assert float(figures["t_access_row1_ns"]) == pytest.approx(2.62, abs=0.005)
    assert float(figures["t_access_row0_ns"]) == pytest.approx(1.92, abs=0.005)
    assert float(figures["t_access_row15_ns"]) == pytest.approx(1.27, abs=0.005)
    assert float(figures["t_q_first_ns"]) == pytest.approx(1.12, abs=0.005)


@pytest.mark.parametrize("text", ["", "time v(clk)\n", "time v(clk) v(q0)\n0 0 0\n1e-9 x 0\n2e-9 0 0\n"])
def test_missing_or_garbled_table_fails(tmp_path, text):
    path = tmp_path / "q.dat"
    path.write_text(text)
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "access.py"), "access", str(path), "1.8"],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "t_access_ns" not in done.stdout


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "access.py"), "access", str(tmp_path / "no.dat"), "1.8"],
                          capture_output=True, text=True)
    assert done.returncode != 0
