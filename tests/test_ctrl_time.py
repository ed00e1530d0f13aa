"""ctrl/ctrl_time.sv and cells/ctrl_time.spice hold the same kit-cell instances.

The RTL instantiates sky130_fd_sc_hd cells by name; the SPICE subcircuit runs
the same cells, each extracted from the kit's layout, and adds wire loads. This
test reads both and requires, for every instance: the same name (SPICE adds the X prefix), the same
cell, and the same net on each logic pin (pin order from the kit's SPICE
library); the SPICE power pins on VSS (VGND, VNB) and VDD (VPB, VPWR). Bus bits
A[3] are A3 in SPICE; 1'b1 and 1'b0 are VDD and VSS. Names compare without
case, as SPICE's do. A file that can't be read or parsed fails the test.
"""

import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "ctrl" / "ctrl_time.sv"
SPICE = ROOT / "cells" / "ctrl_time.spice"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_SPICE = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

POWER = {"vgnd": "vss", "vnb": "vss", "vpb": "vdd", "vpwr": "vdd"}
SUPPLIES = {"vdd", "vss"}


def _net(expr):
    """RTL net expression to its SPICE name: A[3] -> a3, 1'b1 -> vdd."""
    e = expr.strip().lower()
    if e in ("1'b1", "1"):
        return "vdd"
    if e in ("1'b0", "0"):
        return "vss"
    m = re.fullmatch(r"([a-z_][a-z0-9_]*)\s*\[\s*(\d+)\s*\]", e)
    if m:
        return f"{m.group(1)}{m.group(2)}"
    if not re.fullmatch(r"[a-z_][a-z0-9_]*", e):
        raise ValueError(f"can't map RTL net expression {expr!r}")
    return e


def _strip_sv_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def parse_rtl(path):
    """Return (ports, {instance: (cell, {pin: net})}) of module ctrl_time."""
    text = _strip_sv_comments(path.read_text())
    m = re.search(r"\bmodule\s+ctrl_time\b(.*?)\bendmodule\b", text, flags=re.S)
    if not m:
        raise ValueError(f"{path}: no module ctrl_time")
    body = m.group(1)
    hm = re.match(r"\s*\((.*?)\)\s*;", body, flags=re.S)
    if not hm:
        raise ValueError(f"{path}: can't read the port list of ctrl_time")
    ports = set()
    for decl in hm.group(1).split(","):
        dm = re.fullmatch(
            r"\s*(?:input|output|inout)\s+(?:wire|logic)?\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(\w+)\s*",
            decl,
        )
        if not dm:
            raise ValueError(f"{path}: can't read port declaration {decl.strip()!r}")
        name = dm.group(3).lower()
        if dm.group(1) is None:
            ports.add(name)
        else:
            hi, lo = int(dm.group(1)), int(dm.group(2))
            for i in range(min(hi, lo), max(hi, lo) + 1):
                ports.add(f"{name}{i}")
    insts = {}
    for im in re.finditer(
        r"\b(sky130_fd_sc_hd__\w+)\s+(\w+)\s*\((.*?)\)\s*;", body[hm.end():], flags=re.S
    ):
        cell, name, conns = im.group(1).lower(), im.group(2).lower(), im.group(3)
        pins = {}
        for pm in re.finditer(r"\.(\w+)\s*\(([^()]*)\)", conns):
            pins[pm.group(1).lower()] = _net(pm.group(2))
        if not pins or re.sub(r"\.(\w+)\s*\(([^()]*)\)|[\s,]", "", conns):
            raise ValueError(f"{path}: instance {name}: only named connections are read")
        if name in insts:
            raise ValueError(f"{path}: instance {name} twice")
        insts[name] = (cell, pins)
    if not insts:
        raise ValueError(f"{path}: no kit-cell instance in ctrl_time")
    return ports, insts


def _spice_lines(path):
    """Logical lines: comments dropped, '+' continuations joined, lower case."""
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"{path}: continuation before any line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [" ".join(l.lower().split()) for l in lines]


def kit_pins(path):
    """{cell: [pin, ...]} from the kit's SPICE library."""
    pins = {}
    for raw in path.read_text().splitlines():
        if raw.lower().startswith(".subckt sky130_fd_sc_hd__"):
            f = raw.lower().split()
            pins[f[1]] = f[2:]
    if not pins:
        raise ValueError(f"{path}: no kit subcircuit")
    return pins


