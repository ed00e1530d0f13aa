"""The timed model's figures on parameter files with known answers."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BASE = ROOT / "tests" / "cases" / "timed_params.txt"
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
SOURCES = ["ctrl/ctrl.sv", "ctrl/ctrl_seq.sv", "ctrl/ctrl_time.sv",
           "model/makeram_model.sv", "model/makeram_model_tb.sv"]


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    out = tmp_path_factory.mktemp("model") / "model.vvp"
    print("compiling the model")
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", str(out),
                    "-s", "makeram_model_tb", str(KIT_VERILOG / "primitives.v"),
                    str(KIT_VERILOG / "sky130_fd_sc_hd.v")] + [str(ROOT / s) for s in SOURCES],
                   check=True, capture_output=True)
    return out


def params(tmp_path, **changes):
    """The base file with some values changed (None drops the line)."""
    lines = []
    for line in BASE.read_text().splitlines():
        name = line.split()[0] if line and not line.startswith("#") else None
        if name in changes:
            if changes[name] is None:
                continue
            line = f"{name} {changes[name]}"
        lines.append(line)
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(model, path):
    result = subprocess.run(["vvp", "-n", str(model), f"+makeram_params={path}"],
                            capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        found = re.fullmatch(r"(\w+) = ([-+0-9.eE]+)", line.strip())
        if found:
            figures[found.group(1)] = float(found.group(2))
    return result.returncode, figures, result.stdout


def test_access_on_the_read_of_a_zero(model, tmp_path):
    # RWL 0.9 + trip to Q 0.8 is later than SAE 0.6 + latch 0.3
    code, figures, _ = run(model, params(tmp_path))
    assert code == 0
    assert figures["model_t_access_ns"] == pytest.approx(1.7, abs=0.002)


def test_access_on_the_read_of_a_one(model, tmp_path):
    # the other order: SAE 1.5 + latch 0.6 is later than 1.7
    code, figures, _ = run(model, params(tmp_path, t_clk_sae_ns=1.5, t_sae_q1_ns=0.6))
    assert code == 0
    assert figures["model_t_access_ns"] == pytest.approx(2.1, abs=0.002)


def test_q_pulses_on_a_read_of_a_zero_over_a_zero(model, tmp_path):
    # The latch opens 0.6 + 0.3 ns after CLK while SO still shows the precharged RBL, so each
    # Q of the read of 0x0000 over 0x0000 goes high at 0.9 ns and back at 1.7 ns.
    code, figures, _ = run(model, params(tmp_path))
    assert code == 0
    assert figures["model_t_q_first_ns"] == pytest.approx(0.9, abs=0.002)
    assert figures["model_q_pulses"] == 16


def test_no_pulse_when_the_bitline_trips_first(model, tmp_path):
    # RWL 0.2 + trip 0.3 ns is ahead of the latch's opening at 0.9 ns: Q moves once a read.
    code, figures, _ = run(model, params(tmp_path, t_clk_rwl_ns=0.2, t_rwl_q0_ns=0.3))
    assert code == 0
    assert figures["model_q_pulses"] == 0
    assert figures["model_t_q_first_ns"] == pytest.approx(0.9, abs=0.002)


@pytest.mark.parametrize("pulse", [1.6, 0.3])
def test_write_pulse_is_the_cell_figure(model, tmp_path, pulse):
    # 0.3 ns is shorter than WWL's fall delay (0.5 ns): the clock phase must then be shorter
    # than WWL's rise delay, and the pulse must still reach the row
    code, figures, _ = run(model, params(tmp_path, t_wpulse_ns=pulse))
    assert code == 0
    assert figures["model_t_wpulse_ns"] == pytest.approx(pulse, abs=0.002)
    assert figures["model_t_wpulse0_ns"] == pytest.approx(pulse, abs=0.002)
    assert figures["model_t_wpulse1_ns"] == pytest.approx(pulse, abs=0.002)


def test_leakage_sums_the_cells_and_the_periphery(model, tmp_path):
    code, figures, _ = run(model, params(tmp_path))
    assert code == 0
    assert figures["model_standby0_ua"] == pytest.approx(256 * 0.0002 + 0.02, rel=1e-4)
    assert figures["model_standby1_ua"] == pytest.approx(256 * 0.0003 + 0.02, rel=1e-4)
    assert figures["pattern_errors"] == 0


def test_precharge_with_the_latch_open_loses_the_read(model, tmp_path):
    # ROWS_LOW after a read ahead of the latch closing (0.3 ns): RBL precharges into Q
    code, _, out = run(model, params(tmp_path, t_fall_rows_low_read_ns=0.2))
    assert code != 0, out


def test_precharge_before_the_word_line_falls_loses_the_word(model, tmp_path):
    # ROWS_LOW ahead of WWL: WDEN falls and WBL precharges while the row is still on
    code, _, out = run(model, params(tmp_path, t_fall_rows_low_write_ns=0.4))
    assert code != 0, out


def test_pulse_longer_than_the_phase_fails(model, tmp_path):
    code, _, out = run(model, params(tmp_path, t_wpulse_ns=6.0))
    assert code != 0, out


@pytest.mark.parametrize("changes", [{"t_rwl_q0_ns": None}, {"t_rwl_q0_ns": "abc"},
                                     {"t_rwl_q0_ns": -0.8}, {"t_fall_rows_low_read_ns": None}])
def test_bad_parameter_file_fails(model, tmp_path, changes):
    code, _, out = run(model, params(tmp_path, **changes))
    assert code != 0, out


def test_unknown_parameter_fails(model, tmp_path):
    path = params(tmp_path)
    path.write_text(path.read_text() + "t_extra_ns 1.0\n")
    code, _, out = run(model, path)
    assert code != 0, out


def test_missing_file_fails(model, tmp_path):
    code, _, out = run(model, tmp_path / "absent.txt")
    assert code != 0, out
