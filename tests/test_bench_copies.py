"""Bench copies of the cell's devices.

benches/wpulse.sp probes the write level on copies of the cell's access device and I2, and
both it and benches/plot_write1.sp lump the gates of a row's other 14 cells into three wide
devices. These copies must follow cells/bitcell.spice: the same model and L, and W equal to
the cell's (a copy) or 14 times it (a lumped load). Their wires must follow the drawn column's
extraction in cells/column_sch.spice: each word line 16 columns of one column's share, WBL one
column's.
"""

import re
import statistics
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS_IN_ROW = 14
# lumped load: the cell's device whose gate it stands for
LUMPED = {"XRA": "XMA", "XRF": "XMF", "XRR": "XMR1"}
BENCHES = ["benches/wpulse.sp", "benches/plot_write1.sp"]


def devices(text):
    """{instance: (model, w, l, comment)} for each kit transistor line."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"(X\w+)\s+(?:\S+\s+){4}(sky130_fd_pr__\w+)\s+(.*)$", line)
        if not match:
            continue
        body, _, comment = match.group(3).partition("$")
        size = dict(re.findall(r"(\w+)=([\d.]+)", body))
        found[match.group(1)] = (match.group(2), float(size["w"]), float(size["l"]), comment)
    return found


def differences(cell_text, bench_text):
    """Each copy or lumped load that does not match the cell's device, as a line of text."""
    cell, bench, out = devices(cell_text), devices(bench_text), []
    pairs = []
    for name, (_, _, _, comment) in bench.items():
        copy = re.search(r"copy of (?:the cell's )?(XM\w+)", comment)
        if copy:
            pairs.append((name, copy.group(1), 1))
    pairs += [(name, source, CELLS_IN_ROW) for name, source in LUMPED.items() if name in bench]
    for name, source, count in pairs:
        if source not in cell:
            out.append(f"{name}: the cell has no {source}")
            continue
        model, w, l, _ = bench[name]
        want_model, want_w, want_l, _ = cell[source]
        if model != want_model:
            out.append(f"{name}: {model}, the cell's {source} is {want_model}")
        if abs(w - count * want_w) > 1e-9 or abs(l - want_l) > 1e-9:
            out.append(f"{name}: w={w} l={l}, want w={count * want_w:g} l={want_l}")
    return out


# bench capacitor: (the column's load, how many columns)
WIRES = {"Cwwl": ("WWL", 16), "Cfb": ("FB", 16), "Crwl": ("RWL", 16), "Cwbl": ("WBL", 1)}


def farads(text):
    number = re.fullmatch(r"([\d.]+)([fp]?)", text.lower())
    return float(number.group(1)) * {"f": 1e-15, "p": 1e-12, "": 1.0}[number.group(2)]


def wire_differences(column_text, bench_text, tolerance=0.02):
    """Each wire capacitor of the bench more than tolerance away from the drawn load."""
    loads = {}
    for name, value in re.findall(r"^Cw_([A-Z]+)\d*\s+\S+\s+\S+\s+(\S+)", column_text, re.MULTILINE):
        loads.setdefault(name, []).append(farads(value))
    bench = dict(re.findall(r"^(C\w+)\s+\S+\s+\S+\s+(\S+)", bench_text, re.MULTILINE))
    out = []
    for cap, (net, count) in WIRES.items():
        if cap not in bench or net not in loads:
            out.append(f"{cap}: missing")
            continue
        want = count * statistics.median(loads[net])
        if abs(farads(bench[cap]) - want) > tolerance * want:
            out.append(f"{cap}: {bench[cap]}, drawn {want * 1e15:.1f}f")
    return out


def test_wires_follow_the_drawn_column():
    column = (ROOT / "cells/column_sch.spice").read_text()
    for bench in BENCHES:
        assert wire_differences(column, (ROOT / bench).read_text()) == [], bench
    older = (ROOT / "benches/wpulse.sp").read_text().replace("Cwwl wwl 0 24.2f", "Cwwl wwl 0 8f")
    assert wire_differences(column, older) == ["Cwwl: 8f, drawn 24.2f"]
    assert wire_differences(column.replace("Cw_WBL", "Cw_XBL"), older)[-1] == "Cwbl: missing"


def test_copies_follow_the_cell():
    cell = (ROOT / "cells/bitcell.spice").read_text()
    for bench in BENCHES:
        assert differences(cell, (ROOT / bench).read_text()) == [], bench


def test_every_copy_is_compared():
    # wpulse.sp holds 7 copies (access, I2 twice) and the 3 lumped loads; plot_write1.sp the loads
    bench = devices((ROOT / "benches/wpulse.sp").read_text())
    copies = [n for n, d in bench.items() if "copy of" in d[3]]
    assert len(copies) == 7
    assert all(name in bench for name in LUMPED)


def test_a_changed_model_or_size_is_found():
    cell = (ROOT / "cells/bitcell.spice").read_text()
    bench = (ROOT / "benches/wpulse.sp").read_text()
    older = bench.replace("XRF rnf fb 0 0 sky130_fd_pr__nfet_01v8_lvt", "XRF rnf fb 0 0 sky130_fd_pr__nfet_01v8")
    assert differences(cell, older) == ["XRF: sky130_fd_pr__nfet_01v8, the cell's XMF is sky130_fd_pr__nfet_01v8_lvt"]
    wider = cell.replace("XMA WBL WWL q VSS sky130_fd_pr__nfet_01v8_lvt w=0.6", "XMA WBL WWL q VSS sky130_fd_pr__nfet_01v8_lvt w=0.7")
    assert sorted(differences(wider, bench)) == ["XQA: w=0.6 l=0.5, want w=0.7 l=0.5", "XRA: w=8.4 l=0.5, want w=9.8 l=0.5"]
    assert differences(cell.replace("XMR1 ", "XMQ1 "), bench) == ["XRR: the cell has no XMR1"]


def instances(text):
    """{instance: [nets..., subcircuit]} with continuation lines joined, lower case."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return {words[0].lower(): [word.lower() for word in words[1:]]
            for words in map(str.split, lines) if words[0][0] in "xX"}


def test_bench_places_the_macro_as_makeram_does():
    # benches/dut.spice places makeram's two blocks itself: the same cells on the same nets,
    # the subcircuit's ports taken to the bench's nets of the same name and VSS to 0.
    macro = (ROOT / "cells" / "makeram.spice").read_text()
    ports = re.search(r"(?ms)^\.subckt makeram (.*?)^X", macro).group(1).replace("+", " ").split()
    bench = instances((ROOT / "benches" / "dut.spice").read_text())
    inside = instances(re.search(r"(?ms)^\.subckt makeram.*?^\.ends", macro).group(0).split("\n", 1)[1])
    rename = {port.lower(): "0" if port == "VSS" else port.lower() for port in ports}
    for name, nets in inside.items():
        print(f"checking {name} ({nets[-1]})")
        assert bench[name] == [rename.get(net, net) for net in nets], name


def test_core_instance_is_one_line():
    # signoff finds the core's instance only on a line that also names the cell
    lines = [line for line in (ROOT / "benches" / "dut.spice").read_text().splitlines() if line.lower().startswith("xcore ")]
    assert len(lines) == 1 and lines[0].split()[-1] == "core"
