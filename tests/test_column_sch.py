"""Wire loads read from an extracted column."""
from pathlib import Path

import pytest

import column_sch

CASE = Path(__file__).resolve().parent / "cases" / "column_extract_small.spice"


def test_known_wiring():
    wiring = column_sch.wiring_from_extraction(CASE, ["WBL", "RBL", "WWL0", "FB0"])
    assert wiring["WBL"] == pytest.approx(1.75)
    assert wiring["RBL"] == pytest.approx(2.25)
    assert wiring["WWL0"] == pytest.approx(0.3)
    assert wiring["FB0"] == 0.0


@pytest.mark.parametrize("text, femto", [("2f", 2.0), ("2e-15", 2.0), ("300a", 0.3), ("1p", 1000.0), ("4fF", 4.0)])
def test_units(text, femto):
    assert column_sch.value_ff(text) == pytest.approx(femto)


def test_garbled_value_fails():
    with pytest.raises(SystemExit):
        column_sch.value_ff("1.5q")


def test_no_capacitor_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing\n.subckt column WBL\n.ends\n")
    with pytest.raises(SystemExit):
        column_sch.wiring_from_extraction(path, ["WBL"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        column_sch.wiring_from_extraction(tmp_path / "none.spice", ["WBL"])
