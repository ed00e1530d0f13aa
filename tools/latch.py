"""Input latch lead after a write (macro bench).

The address and data latches are transparent while their enables (lopen, lopen_hi) are high,
in the clock's low phase. After each write of the bench's sequence (tools/pattern.py) that is
followed by a clocked cycle, the lead of an enable is the time from its last rise through
VDD/2 in that low phase to CLK's rise through VDD/2 that closes the latches again. The figure
is the least lead over those writes and enables. A low phase in which an enable never reaches
VDD/2 gives a lead of 0: its latches did not open before the edge.

Usage: python3 tools/latch.py SEQUENCE WAVEFILE VDD
prints lopen_lead_ns (and lopen_writes). The wave file holds time, v(clk) and one column for
each enable, named lopen...
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pattern  # noqa: E402
from waves import WaveError, column, crossings, read  # noqa: E402

# CLK's rise is looked for this close to its nominal time
EDGE_WINDOW = 1e-9


def clock_rise(t, clk, half, nominal):
    """CLK's rising crossing of half nearest the nominal edge."""
    found = [when for when, sense in crossings(t, clk, half)
             if sense > 0 and abs(when - nominal) < EDGE_WINDOW]
    if len(found) != 1:
        raise WaveError(f"want one rise of CLK within {EDGE_WINDOW * 1e9:g} ns of "
                        f"{nominal * 1e9:.3f} ns, found {len(found)}")
    return found[0]


def leads(table, sequence, vdd):
    """[(cycle index of the write, lead in s)] for each write followed by a clocked cycle."""
    if not vdd > 0:
        raise WaveError(f"VDD must be a positive number of volts, not {vdd}")
    t, clk = column(table, "time"), column(table, "clk")
    enables = [table[name] for name in sorted(table) if name.startswith("lopen")]
    if not enables:
        raise WaveError(f"the table holds no latch enable (lopen...); it has {', '.join(sorted(table))}")
    half = vdd / 2
    cycles = pattern.SEQUENCES[sequence]()
    edges = pattern.starts(cycles)[0]
    found = []
    for index, cycle in enumerate(cycles[:-1]):
        if cycle.kind != "write" or cycles[index + 1].kind == "stop":
            continue
        fall = edges[index] + pattern.PERIOD / 2
        rise = clock_rise(t, clk, half, edges[index + 1])
        lead = rise - fall
        for enable in enables:
            opened = [when for when, sense in crossings(t, enable, half) if sense > 0 and fall < when < rise]
            lead = min(lead, rise - opened[-1] if opened else 0.0)
        found.append((index, lead))
    if not found:
        raise WaveError(f"the {sequence} sequence has no write followed by a clocked cycle")
    return found


def main(argv):
    if len(argv) != 3 or argv[0] not in pattern.SEQUENCES:
        print(__doc__.strip().split("\n\n")[-1], file=sys.stderr)
        return 2
    try:
        found = leads(read(argv[1]), argv[0], float(argv[2]))
    except (WaveError, ValueError) as error:
        print(f"Error: latch: {error}", file=sys.stderr)
        return 1
    index, lead = min(found, key=lambda item: item[1])
    print(f"latch: least lead after the write of cycle {index}", file=sys.stderr)
    print(f"lopen_lead_ns = {lead * 1e9:.4f}")
    print(f"lopen_writes = {len(found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