def parse_spice(path, pins_of):
    """Return (ports, {instance: (cell, {pin: net})}, {capacitor: (net, farads)}) of
    .subckt ctrl_time; each capacitor is a wire load from a net to VSS."""
    lines = _spice_lines(path)
    starts = [i for i, l in enumerate(lines) if l.startswith(".subckt ctrl_time ")]
    if len(starts) != 1:
        raise ValueError(f"{path}: want one .subckt ctrl_time, found {len(starts)}")
    ports = lines[starts[0]].split()[2:]
    insts, wires = {}, {}
    for line in lines[starts[0] + 1:]:
        if line.startswith(".ends"):
            break
        f = line.split()
        if f[0].startswith("c"):
            m = re.fullmatch(r"([\d.]+)([fp])", f[3]) if len(f) == 4 else None
            if not m or f[2] != "vss":
                raise ValueError(f"{path}: {f[0]}: want 'C NAME NET VSS VALUEf'")
            wires[f[0]] = (f[1], float(m.group(1)) * {"f": 1e-15, "p": 1e-12}[m.group(2)])
            continue
        if not f[0].startswith("x"):
            raise ValueError(f"{path}: {f[0]}: ctrl_time holds kit-cell instances and wire loads only")
        name, nodes, cell = f[0][1:], f[1:-1], f[-1]
        if cell not in pins_of:
            raise ValueError(f"{path}: {f[0]}: {cell} is not a kit cell")
        if len(nodes) != len(pins_of[cell]):
            raise ValueError(f"{path}: {f[0]}: {len(nodes)} nodes for {cell}'s {len(pins_of[cell])} pins")
        if name in insts:
            raise ValueError(f"{path}: instance {name} twice")
        insts[name] = (cell, dict(zip(pins_of[cell], nodes)))
    else:
        raise ValueError(f"{path}: .subckt ctrl_time has no .ends")
    if not insts:
        raise ValueError(f"{path}: no instance in ctrl_time")
    return ports, insts, wires


@pytest.fixture(scope="module")
def views():
    pins_of = kit_pins(KIT_SPICE)
    return parse_rtl(RTL), parse_spice(SPICE, pins_of)


def test_same_ports(views):
    (rtl_ports, _), (spice_ports, _, _) = views
    assert len(spice_ports) == len(set(spice_ports)), "a SPICE port twice"
    assert set(spice_ports) - SUPPLIES == rtl_ports
    assert spice_ports[-2:] == ["vdd", "vss"]


def test_same_instances(views):
    (_, rtl), (_, spice, _) = views
    assert sorted(rtl) == sorted(spice)


def test_same_cells_and_nets(views):
    (_, rtl), (_, spice, _) = views
    wrong = []
    for name, (cell, pins) in sorted(rtl.items()):
        s_cell, s_pins = spice[name]
        if cell != s_cell:
            wrong.append(f"{name}: {cell} in RTL, {s_cell} in SPICE")
            continue
        logic = {p: n for p, n in s_pins.items() if p not in POWER}
        if pins != logic:
            wrong.append(f"{name}: RTL {pins} SPICE {logic}")
        for p, supply in POWER.items():
            if s_pins.get(p, supply) != supply:
                wrong.append(f"{name}: {p} on {s_pins[p]}, want {supply}")
    assert not wrong, "\n".join(wrong)


def test_wire_loads_on_real_nets(views):
    # Each wire load sits on a port or on a net that an instance uses, and the latch enable,
    # which spans the strip, carries one.
    _, (spice_ports, spice, wires) = views
    nets = set(spice_ports) | {net for _, pins in spice.values() for net in pins.values()}
    strays = [f"{name} on {net}" for name, (net, _) in wires.items() if net not in nets]
    assert not strays, "wire loads on no net: " + ", ".join(strays)
    assert any(net == "lopen" and farads > 0 for net, farads in wires.values())


def test_unreadable_file_fails(tmp_path):
    missing = tmp_path / "none.sv"
    with pytest.raises(OSError):
        parse_rtl(missing)
    bad = tmp_path / "bad.spice"
    bad.write_text("* no subcircuit here\n")
    with pytest.raises(ValueError):
        parse_spice(bad, {})
