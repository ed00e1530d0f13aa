"""The access-time probe: clock rise to valid output, worst bit and edge.

For every read of the bench's sequence (tools/pattern.py) whose word differs from what Q
held before it, each Q that must change is timed from the clock pin's 50% rise at that
edge to Q's LAST 50% crossing before the next rising edge (a glitch that crosses back
counts at its end). A Q that must change and never settles at its new value is an error,
not a fast bit. The worst over bits and both edges is t_access_ns; the worst rising and
falling output edges are printed apart.

Usage: python3 tools/access.py SEQUENCE WAVEFILE VDD
The wave file holds time, v(clk) (the macro's clock pin) and v(q0) .. v(q15).
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pattern  # noqa: E402
from waves import WaveError, column, crossings, read, value_at  # noqa: E402


def access_times(table, sequence, vdd):
    """{"rise": worst ns, "fall": worst ns}, over every bit that a read must change."""
    if not vdd > 0:
        raise WaveError(f"VDD must be a positive number of volts, not {vdd}")
    t, clk = column(table, "time"), column(table, "clk")
    half = vdd / 2
    worst, timed, held = {"rise": None, "fall": None}, set(), None
    for index, edge, word in pattern.reads(pattern.SEQUENCES[sequence]()):
        window = (edge - pattern.PERIOD / 4, edge + pattern.PERIOD - 0.1e-9)
        rises = [when for when, way in crossings(t, clk, half) if way > 0 and window[0] <= when <= window[1]]
        if len(rises) != 1:
            raise WaveError(f"read cycle {index}: {len(rises)} clock rises near {edge * 1e9:.2f} ns, not one")
        start = rises[0]
        if held is not None:
            for bit in range(pattern.BITS):
                new, old = word >> bit & 1, held >> bit & 1
                if new == old:
                    continue
                q = column(table, f"q{bit}")
                found = [when for when, _ in crossings(t, q, half) if start < when <= window[1]]
                settled = value_at(t, q, window[1]) > half
                if not found or settled != bool(new):
                    raise WaveError(f"read cycle {index}: q{bit} never settles at {new} after the clock")
                late = (found[-1] - start) * 1e9
                edge_kind = "rise" if new else "fall"
                timed.add((bit, edge_kind))
                if worst[edge_kind] is None or late > worst[edge_kind]:
                    worst[edge_kind] = late
        held = word
    if len(timed) != 2 * pattern.BITS:
        raise WaveError(f"the sequence {sequence} does not make every Q both rise and fall")
    return worst


def main(argv):
    if len(argv) != 3 or argv[0] not in pattern.SEQUENCES:
        print(__doc__.strip().split("\n\n")[-1], file=sys.stderr)
        return 2
    try:
        worst = access_times(read(argv[1]), argv[0], float(argv[2]))
    except (WaveError, ValueError) as error:
        print(f"Error: access: {error}", file=sys.stderr)
        return 1
    print(f"t_access_ns = {max(worst.values()):.5f}")
    print(f"t_access_rise_ns = {worst['rise']:.5f}")
    print(f"t_access_fall_ns = {worst['fall']:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
