"""Wire-corner crossing: the access bench with the extracted core's capacitance scaled.

The locked corners' res and cap do not reach an extracted netlist, so the fast corner with
high wire capacitance cannot be run by signoff. This tool takes a finished signoff run of the
access bench on the extracted core, multiplies every capacitor of the core's subcircuit by
FACTOR, reruns the deck in a folder of its own and prints the deck's end-of-cycle gaps with
the access figures of tools/access.py.

Usage: python3 tools/wire_corner.py RUN_FOLDER FACTOR OUT_FOLDER
RUN_FOLDER holds run.sp and cells.spice of `signoff sim ... access`; the run's ngspice
start-up file is found in the spice/ folder of its output folder.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
UNITS = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6}
GAPS = ["latch_margin_ns", "gap_sae_rwl_ns", "gap_rwl_pre_ns", "gap_wwl_fb_ns", "gap_fb_wden_ns",
        "gap_wden_wpre_ns"]


class WireError(Exception):
    pass


def farads(text):
    """A SPICE capacitance (2e-16, 1.5f, 300a, 0.2fF) in farads."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        raise WireError(f"unreadable capacitance {text!r}")
    unit = match.group(2).lower()
    if len(unit) > 1 and unit.endswith("f"):
        unit = unit[:-1]
    if unit not in UNITS:
        raise WireError(f"unknown unit in capacitance {text!r}")
    value = float(match.group(1)) * UNITS[unit]
    if not value >= 0:
        raise WireError(f"negative capacitance {text!r}")
    return value


def scale_capacitors(text, subckt, factor):
    """(text, count, farads before) with every capacitor of SUBCKT multiplied by FACTOR."""
    if not factor > 0:
        raise WireError(f"the factor must be positive, not {factor}")
    lines, inside, found, count, before = [], False, False, 0, 0.0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == subckt:
            inside = found = True
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0][0] in "cC":
            if len(words) < 4:
                raise WireError(f"capacitor without a value: {line!r}")
            value = farads(words[3])
            before += value
            count += 1
            line = " ".join(words[:3] + [f"{value * factor:.6g}"] + words[4:])
        lines.append(line)
    if not found:
        raise WireError(f"no subcircuit {subckt}")
    if count == 0:
        raise WireError(f"the subcircuit {subckt} has no capacitor: it is not an extraction")
    return "\n".join(lines) + "\n", count, before


def startup_folder(run_folder):
    """The folder of ngspice's start-up file that signoff wrote for the run (OUT/spice)."""
    for folder in [run_folder, *run_folder.parents][:5]:
        if (folder / "spice" / ".spiceinit").is_file():
            return folder / "spice"
    raise WireError(f"no spice/.spiceinit above {run_folder}: the run's ngspice settings are unknown")


def figures(text, names):
    """The value of each name from its "name = number" line in an ngspice log."""
    found = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not match:
            raise WireError(f"the run printed no {name}")
        found[name] = float(match.group(1))
    return found


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().split("\n\n")[-1], file=sys.stderr)
        return 2
    source, out = Path(argv[0]), Path(argv[2])
    try:
        factor = float(argv[1])
        out.mkdir(parents=True, exist_ok=True)

        # copy the run and scale the core where it is defined
        total = 0
        for name in ("run.sp", "cells.spice"):
            text = (source / name).read_text()
            if re.search(r"^\.subckt\s+core\s", text, re.MULTILINE | re.IGNORECASE):
                text, total, before = scale_capacitors(text, "core", factor)
                print(f"wire_corner: {name}: {total} capacitors of core, {before * 1e12:.3f} pF, "
                      f"scaled by {factor:g}", file=sys.stderr)
            (out / name).write_text(text)
        if total == 0:
            raise WireError(f"{source} holds no subcircuit core")
        for cosim in source.glob("cosim*"):
            shutil.copy(cosim, out / cosim.name)
        vdd = float(re.search(r"^\.param vdd=(\S+)", (out / "run.sp").read_text(), re.MULTILINE).group(1))

        # run the deck with the run's own start-up file, and time the reads
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(startup_folder(source.resolve())))
        print(f"wire_corner: ngspice -b {out / 'run.sp'}", file=sys.stderr)
        with open(out / "run.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, stdout=log, stderr=subprocess.STDOUT,
                                  env=environment)
        if done.returncode != 0:
            raise WireError(f"ngspice exited with {done.returncode}; see {out / 'run.log'}")
        gaps = figures((out / "run.log").read_text(), GAPS)
        probe = subprocess.run([sys.executable, str(ROOT / "tools" / "access.py"), "access",
                                str(out / "q.dat"), str(vdd)], capture_output=True, text=True)
        if probe.returncode != 0:
            raise WireError(f"tools/access.py: {probe.stderr.strip()}")
    except (WireError, OSError, ValueError, AttributeError) as error:
        print(f"Error: wire_corner: {error}", file=sys.stderr)
        return 1
    print(f"cap_factor = {factor:g}")
    for name, value in gaps.items():
        print(f"{name} = {value:.5f}")
    print(probe.stdout.strip())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
