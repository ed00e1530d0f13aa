"""Datasheet curves."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import access as access_probe  # noqa: E402
import snm  # noqa: E402
from waves import WaveError, column, crossings, read  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "plots"
SIZE = (8.0, 5.0)
DPI = 100
NS = 1e9

# Each plot: bench, corner, conditions, data file, picture, supply (V)
PLOTS = {
    "butterfly": ("snm", "ff", ["vdd=1.6", "temp=85"], "butterfly.dat", "doc/butterfly.png", 1.6),
    "access": ("access", "ss", ["temp=-40"], "read15.dat", "doc/access.png", 1.6),
    "write1": ("plot_write1", "fs", ["vdd=1.6", "temp=-40"], "write1.dat", "doc/write1_fs.png", 1.6),
}


class PlotError(Exception):
    """A run that failed or left no data."""


def simulate(config, name, reuse):
    """Run the plot's bench once, nominal, and return (data file, {figure: value}, run folder)."""
    bench, corner, conditions, data = PLOTS[name][:4]
    folder = OUT / name
    log = folder.with_suffix(".log")
    # run the bench, or take the run already there
    if not reuse:
        command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0", "-j", "1",
                   "--out", str(folder.relative_to(ROOT))]
        for condition in conditions:
            command += ["--at", condition]
        print(f"plots: {name}: {' '.join(command)}", flush=True)
        OUT.mkdir(parents=True, exist_ok=True)
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        log.write_text(done.stdout + done.stderr)
        if done.returncode:
            raise PlotError(f"{name}: signoff sim exited with {done.returncode}; see {log}")
    if not log.is_file():
        raise PlotError(f"{name}: no run in {folder}; run without --reuse")

    # find its data file
    found = sorted(folder.glob(f"spec/{bench}/*/{data}"))
    if len(found) != 1:
        raise PlotError(f"{name}: expected one {data} under {folder}, found {len(found)}")
    return found[0], figures(log.read_text(), bench), found[0].parent


def figures(text, bench):
    """The bench's printed figures, from signoff sim's summary line."""
    for line in text.splitlines():
        if line.startswith(f"{bench} ") and ": " in line:
            pairs = re.findall(r"(\w+)=([-+0-9.eE]+)", line.split(": ", 1)[1])
            return {key: float(value) for key, value in pairs}
    raise PlotError(f"{bench}: signoff sim printed no figures")


