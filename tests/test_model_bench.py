"""The model bench's parameter file, figure parser and error arithmetic (tests/cases/model_*)."""

from pathlib import Path

import pytest

import model_bench
from model_bench import BenchError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
ROWPATH = model_bench.DECK_FIGURES["rowpath"]


def test_parse_spice_log():
    figures = model_bench.parse_figures((CASES / "model_rowpath.log").read_text(), ROWPATH, "rowpath")
    assert figures["t_clk_rwl_ns"] == pytest.approx(0.697748)
    assert figures["t_fall_rows_low_write_ns"] == pytest.approx(1.80157)
    # The meas lines above the figures (c_r, r_rwl) are not figures.
    assert set(figures) == set(ROWPATH)


@pytest.mark.parametrize("case", ["model_rowpath_garbled.log", "model_rowpath_missing.log",
                                  "model_rowpath_unset.log"])
def test_bad_spice_log_fails(case):
    with pytest.raises(BenchError):
        model_bench.parse_figures((CASES / case).read_text(), ROWPATH, case)


def test_repeated_figure_fails():
    text = (CASES / "model_rowpath.log").read_text() + "t_clk_rwl_ns = 0.5\n"
    with pytest.raises(BenchError):
        model_bench.parse_figures(text, ROWPATH, "rowpath")


def test_non_finite_figure_fails():
    text = (CASES / "model_rowpath.log").read_text().replace("t_clk_sae_ns = 0.441172", "t_clk_sae_ns = nan")
    with pytest.raises(BenchError):
        model_bench.parse_figures(text, ROWPATH, "rowpath")


def test_parse_model_output():
    figures = model_bench.model_figures((CASES / "model_run.log").read_text())
    # model_t_wpulse0_ns and model_t_wpulse1_ns must not stand in for model_t_wpulse_ns.
    assert figures["model_t_wpulse_ns"] == pytest.approx(0.93)
    assert figures["model_t_access_ns"] == pytest.approx(1.765)
    assert figures["model_t_q_first_ns"] == pytest.approx(0.91)
    assert figures["pattern_errors"] == 0


@pytest.mark.parametrize("case", ["model_run_missing.log", "model_run_errors.log"])
def test_model_output_missing_line_or_errors_fail(case):
    with pytest.raises(BenchError):
        model_bench.model_figures((CASES / case).read_text())


def test_params_round_trip(tmp_path):
    values = model_bench.read_params(CASES / "model_params.txt")
    path = tmp_path / "makeram_params.txt"
    model_bench.write_params(path, values, "ss", "1.6", "1.6", "-40")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# tools/model_bench.py")
    assert "ss" in lines[0] and "1.6 V" in lines[0] and "-40 C" in lines[0]
    names = [line.split()[0] for line in lines if not line.startswith("#")]
    assert names == model_bench.PARAMETERS
    again = model_bench.read_params(path)
    assert again == pytest.approx(values)
    assert again["t_sae_q1_ns"] == pytest.approx(0.61183)


def test_params_garbled_fails():
    with pytest.raises(BenchError):
        model_bench.read_params(CASES / "model_params_garbled.txt")


def test_params_missing_fails(tmp_path):
    values = model_bench.read_params(CASES / "model_params.txt")
    del values["t_wpulse_ns"]
    with pytest.raises(BenchError):
        model_bench.write_params(tmp_path / "p.txt", values, "ss", "1.6", "1.6", "-40")
    text = "\n".join(line for line in (CASES / "model_params.txt").read_text().splitlines()
                     if not line.startswith("i_periph_ua"))
    (tmp_path / "short.txt").write_text(text + "\n")
    with pytest.raises(BenchError):
        model_bench.read_params(tmp_path / "short.txt")


def test_error_known_answer():
    assert model_bench.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert model_bench.error_pct(0.9, 1.0) == pytest.approx(10.0)
    # Model twice the reference is 100%, half of it 50%.
    assert model_bench.error_pct(2.0, 1.0) == pytest.approx(100.0)
    assert model_bench.error_pct(1.0, 2.0) == pytest.approx(50.0)


def test_error_divides_by_the_reference():
    # A swapped model and reference gives a different answer: 1.5 against 1.2 is 25%, not 20%.
    assert model_bench.error_pct(1.5, 1.2) == pytest.approx(25.0)
    assert model_bench.error_pct(1.2, 1.5) == pytest.approx(20.0)


@pytest.mark.parametrize("model, reference", [(1.0, 0.0), (1.0, -1.0), (0.0, 1.0), (-1.0, 1.0)])
def test_error_refuses_non_positive_times(model, reference):
    with pytest.raises(BenchError):
        model_bench.error_pct(model, reference)


def test_drawn_cell_takes_the_row_capacitors():
    netlist = (CASES / "model_column_small.spice").read_text()
    cell = model_bench.drawn_cell(netlist, 1)
    lines = cell.splitlines()
    assert lines[0] == ".subckt bitcell_drawn WWL FB RWL WBL RBL VDDA VSS"
    capacitors = {tuple(line.split()[1:4]) for line in lines if line.startswith("Cd")}
    # q to qb of row 1, q to its own WWL, q to row 0's q (to VSS); row 0's own nets stay out;
    # the line's capacitor to WBL is already in the bitline wire.
    assert capacitors == {("q", "qb", "2e-16"), ("WWL", "q", "9e-17"), ("VSS", "q", "3e-17"),
                          ("FB", "WWL", "5e-16")}


def test_drawn_cell_without_capacitors_fails():
    netlist = (CASES / "model_column_small.spice").read_text()
    with pytest.raises(BenchError):
        model_bench.drawn_cell(netlist, 7)


def test_levels_that_the_netlist_holds_are_not_included(tmp_path):
    # A drawn core comes in the netlist: rowpath must include decoder but not core again.
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt core A B\nR1 A B 1\n.ends core\n")
    env = {"dir": str(tmp_path), "header": "header.spice", "netlist": str(netlist)}
    text = model_bench.assemble("rowpath", env).read_text()
    includes = [line.split()[1] for line in text.splitlines() if line.lower().startswith(".include")]
    assert str(ROOT / "cells" / "decoder.spice") in includes
    assert str(ROOT / "cells" / "core.spice") not in includes
    netlist.write_text(".subckt column A B\nR1 A B 1\n.ends column\n")
    text = model_bench.assemble("rowpath", env).read_text()
    assert str(ROOT / "cells" / "core.spice") in text
