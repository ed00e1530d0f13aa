"""The bit count of the macro bench on waveforms with known answers (tests/cases/bits_*.dat)."""

import subprocess
import sys
from pathlib import Path

import pytest

import bits
from waves import WaveError, read

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_all_right():
    assert bits.count(read(CASES / "bits_macro_512.dat"), "macro", 1.8) == (512, 512)


def test_inverted_and_mid_rail_bits_are_misses():
    assert bits.count(read(CASES / "bits_macro_508.dat"), "macro", 1.8) == (508, 512)


def test_wrong_supply_misses_the_ones():
    # Told twice the supply, every one sits at 50%: only the 256 zeros count.
    assert bits.count(read(CASES / "bits_macro_512.dat"), "macro", 3.6)[0] == 256


def test_missing_output_column_fails(tmp_path):
    lines = (CASES / "bits_macro_512.dat").read_text().split("\n")
    body = [" ".join(line.split()[:-1]) if line and not line.startswith("#") else line for line in lines]
    (tmp_path / "q.dat").write_text("\n".join(body))
    with pytest.raises(WaveError, match="q15"):
        bits.count(read(tmp_path / "q.dat"), "macro", 1.8)


def test_short_table_fails(tmp_path):
    lines = (CASES / "bits_macro_512.dat").read_text().split("\n")
    (tmp_path / "q.dat").write_text("\n".join(lines[:40]))
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "bits.py"), "macro", str(tmp_path / "q.dat"), "1.8"],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "bits_ok" not in done.stdout