def save(figure, picture):
    path = ROOT / picture
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {picture} ({path.stat().st_size // 1024} kB)", flush=True)


def squares(vin, i2_out, i1_out):
    """The largest square of each lobe as (x, y, side) in the plane x = Q, y = QB.

    The sides are snm.lobes' own; this only finds where each square sits, as the point of
    largest gap between the rotated curves.
    """
    zero, one = snm.lobes(vin, i2_out, i1_out)
    ua, va = snm._rotated(vin, i2_out)
    ub, vb = snm._rotated(i1_out, vin)
    u = np.linspace(max(ua[0], ub[0]), min(ua[-1], ub[-1]), 4001)
    upper, lower = np.interp(u, ua, va), np.interp(u, ub, vb)
    placed = []
    for sign, side in ((1, zero), (-1, one)):
        k = int(np.argmax(sign * (upper - lower)))
        if not math.isclose(sign * (upper[k] - lower[k]) / snm.ROOT2, side, abs_tol=1e-6):
            raise PlotError("the square found does not match snm.lobes")
        v_low = min(upper[k], lower[k])
        x, y = (u[k] + v_low) / snm.ROOT2, (v_low - u[k]) / snm.ROOT2
        placed.append((x, y, side))
    return placed


def butterfly(config, reuse):
    path, values, _ = simulate(config, "butterfly", reuse)
    table = read(path)
    vin, i2_out, i1_out = (column(table, name) for name in ("vin", "i2_out", "i1_out"))
    (x0, y0, s0), (x1, y1, s1) = squares(vin, i2_out, i1_out)

    # draw both curves and the largest square of each lobe
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(vin, i2_out, color="tab:blue", label="I2: QB against Q")
    axes.plot(i1_out, vin, color="tab:red", label="I1: Q against QB")
    for x, y, side, label in ((x0, y0, s0, "stored 0"), (x1, y1, s1, "stored 1")):
        axes.add_patch(plt.Rectangle((x, y), side, side, fill=False, color="black", lw=1.2))
        axes.annotate(f"{label}: {1000 * side:.1f} mV", (x + side / 2, y + side / 2), ha="center", va="center")
    vdd = values.get("vdda_v", float(vin[-1]))
    axes.set_xlim(0, vdd)
    axes.set_ylim(0, vdd)
    axes.set_aspect("equal")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper right")
    axes.set_title(f"Hold butterfly, hold SNM {1000 * min(s0, s1):.1f} mV\n"
                   f"snm bench, ff, VDDA {vdd:.2f} V, 85 C, nominal cell, schematic", fontsize=10)
    figure.tight_layout()
    save(figure, PLOTS["butterfly"][4])


def probe(table, name):
    """A node by its schematic name, or as signoff names it in the flat extracted core."""
    flat = re.sub(r"^(xcore\.)(.*)\.", lambda match: match[1] + match[2].replace(".", "_") + "_", name)
    for key in (name, flat):
        if key in table or f"v({key})" in table:
            return column(table, key)
    return column(table, name)


def access(config, reuse):
    path, values, folder = simulate(config, "access", reuse)
    table = read(path)
    t = column(table, "time") * NS
    clk, q = column(table, "clk"), column(table, "q15")
    vdd = PLOTS["access"][5]
    worst = access_probe.access_times(read(folder / "q.dat"), "access", vdd)

    # time bit 15 on the reads of word 15 (a zero over a one, then over a zero) and word 1 (a one)
    reads = ((70.0, "0 over 1"), (80.0, "0 over 0"), (90.0, "1 over 0"))
    marks = []
    for edge, label in reads:
        start = next(when for when, way in crossings(t, clk, vdd / 2) if way > 0 and edge - 2.5 < when < edge + 2.5)
        moves = [when for when, _ in crossings(t, q, vdd / 2) if start < when < edge + 9.9]
        if not moves:
            raise PlotError(f"access: Q15 does not move after the edge at {edge} ns")
        marks.append((start, moves[0], moves[-1], label))

    # draw bit 15's read path, one group of signals a panel
    window = (t > 67) & (t < 101)
    figure, rows = plt.subplots(4, 1, figsize=SIZE, sharex=True)
    traces = [
        [("clk", "CLK", "black"), ("sae", "SAE", "tab:purple")],
        [("xcore.rwl15", "RWL15", "tab:blue"), ("xcore.rwl1", "RWL1", "tab:cyan")],
        [("xcore.rbl15", "RBL, bit 15", "tab:red"), ("xcore.xcol15.so", "SO, bit 15", "tab:orange")],
        [("q15", "Q15", "tab:green")],
    ]
    for axes, group in zip(rows, traces):
        for name, label, color in group:
            axes.plot(t[window], probe(table, name)[window], color=color, label=label, lw=1.2)
        axes.set_ylim(-0.2, vdd + 0.2)
        axes.set_yticks([0, vdd], ["0", f"{vdd:.1f}"])
        axes.legend(loc="center right", fontsize=7, ncol=1, framealpha=0.8)
        axes.grid(alpha=0.3)
    for start, first, last, label in marks:
        for axes in rows:
            axes.axvspan(start, last, color="grey", alpha=0.15, lw=0)
        if first == last:
            text = f"{label}: {last - start:.2f} ns"
        else:
            text = f"{label}: {first - start:.2f} to {last - start:.2f} ns"
        rows[3].annotate(text, (start + 0.1, 0.5 * vdd), fontsize=8)
    rows[3].set_xlabel("time (ns)")
    rows[1].set_ylabel("V")
    rows[0].set_title(f"Reads at bit 15: word 15 (0x0000 over 0xFFFF, then over 0x0000), word 1 (0xFFFF); "
                      f"worst access {max(worst.values()):.2f} ns\n"
                      f"access bench, ss, 1.6 V, -40 C, macro with the extracted core (capacitance)",
                      fontsize=9)
    figure.tight_layout(h_pad=0.2)
    save(figure, PLOTS["access"][4])


def write1(config, reuse):
    path, values, _ = simulate(config, "write1", reuse)
    table = read(path)
    t = column(table, "time") * NS
    vdd = PLOTS["write1"][5]
    window = (t > 8.0) & (t < 15.5)

    # draw the strobes and WBL above, the storage nodes below
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for name, label, color in (("wwl", "WWL", "tab:blue"), ("fb", "FB", "tab:purple"), ("wbl", "WBL", "tab:red")):
        top.plot(t[window], column(table, name)[window], color=color, label=label, lw=1.2)
    for name, label, color in (("xc.q", "Q", "tab:green"), ("xc.qb", "QB", "tab:orange")):
        bottom.plot(t[window], column(table, name)[window], color=color, label=label, lw=1.2)

    # mark Q's level through the access and the end of the pulse
    level = values["q_access_v"]
    bottom.axhline(level, color="grey", ls="--", lw=0.8)
    bottom.annotate(f"Q through the access when I2 flips: {level:.2f} V", (8.1, level + 0.05), fontsize=8)
    for name, text, shift, align in (("wwl", "WWL low", -0.05, "right"), ("fb", "FB high", 0.05, "left")):
        edges = [when for when, _ in crossings(t, column(table, name), vdd / 2) if when > 12]
        if not edges:
            raise PlotError(f"write1: {name.upper()} has no end of pulse")
        for axes in (top, bottom):
            axes.axvline(edges[0], color="grey", lw=0.8, ls=":")
        top.annotate(text, (edges[0] + shift, 0.3 * vdd), fontsize=8, ha=align)
    for axes in (top, bottom):
        axes.set_ylim(-0.2, vdd + 0.3)
        axes.set_ylabel("V")
        axes.legend(loc="center right", fontsize=8)
        axes.grid(alpha=0.3)
    bottom.set_xlabel("time (ns)")
    top.set_title(f"Write of a one, {values['pulse_ns']:.1f} ns word-line pulse; the cell flips "
                  f"{values['flip_ns']:.2f} ns after WWL rises\n"
                  f"plot_write1 bench, fs (slow NMOS, fast PMOS), 1.6 V, -40 C, schematic cell, row driver and write driver",
                  fontsize=9)
    figure.tight_layout(h_pad=0.2)
    save(figure, PLOTS["write1"][4])


def main(argv):
    parser = argparse.ArgumentParser(
        description="Draw the datasheet's curves from fresh bench runs in build/plots/.",
        epilog="butterfly: snm, ff 1.6 V 85 C; access: access, ss 1.6 V -40 C; write1: plot_write1, fs 1.6 V -40 C")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=", ".join(PLOTS))
    parser.add_argument("--config", default="signoff/makeram.toml")
    parser.add_argument("--reuse", action="store_true", help="draw from the runs already in build/plots/")
    arguments = parser.parse_args(argv)
    if unknown := set(arguments.plots) - set(PLOTS):
        parser.error(f"no plot named {', '.join(sorted(unknown))}")
    drawers = {"butterfly": butterfly, "access": access, "write1": write1}
    failed = 0
    for name in arguments.plots or list(PLOTS):
        try:
            drawers[name](arguments.config, arguments.reuse)
        except (PlotError, WaveError, KeyError) as error:
            print(f"Error: plots: {name}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
