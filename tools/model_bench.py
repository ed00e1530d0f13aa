"""Model bench at one corner

Usage: python3 tools/model_bench.py [--only DECK]
"""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
KIT_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

# Kit cells that the fixtures use beside those of the listed blocks
FIXTURE_CELLS = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__buf_8",
                 "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_8"]

# Model parameters, in the order of the parameter file
PARAMETERS = [
    "t_clk_rwl_ns", "t_clk_sae_ns", "t_clk_wwl_ns", "t_clk_fb_ns",
    "t_fall_sae_ns", "t_fall_rwl_ns", "t_fall_wwl_ns", "t_fall_fb_ns", "t_fall_rows_low_read_ns",
    "t_fall_rows_low_write_ns",
    "t_rwl_q0_ns", "t_sae_q1_ns", "t_wpulse_ns",
    "i_cell0_ua", "i_cell1_ua", "i_periph_ua",
]

# Figures that the model prints
MODEL_FIGURES = ["model_t_access_ns", "model_t_q_first_ns", "model_t_wpulse_ns", "model_standby0_ua",
                 "model_standby1_ua", "pattern_errors"]

# Level files that each deck needs. The netlist brings the leaf cells, the drawn column and,
# once drawn, the core; a level that the netlist already holds is not included again.
LEVELS = {
    "rowpath": ["ctrl_time", "core", "decoder"],
    "colread": [],
    "wpulse_cell": [],
    "wpulse_column": [],
    "leak_cell": [],
    "leak_periph": ["ctrl_time", "decoder"],
    "access_ref": ["ctrl", "ctrl_time", "core", "decoder"],
}

# The word around the searched cell in wpulse_column: the rest of the row written 0, the word
# that needs the longest pulse and the model's reference, or written 1, recorded beside it
REST_ZEROS, REST_ONES = ".param rest_wbl=0", ".param rest_wbl=1"

# Decks whose cell under test is the schematic bitcell with the drawn row's wire loads
DRAWN_CELL_DECKS = {"wpulse_cell"}

# The drawn column's row farthest from its periphery
ROW = 15

