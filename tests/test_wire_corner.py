"""Scaling the extracted core's capacitance for the wire-corner crossing."""

import subprocess
import sys
from pathlib import Path

import pytest

import wire_corner
from wire_corner import WireError

ROOT = Path(__file__).resolve().parent.parent

NETLIST = """* two subcircuits
.subckt core A B VSS
X0 A B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 A VSS 2e-15
C1 A B 1.5f
C2 B VSS 300a
.ends core
.subckt column A VSS
C0 A VSS 1e-15
.ends column
"""


def values(text, subckt):
    inside, found = False, []
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", subckt]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and line.startswith("C"):
            found.append(float(words[3]))
    return found


def test_scales_every_capacitor_of_the_core_only():
    text, count, before = wire_corner.scale_capacitors(NETLIST, "core", 1.3)
    print(f"scaled {count} capacitors, {before * 1e15:.2f} fF before")
    assert count == 3
    assert before == pytest.approx(3.8e-15)
    assert values(text, "core") == pytest.approx([2.6e-15, 1.95e-15, 0.39e-15])
    assert values(text, "column") == pytest.approx([1e-15])
    assert "X0 A B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" in text


@pytest.mark.parametrize("text, unit", [("2e-16", 2e-16), ("1.5f", 1.5e-15), ("0.2fF", 0.2e-15),
                                        ("300a", 3e-16), ("1p", 1e-12)])
def test_units(text, unit):
    assert wire_corner.farads(text) == pytest.approx(unit)


@pytest.mark.parametrize("change", [("1.5f", "1.5x"), ("1.5f", "abc"), ("C1 A B 1.5f", "C1 A B"),
                                    (".subckt core", ".subckt other"), ("C0 A VSS 2e-15\nC1 A B 1.5f\nC2 B VSS 300a\n", "")])
def test_garbled_or_missing_input_fails(change):
    with pytest.raises(WireError):
        wire_corner.scale_capacitors(NETLIST.replace(*change), "core", 1.3)


def test_factor_must_be_positive():
    with pytest.raises(WireError):
        wire_corner.scale_capacitors(NETLIST, "core", 0)


def test_command_fails_on_a_missing_run(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "wire_corner.py"), str(tmp_path / "none"), "1.3",
                           str(tmp_path / "out")], capture_output=True, text=True)
    assert done.returncode != 0 and "gap_" not in done.stdout


def test_startup_file_is_found_above_the_run(tmp_path):
    run = tmp_path / "out" / "spec" / "access" / "ff"
    run.mkdir(parents=True)
    with pytest.raises(WireError):
        wire_corner.startup_folder(run)
    (tmp_path / "out" / "spice").mkdir()
    (tmp_path / "out" / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    assert wire_corner.startup_folder(run) == tmp_path / "out" / "spice"
