"""The access-time probe: clock rise to valid output, worst bit and edge.

For every read of the bench's sequence (tools/pattern.py) whose word differs from what Q
held before it, each Q that must change is timed from the clock pin's 50% rise at that
edge to Q's LAST 50% crossing before the next rising edge (a glitch that crosses back
counts at its end). A Q that must change and never settles at its new value is an error,
not a fast bit. The worst over bits and both edges is t_access_ns; the worst rising and
falling output edges are printed apart, and so is the worst of each row read.

Q's FIRST 50% crossing after the clock's rise, over every Q and every read, is the output
hold t_q_first_ns: the latch opens while SO still shows the precharged RBL, so a Q that
reads a 0 over a held 0 pulses high before it is valid.

Usage: python3 tools/access.py SEQUENCE WAVEFILE VDD
The wave file holds time, v(clk) (the macro's clock pin) and v(q0) .. v(q15).
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pattern  # noqa: E402
from waves import WaveError, column, crossings, read, value_at  # noqa: E402


def _read_windows(table, sequence, vdd):
    """[(cycle index, address, clock rise, window end, word)] for each read of the sequence."""
    if not vdd > 0:
        raise WaveError(f"VDD must be a positive number of volts, not {vdd}")
    t, clk = column(table, "time"), column(table, "clk")
    cycles = pattern.SEQUENCES[sequence]()
    found = []
    for index, edge, word in pattern.reads(cycles):
        window = (edge - pattern.PERIOD / 4, edge + pattern.PERIOD - 0.1e-9)
        rises = [when for when, way in crossings(t, clk, vdd / 2) if way > 0 and window[0] <= when <= window[1]]
        if len(rises) != 1:
            raise WaveError(f"read cycle {index}: {len(rises)} clock rises near {edge * 1e9:.2f} ns, not one")
        found.append((index, cycles[index].addr, rises[0], window[1], word))
    return found


def read_times(table, sequence, vdd):
    """[(cycle index, address, bit, "rise" or "fall", ns)] for every bit that a read must change."""
    t = column(table, "time")
    half = vdd / 2
    timed, held = [], None
    for index, address, start, end, word in _read_windows(table, sequence, vdd):
        if held is not None:
            for bit in range(pattern.BITS):
                new, old = word >> bit & 1, held >> bit & 1
                if new == old:
                    continue
                q = column(table, f"q{bit}")
                found = [when for when, _ in crossings(t, q, half) if start < when <= end]
                settled = value_at(t, q, end) > half
                if not found or settled != bool(new):
                    raise WaveError(f"read cycle {index}: q{bit} never settles at {new} after the clock")
                timed.append((index, address, bit, "rise" if new else "fall", (found[-1] - start) * 1e9))
        held = word
    return timed


def access_times(table, sequence, vdd):
    """{"rise": worst ns, "fall": worst ns}, over every bit that a read must change."""
    timed = read_times(table, sequence, vdd)
    if len({(bit, edge) for _, _, bit, edge, _ in timed}) != 2 * pattern.BITS:
        raise WaveError(f"the sequence {sequence} does not make every Q both rise and fall")
    return {edge: max(late for *_, kind, late in timed if kind == edge) for edge in ("rise", "fall")}


def row_times(table, sequence, vdd):
    """{address: worst ns} over the bits that each row's reads change."""
    worst = {}
    for _, address, _, _, late in read_times(table, sequence, vdd):
        worst[address] = max(late, worst.get(address, late))
    return worst


def first_change(table, sequence, vdd):
    """The earliest 50% crossing of any Q after the clock's rise, over every read, in ns."""
    t = column(table, "time")
    earliest = None
    for _, _, start, end, _ in _read_windows(table, sequence, vdd):
        for bit in range(pattern.BITS):
            found = [when for when, _ in crossings(t, column(table, f"q{bit}"), vdd / 2) if start < when <= end]
            if found and (earliest is None or found[0] - start < earliest):
                earliest = found[0] - start
    if earliest is None:
        raise WaveError(f"no Q moves after the clock in any read of the sequence {sequence}")
    return earliest * 1e9


def main(argv):
    if len(argv) != 3 or argv[0] not in pattern.SEQUENCES:
        print(__doc__.strip().split("\n\n")[-1], file=sys.stderr)
        return 2
    try:
        table, vdd = read(argv[1]), float(argv[2])
        worst = access_times(table, argv[0], vdd)
        rows = row_times(table, argv[0], vdd)
        first = first_change(table, argv[0], vdd)
    except (WaveError, ValueError) as error:
        print(f"Error: access: {error}", file=sys.stderr)
        return 1
    print(f"t_access_ns = {max(worst.values()):.5f}")
    print(f"t_access_rise_ns = {worst['rise']:.5f}")
    print(f"t_access_fall_ns = {worst['fall']:.5f}")
    for address in sorted(rows):
        print(f"t_access_row{address}_ns = {rows[address]:.5f}")
    print(f"t_q_first_ns = {first:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