# Figures that each deck must print
DECK_FIGURES = {
    "rowpath": ["t_clk_rwl_ns", "t_clk_sae_ns", "t_fall_sae_ns", "t_fall_rwl_ns",
                "t_fall_rows_low_read_ns", "t_clk_wwl_ns", "t_clk_fb_ns", "t_fall_wwl_ns",
                "t_fall_fb_ns", "t_fall_rows_low_write_ns"],
    "colread": ["t_rwl_q0_ns", "t_sae_q1_ns"],
    "wpulse_cell": ["t_wpulse_ns", "t_wpulse1_ns", "t_wpulse0_ns"],
    "wpulse_column": ["t_wpulse_ns", "t_wpulse1_ns", "t_wpulse0_ns"],
    "leak_cell": ["i_cell0_ua", "i_cell1_ua", "i_cell0_wbl_ua", "i_cell1_wbl_ua"],
    "leak_periph": ["i_column0_ua", "i_column1_ua", "i_decoder_ua", "i_ctrl_time_ua", "i_dummy_ua"],
    "access_ref": [],
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({NUMBER})\s*$")
# ngspice's own complaints that void a run
SPICE_FAILURES = re.compile(r"(^|\s)(error|failed|fatal|aborted|no such vector|not found|"
                            r"singular matrix|timestep too small)", re.IGNORECASE)


class BenchError(Exception):
    pass


def progress(message):
    print(f"model_bench: {message}", file=sys.stderr, flush=True)


# Figures

def parse_figures(text, names, source):
    """The value of each name from its "name = number" line; a missing, repeated or garbled line raises."""
    found = {}
    for line in text.splitlines():
        stripped = line.strip()
        for name in names:
            if re.match(rf"^{re.escape(name)}\s*=", stripped):
                match = FIGURE_LINE.match(stripped)
                if not match or match.group(1) != name:
                    raise BenchError(f"{source}: garbled line for {name}: {stripped!r}")
                if name in found:
                    raise BenchError(f"{source}: {name} is printed twice")
                value = float(match.group(2))
                if not math.isfinite(value):
                    raise BenchError(f"{source}: {name} is not a finite number: {stripped!r}")
                found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{source}: no line for {', '.join(missing)}")
    return found


def error_pct(model, reference):
    """100 |model - reference| / reference."""
    if not reference > 0:
        raise BenchError(f"the reference must be a positive time, not {reference}")
    if not model > 0:
        raise BenchError(f"the model's time must be positive, not {model}")
    return 100.0 * abs(model - reference) / reference


# Parameter file

def write_params(path, values, corner, vdd, vdda, temp):
    """Write the model's parameter file: a comment header, then one "name value" line each."""
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise BenchError(f"parameters missing: {', '.join(missing)}")
    lines = [f"# tools/model_bench.py wrote this file at corner {corner}, vdd {vdd} V, "
             f"vdda {vdda} V, temp {temp} C",
             "# block runs on transistors (bit 15, times at 50% of vdd, currents positive)"]
    for name in PARAMETERS:
        value = values[name]
        if not math.isfinite(value):
            raise BenchError(f"parameter {name} is not finite: {value}")
        lines.append(f"{name} {value:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """Read a parameter file back; every name once, every value a number."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] not in PARAMETERS:
            raise BenchError(f"{path}:{number}: not a parameter line: {line!r}")
        if fields[0] in values:
            raise BenchError(f"{path}:{number}: {fields[0]} given twice")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number: {line!r}") from None
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise BenchError(f"{path}: parameters missing: {', '.join(missing)}")
    return values


# Decks

def kit_cells(netlist_text, pdk_root):
    """The kit's transistor netlists of the fixture cells that the netlist lacks."""
    library = (Path(pdk_root) / KIT_LIBRARY).read_text()
    text = [subckt_text(library, cell, "the kit's library") for cell in FIXTURE_CELLS
            if not has_subckt(netlist_text, cell)]
    return "\n\n".join(text) + "\n"


def has_subckt(netlist_text, name):
    return re.search(rf"^\.subckt\s+{name}\s", netlist_text, re.MULTILINE | re.IGNORECASE) is not None


def subckt_text(netlist_text, name, source="the netlist"):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", netlist_text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError(f"{source} has no subcircuit {name}")
    return match.group(0)


def drawn_cell(netlist_text, row):
    """bitcell_drawn: the schematic bitcell with the wire loads of the drawn column's row ROW.

    Each extracted capacitor on the cell's inner nets (q, qb, nf, nr) or on its share of the
    row's lines is placed on the matching net of the cell; a far end that is not the cell's
    own net goes to VSS. The lines' capacitors to WBL and RBL are left out, as the decks
    already carry the whole extracted bitline wire.
    """
    bitcell = subckt_text(netlist_text, "bitcell").splitlines()
    column = subckt_text(netlist_text, "column")
    inner = {f"xc{row}_{net}": net for net in ("q", "qb", "nf", "nr")}
    lines = {f"WWL{row}": "WWL", f"FB{row}": "FB", f"RWL{row}": "RWL"}
    ports = {"WBL": "WBL", "RBL": "RBL", "VDDA": "VDDA", "VSS": "VSS"}
    own = {**inner, **lines, **ports}
    capacitors = []
    for line in column.splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].upper().startswith("C"):
            continue
        ends = fields[1:3]
        if not any(end in inner or end in lines for end in ends):
            continue
        mapped = [own.get(end, "VSS") for end in ends]
        if not any(end in inner for end in ends) and any(end in ("WBL", "RBL") for end in mapped):
            continue
        if mapped[0] == mapped[1]:
            continue
        capacitors.append(f"Cd{len(capacitors)} {mapped[0]} {mapped[1]} {fields[3]}")
    if not any(line.split()[1] in ("q", "qb") or line.split()[2] in ("q", "qb") for line in capacitors):
        raise BenchError(f"the extracted column has no capacitor on xc{row}_q or xc{row}_qb")
    body = [".subckt bitcell_drawn WWL FB RWL WBL RBL VDDA VSS"] + bitcell[1:-1]
    return "\n".join(body + capacitors + [".ends bitcell_drawn"]) + "\n"


def assemble(deck, env, body_extra="", name=None):
    """Write DECK's run file (NAME.sp, by default DECK.sp) into the run folder: title, header,
    netlist, levels, body."""
    source = (DECKS / f"{deck}.sp").read_text().splitlines()
    title, body = source[0], source[1:]
    run_dir = Path(env["dir"])
    netlist = Path(env["netlist"]).read_text()
    lines = [title,
             f".include {env['header']}",
             f".include {env['netlist']}",
             f".include {run_dir / 'kit_cells.spice'}"]
    if deck in DRAWN_CELL_DECKS:
        cell_file = run_dir / "drawn_cell.spice"
        cell_file.write_text(drawn_cell(netlist, ROW))
        lines.append(f".include {cell_file}")
    for level in LEVELS[deck]:
        if has_subckt(netlist, level):
            continue
        path = ROOT / "cells" / f"{level}.spice"
        if level == "ctrl":
            # Name the compiled ctrl_seq by its absolute path, as signoff does for its decks.
            path = run_dir / "ctrl.spice"
            path.write_text((ROOT / "cells" / "ctrl.spice").read_text().replace("$ROOT", str(ROOT)))
        lines.append(f".include {path}")
    lines.append(body_extra)
    lines.extend(body)
    run_file = run_dir / f"{name or deck}.sp"
    run_file.write_text("\n".join(lines) + "\n")
    return run_file


def run_spice(deck, env, body_extra="", name=None):
    """Run one deck in ngspice; return its log, or raise on any failure."""
    run_file = assemble(deck, env, body_extra, name)
    log_file = run_file.with_suffix(".log")
    progress(f"{deck}: ngspice -b {run_file.name}")
    start = time.monotonic()
    with open(log_file, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(run_file)], cwd=run_file.parent,
                                stdout=log, stderr=subprocess.STDOUT)
    text = log_file.read_text(errors="replace")
    progress(f"{deck}: done in {time.monotonic() - start:.0f} s, exit {result.returncode}")
    if result.returncode != 0:
        raise BenchError(f"{deck}: ngspice exited with {result.returncode}; see {log_file}")
    for line in text.splitlines():
        if SPICE_FAILURES.search(line) and "warning" not in line.lower():
            raise BenchError(f"{deck}: {line.strip()!r}; see {log_file}")
    return text


