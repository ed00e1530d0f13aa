"""Count the output bits that a bench read back right (macro and retention benches).

Each read of the bench's sequence (tools/pattern.py) must leave every Q at the word that was
last written to that address. Q is sampled at SAMPLE before the next rising edge: the read
is then done, and the latch still holds it. A bit counts only if it sits within 20% of its
rail (above 0.8 VDD for a one, below 0.2 VDD for a zero); a level in between is a miss.

Usage: python3 tools/bits.py SEQUENCE WAVEFILE VDD
prints bits_ok (and bits_checked). The wave file holds time and v(q0) .. v(q15).
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pattern  # noqa: E402
from waves import WaveError, column, read, value_at  # noqa: E402

SAMPLE = 0.5e-9     # before the next rising edge


def count(table, sequence, vdd):
    """(bits read right, bits checked)."""
    if not vdd > 0:
        raise WaveError(f"VDD must be a positive number of volts, not {vdd}")
    t = column(table, "time")
    cycles = pattern.SEQUENCES[sequence]()
    good = checked = 0
    for _, edge, word in pattern.reads(cycles):
        when = edge + pattern.PERIOD - SAMPLE
        for bit in range(pattern.BITS):
            level = value_at(t, column(table, f"q{bit}"), when) / vdd
            expected = word >> bit & 1
            good += level > 0.8 if expected else level < 0.2
            checked += 1
    return good, checked


def main(argv):
    if len(argv) != 3 or argv[0] not in pattern.SEQUENCES:
        print(__doc__.strip().split("\n\n")[-1], file=sys.stderr)
        return 2
    try:
        good, checked = count(read(argv[1]), argv[0], float(argv[2]))
    except (WaveError, ValueError) as error:
        print(f"Error: bits: {error}", file=sys.stderr)
        return 1
    print(f"bits_ok = {good}")
    print(f"bits_checked = {checked}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
