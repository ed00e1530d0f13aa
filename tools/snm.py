"""Hold static noise margin from a bitcell's butterfly (the extractor of the snm bench).

The snm deck cuts the cell's loop and sweeps each inverter, and writes butterfly.dat with
the columns vin, i2_out (QB when Q = vin) and i1_out (Q when QB = vin). In the plane
x = Q, y = QB the two curves are (vin, i2_out) and (i1_out, vin). The noise margin of a
lobe is the side of the largest square that fits between the curves inside it (Seevinck's
method): rotated by 45 degrees, u = (x - y)/sqrt(2) and v = (x + y)/sqrt(2), both curves
are single-valued in u, and a square's diagonal joins points of equal u on the two curves,
so its side is the gap in v divided by sqrt(2).

The lobe with Q low and QB high holds a stored zero, the other a stored one. The hold SNM
is the smaller lobe. A cell that has lost a lobe (one curve pair crossing) gives 0 for it.

Usage: python3 tools/snm.py [FILE_OR_RUN_FOLDER]   (default $SIGNOFF_DIR/butterfly.dat)
prints hold_snm_mv, snm_q0_mv and snm_q1_mv.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import WaveError, column, read  # noqa: E402

ROOT2 = math.sqrt(2.0)


def _rotated(x, y):
    """The curve in (u, v), sorted by u, with repeated u merged."""
    u, v = (x - y) / ROOT2, (x + y) / ROOT2
    order = np.argsort(u, kind="stable")
    u, v = u[order], v[order]
    keep = np.concatenate(([True], np.diff(u) > 0))
    return u[keep], v[keep]


def lobes(vin, i2_out, i1_out):
    """(stored-zero lobe, stored-one lobe) in volts: the side of each largest square."""
    vin, i2_out, i1_out = (np.asarray(a, dtype=float) for a in (vin, i2_out, i1_out))
    if not (len(vin) == len(i2_out) == len(i1_out)) or len(vin) < 20:
        raise WaveError("a butterfly needs three columns of equal length, at least 20 points")
    if np.any(np.diff(vin) <= 0):
        raise WaveError("the swept input vin must rise monotonically")
    ua, va = _rotated(vin, i2_out)       # I2: Q in, QB out
    ub, vb = _rotated(i1_out, vin)       # I1: QB in, Q out
    low, high = max(ua[0], ub[0]), min(ua[-1], ub[-1])
    if high <= low:
        raise WaveError("the two transfer curves share no range of u; is a column swapped?")
    u = np.linspace(low, high, 4001)
    gap = np.interp(u, ua, va) - np.interp(u, ub, vb)
    # In the stored-zero lobe (Q low, QB high) I2's curve bounds the square from above in v,
    # and in the stored-one lobe I1's does: the sign of the gap tells the lobes apart.
    zero, one = (max(float(np.max(sign * gap)), 0.0) / ROOT2 for sign in (1, -1))
    return zero, one

def main(argv):
    if len(argv) > 1:
        print(__doc__.strip().split("\n\n")[-1], file=sys.stderr)
        return 2
    given = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "")) / "butterfly.dat"
    path = given / "butterfly.dat" if given.is_dir() else given
    try:
        table = read(path)
        zero, one = lobes(column(table, "vin"), column(table, "i2_out"), column(table, "i1_out"))
    except WaveError as error:
        print(f"Error: snm: {error}", file=sys.stderr)
        return 1
    print(f"hold_snm_mv = {1000 * min(zero, one):.4f}")
    print(f"snm_q0_mv = {1000 * zero:.4f}")
    print(f"snm_q1_mv = {1000 * one:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
