"""Figures of flow/ctrl_flow.sh, read back from measure logs with known values."""

import json
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "ctrl_flow.sh"


def write_work(work, slow, fast, power="138.386", violations=0):
    """Lay out a work folder with one measure log per corner and the router's metrics."""
    work.mkdir(parents=True, exist_ok=True)
    for corner, (setup, hold) in (("slow", slow), ("fast", fast)):
        (work / f"measure_{corner}.log").write_text(
            f"report text\nsetup_slack_{corner}_ns = {setup}\nhold_slack_{corner}_ns = {hold}\n"
        )
    (work / "measure_typical.log").write_text(f"power_typical_uw = {power}\n")
    logs = work / "logs/sky130hd/ctrl/base"
    logs.mkdir(parents=True, exist_ok=True)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": violations}))


def figures(work):
    run = subprocess.run([str(SCRIPT), "--figures", str(work)], capture_output=True, text=True)
    values = {}
    for line in run.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return run.returncode, values


def test_worst_of_slow_and_fast(tmp_path):
    write_work(tmp_path / "a", slow=("0.120", "0.313"), fast=("0.850", "-0.040"))
    status, values = figures(tmp_path / "a")
    assert status == 0
    assert values["setup_slack_ns"] == 0.120
    assert values["hold_slack_ns"] == -0.040
    assert values["setup_slack_slow_ns"] == 0.120
    assert values["hold_slack_fast_ns"] == -0.040
    assert values["power_uw"] == 138.386
    assert values["route_violations"] == 0


def test_worst_in_the_other_order(tmp_path):
    write_work(tmp_path / "b", slow=("-0.200", "0.050"), fast=("0.300", "0.290"), violations=3)
    status, values = figures(tmp_path / "b")
    assert status == 0
    assert values["setup_slack_ns"] == -0.200
    assert values["hold_slack_ns"] == 0.050
    assert values["route_violations"] == 3


@pytest.mark.parametrize("damage", ["no_fast_log", "garbled_hold", "no_route_json", "no_power"])
def test_missing_or_garbled_input_fails(tmp_path, damage):
    work = tmp_path / damage
    write_work(work, slow=("0.1", "0.2"), fast=("0.3", "0.4"))
    if damage == "no_fast_log":
        (work / "measure_fast.log").unlink()
    elif damage == "garbled_hold":
        (work / "measure_slow.log").write_text("setup_slack_slow_ns = 0.1\nhold_slack_slow_ns = n/a\n")
    elif damage == "no_route_json":
        (work / "logs/sky130hd/ctrl/base/5_2_route.json").unlink()
    else:
        (work / "measure_typical.log").write_text("power_typical_uw = \n")
    status, _ = figures(work)
    assert status != 0
