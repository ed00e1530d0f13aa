"""The input latch lead on waveforms with known answers (tests/cases/latch_lead_*.dat)."""

import subprocess
import sys
from pathlib import Path

import pytest

import latch
from waves import WaveError, read

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def least(name, vdd=1.8):
    return min(lead for _, lead in latch.leads(read(CASES / name), "macro", vdd))


@pytest.mark.parametrize("name", ["latch_lead_first.dat", "latch_lead_later.dat"])
def test_least_lead_after_a_write_in_either_order(name):
    # 1.78 ns after the slowest write; 1.38 ns after every read, which must not count.
    assert least(name) == pytest.approx(1.78e-9, abs=1e-12)


def test_every_write_is_timed():
    found = latch.leads(read(CASES / "latch_lead_first.dat"), "macro", 1.8)
    assert len(found) == 32
    assert sorted(lead for _, lead in found)[:2] == pytest.approx([1.78e-9, 2.08e-9], abs=1e-12)


def test_latches_never_open():
    assert least("latch_lead_never.dat") == 0.0


def test_supply_above_the_waves_fails():
    # Told 4 V, CLK (1.8 V) never crosses 2 V: the edges are not found.
    with pytest.raises(WaveError, match="CLK"):
        least("latch_lead_first.dat", vdd=4.0)


def test_missing_enable_columns_fail(tmp_path):
    lines = (CASES / "latch_lead_first.dat").read_text().split("\n")
    body = [" ".join(line.split()[:-2]) if line and not line.startswith("#") else line for line in lines]
    (tmp_path / "lopen.dat").write_text("\n".join(body))
    with pytest.raises(WaveError, match="lopen"):
        latch.leads(read(tmp_path / "lopen.dat"), "macro", 1.8)


def test_table_cut_short_fails(tmp_path):
    lines = (CASES / "latch_lead_first.dat").read_text().split("\n")
    (tmp_path / "lopen.dat").write_text("\n".join(lines[: len(lines) // 2]))
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "latch.py"), "macro", str(tmp_path / "lopen.dat"), "1.8"],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "lopen_lead_ns" not in done.stdout


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "latch.py"), "macro", str(tmp_path / "none.dat"), "1.8"],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "lopen_lead_ns" not in done.stdout