def block_figures(deck, env, body_extra="", name=None):
    return parse_figures(run_spice(deck, env, body_extra, name), DECK_FIGURES[deck], name or deck)


# Steps

def block_runs(env):
    values = {}
    rowpath = block_figures("rowpath", env)
    values.update(rowpath)
    values.update(block_figures("colread", env))
    values["t_wpulse_ns"] = block_figures("wpulse_cell", env)["t_wpulse_ns"]
    cells = block_figures("leak_cell", env)
    # a cell's leakage: its VDDA current, and what the precharged WBL (VDD) feeds its access
    values["i_cell0_ua"] = cells["i_cell0_ua"] + cells["i_cell0_wbl_ua"]
    values["i_cell1_ua"] = cells["i_cell1_ua"] + cells["i_cell1_wbl_ua"]
    periphery = block_figures("leak_periph", env)
    values["i_periph_ua"] = (8 * (periphery["i_column0_ua"] + periphery["i_column1_ua"])
                             + periphery["i_decoder_ua"] + periphery["i_ctrl_time_ua"]
                             + periphery["i_dummy_ua"])
    return values


def run_model(env, params_file):
    """Compile and run the model in Icarus; return its figures."""
    run_dir = Path(env["dir"])
    verilog = Path(env["pdk_root"]) / KIT_VERILOG
    vvp_file = run_dir / "model.vvp"
    compile_command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", str(vvp_file),
                       "-s", "makeram_model_tb", str(verilog / "primitives.v"),
                       str(verilog / "sky130_fd_sc_hd.v"), "ctrl/ctrl.sv", "ctrl/ctrl_seq.sv",
                       "ctrl/ctrl_time.sv", "model/makeram_model.sv", "model/makeram_model_tb.sv"]
    progress("model: iverilog")
    result = subprocess.run(compile_command, cwd=ROOT, capture_output=True, text=True)
    (run_dir / "model_compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"iverilog exited with {result.returncode}: {result.stderr.strip()[-500:]}")
    progress("model: vvp")
    result = subprocess.run(["vvp", "-n", str(vvp_file), f"+makeram_params={params_file}"],
                            cwd=run_dir, capture_output=True, text=True)
    (run_dir / "model_run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode}: {result.stderr.strip()[-500:]}")
    return model_figures(result.stdout)


def model_figures(text):
    """The model's figures; any pattern error fails."""
    figures = parse_figures(text, MODEL_FIGURES, "model")
    if figures["pattern_errors"] != 0:
        raise BenchError(f"the model read {figures['pattern_errors']:g} pattern errors")
    return figures


def access_reference(env):
    """The access sequence on the macro, timed by tools/access.py: {t_access_ns, t_q_first_ns}."""
    stim = ROOT / "benches" / "stim" / "access.spice"
    # the harness's buffers, the macro and its loads; the netlist holds the blocks
    harness = [line for name in ("harness.spice", "dut.spice")
               for line in (ROOT / "benches" / name).read_text().splitlines()
               if not line.lower().startswith(".include")]
    extra = f".include {stim}\n" + "\n".join(harness)
    run_dir = Path(env["dir"])
    (run_dir / "q.dat").unlink(missing_ok=True)
    run_spice("access_ref", env, extra)
    command = [sys.executable, str(ROOT / "tools" / "access.py"), "access",
               str(run_dir / "q.dat"), env["vdd"]]
    progress("access_ref: tools/access.py")
    result = subprocess.run(command, cwd=run_dir, capture_output=True, text=True)
    (run_dir / "access_ref_post.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"tools/access.py exited with {result.returncode}: {result.stderr.strip()}")
    return parse_figures(result.stdout, ["t_access_ns", "t_q_first_ns"], "tools/access.py")


def environment():
    names = {"corner": "SIGNOFF_CORNER", "vdd": "SIGNOFF_VDD", "vdda": "SIGNOFF_VDDA",
             "temp": "SIGNOFF_TEMP", "dir": "SIGNOFF_DIR", "header": "SIGNOFF_HEADER",
             "netlist": "SIGNOFF_NETLIST", "pdk_root": "PDK_ROOT"}
    env = {}
    for key, variable in names.items():
        value = os.environ.get(variable, "")
        if not value:
            raise BenchError(f"{variable} is not set")
        env[key] = value
    netlist = Path(env["netlist"]).read_text()
    if not has_subckt(netlist, "column"):
        raise BenchError("the netlist has no column")
    Path(env["dir"]).mkdir(parents=True, exist_ok=True)
    (Path(env["dir"]) / "kit_cells.spice").write_text(kit_cells(netlist, env["pdk_root"]))
    return env


def main(argv):
    try:
        env = environment()
        if argv[:1] == ["--only"] and len(argv) == 2:
            deck = argv[1]
            if deck == "access_ref":
                for name, value in access_reference(env).items():
                    print(f"{name} = {value:.5f}")
            else:
                extra = REST_ZEROS if deck == "wpulse_column" else ""
                for name, value in block_figures(deck, env, extra).items():
                    print(f"{name} = {value:.6g}")
            return 0
        if argv:
            print(__doc__.strip(), file=sys.stderr)
            return 2

        # Run the blocks and write the parameters
        progress(f"corner {env['corner']}, vdd {env['vdd']} V, vdda {env['vdda']} V, temp {env['temp']} C")
        values = block_runs(env)
        params_file = Path(env["dir"]) / "makeram_params.txt"
        write_params(params_file, values, env["corner"], env["vdd"], env["vdda"], env["temp"])
        read_params(params_file)
        progress(f"wrote {params_file}")

        # Run the model
        model = run_model(env, params_file)

        # Run the references
        ref_wpulse = block_figures("wpulse_column", env, REST_ZEROS)["t_wpulse_ns"]
        ref_wpulse_ones = block_figures("wpulse_column", env, REST_ONES, "wpulse_column_ones")["t_wpulse_ns"]
        ref_access = access_reference(env)

        # Print every figure
        for name in PARAMETERS:
            print(f"{name} = {values[name]:.6g}")
        for name in MODEL_FIGURES:
            print(f"{name} = {model[name]:.6g}")
        print(f"ref_t_access_ns = {ref_access['t_access_ns']:.5f}")
        print(f"ref_t_q_first_ns = {ref_access['t_q_first_ns']:.5f}")
        print(f"ref_t_wpulse_ns = {ref_wpulse:.5f}")
        print(f"ref_t_wpulse_ones_ns = {ref_wpulse_ones:.5f}")
        print(f"access_error_pct = {error_pct(model['model_t_access_ns'], ref_access['t_access_ns']):.4f}")
        print(f"wpulse_error_pct = {error_pct(model['model_t_wpulse_ns'], ref_wpulse):.4f}")
        print(f"wpulse_ones_error_pct = {error_pct(model['model_t_wpulse_ns'], ref_wpulse_ones):.4f}")
        return 0
    except (BenchError, OSError) as error:
        print(f"Error: model_bench: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
