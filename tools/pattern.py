"""Stimulus of the macro-level benches."""

import sys
from dataclasses import dataclass
from pathlib import Path

# Timing: 100 MHz, CLK high for the first half, rising edge k at T0 + k * PERIOD (50% point).
# The inputs of a cycle are valid from SETUP before its edge until SETTLE after it, and carry
# junk (the complement) from SETTLE after the edge before, so that a latch still open shows.
PERIOD = 10e-9
T0 = 10e-9             # first rising edge (50%)
EDGE = 100e-12         # rise and fall time of every source
SETTLE = 0.3e-9        # inputs are held this long after a rising edge (hold)
SETUP = 1.5e-9         # and valid from this long before it (setup): the datasheet's figures
BITS, WORDS = 16, 16
CHECKER = [0xAAAA if word % 2 == 0 else 0x5555 for word in range(WORDS)]
INPUTS = ["clk", "rst_n", "en", "we"] + [f"a{i}" for i in range(4)] + [f"d{i}" for i in range(BITS)]


@dataclass
class Cycle:
    kind: str              # "write", "read", "idle", "reset" or "stop"
    addr: int = 0
    data: int = 0
    length: float = PERIOD  # a stop may last longer than one period


def _reset():
    """RST_N low at edge 0 and high 0.3 ns after it: the controller takes requests from edge 2."""
    return [Cycle("reset"), Cycle("reset")]


def macro():
    """Checkerboard to words 0-15; even words then odd: read, write the inverse; read all 16."""
    cycles = _reset() + [Cycle("write", w, CHECKER[w]) for w in range(WORDS)]
    for word in list(range(0, WORDS, 2)) + list(range(1, WORDS, 2)):
        cycles += [Cycle("read", word), Cycle("write", word, CHECKER[word] ^ 0xFFFF)]
    return cycles + [Cycle("read", w) for w in range(WORDS)]


# Rows whose read of 0x0000 over 0xFFFF is the slowest on the drawn core: row 15 at ss, row 0
# at tt. benches/access.sp probes row 15's word lines at the end of its write (45 ns) and of
# its second read (85 ns).
SLOW_ROWS = (15, 0)


def access():
    """Only the reads that bound the figures: 0x0000 over a held 0xFFFF in each of SLOW_ROWS
    (all 16 Q falling at once, the slowest read), 0x0000 over a held 0x0000 (each Q pulses
    high, Q's first change) and 0xFFFF over 0x0000 (all 16 Q rising at once)."""
    far, near = SLOW_ROWS
    return _reset() + [Cycle("write", 1, 0xFFFF), Cycle("write", far, 0x0000), Cycle("write", near, 0x0000),
                       Cycle("read", 1), Cycle("read", far), Cycle("read", far), Cycle("read", 1),
                       Cycle("read", near)]


def access_rows():
    """Every row read as 0x0000 over a held 0xFFFF, so that all 16 Q fall together in each."""
    cycles = _reset() + [Cycle("write", 0, 0xFFFF)] + [Cycle("write", w, 0x0000) for w in range(1, WORDS)]
    for word in range(1, WORDS):
        cycles += [Cycle("read", 0), Cycle("read", word)]
    cycles += [Cycle("write", 1, 0xFFFF), Cycle("write", 0, 0x0000), Cycle("read", 1), Cycle("read", 0)]
    return cycles + [Cycle("idle")]


def standby():
    """All zeros, clock stopped low; all ones, clock stopped low. EN is low while stopped."""
    stop = Cycle("stop", length=12 * PERIOD)
    return (_reset() + [Cycle("write", w, 0x0000) for w in range(WORDS)] + [stop]
            + [Cycle("write", w, 0xFFFF) for w in range(WORDS)] + [stop])


def retention():
    """Checkerboard, clock stopped for the array-supply dip, then all 16 words read."""
    return (_reset() + [Cycle("write", w, CHECKER[w]) for w in range(WORDS)]
            + [Cycle("stop", length=30 * PERIOD)] + [Cycle("read", w) for w in range(WORDS)])


SEQUENCES = {"macro": macro, "access": access, "access_rows": access_rows, "standby": standby,
             "retention": retention, "pins": macro}
# Sequences driven at the macro's pins, with no buffer between source and pin: each input's
# ramp is centred on its step, so its 50% point is exactly SETUP before and SETTLE after the
# clock's 50% point. The others drive buffers (benches/harness.spice), each ramp starting at
# its step.
AT_PINS = {"pins"}

# The array-supply dip of the retention bench: it starts this long into the stop and lasts
# 200 ns at vret, with 20 ns ramps, leaving 40 ns before the clock restarts.
DIP_START, DIP_RAMP, DIP_HOLD = 20e-9, 20e-9, 200e-9


def starts(cycles):
    """The time of each cycle's rising edge (for a stop: when the edge would have been)."""
    times, now = [], T0
    for cycle in cycles:
        times.append(now)
        now += cycle.length
    return times, now


def reads(cycles):
    """[(cycle index, edge time, expected word)] for every read, from the writes before it."""
    memory, found = {}, []
    for index, (cycle, edge) in enumerate(zip(cycles, starts(cycles)[0])):
        if cycle.kind == "write":
            memory[cycle.addr] = cycle.data
        elif cycle.kind == "read":
            if cycle.addr not in memory:
                raise ValueError(f"cycle {index} reads word {cycle.addr}, which nothing wrote")
            found.append((index, edge, memory[cycle.addr]))
    return found


def levels(cycles):
    """{input: [(time, level 0/1)]}: each input's value from each change on.

    A clocked cycle's inputs are valid from SETUP before its edge until SETTLE after it. Where
    the cycle before was clocked too, the inputs carry junk in between (every bit the
    complement of what it is about to be), so that a latch or predecoder that is still
    transparent, or a path that needs more than SETUP, shows. After a stop the next cycle's
    values arrive one period before its edge, as after a running clock. RST_N is asynchronous
    and carries no junk.
    """
    times, end = starts(cycles)
    memory, out = {}, {name: [(0.0, 0)] for name in INPUTS}

    def put(name, when, value):
        if out[name][-1][1] != value:
            out[name].append((when, value))

    for index, (cycle, edge) in enumerate(zip(cycles, times)):
        if cycle.kind == "write":
            memory[cycle.addr] = cycle.data
        word = memory.get(cycle.addr, 0) ^ 0xFFFF if cycle.kind == "read" else cycle.data
        values = {"en": int(cycle.kind in ("write", "read")), "we": int(cycle.kind == "write")}
        values |= {f"a{i}": cycle.addr >> i & 1 for i in range(4)}
        values |= {f"d{i}": word >> i & 1 for i in range(BITS)}
        clocked_before = index > 0 and cycles[index - 1].kind != "stop"
        if cycle.kind == "stop":
            change = times[index - 1] + SETTLE if index else 0.0
        else:
            change = edge - PERIOD + SETTLE if index else 0.0
        put("rst_n", change, int(cycle.kind != "reset" or index > 0))
        for name, value in values.items():
            if cycle.kind != "stop" and clocked_before:
                put(name, change, 1 - value)
                put(name, edge - SETUP, value)
            else:
                put(name, change, value)
        if cycle.kind != "stop":
            out["clk"] += [(edge - EDGE / 2, 0), (edge + EDGE / 2, 1), (edge + PERIOD / 2 - EDGE / 2, 1),
                           (edge + PERIOD / 2 + EDGE / 2, 0)]
    return out, end


def pwl(points, edge=EDGE, centred=False):
    """PWL pairs for a list of (time, level) steps; levels scale with {vdd}.

    Each ramp starts at its step, or with centred, has its midpoint there.
    """
    words, last = ["0", "0"], 0
    for time, level in points[1:]:
        if level == last:
            continue
        start = time - edge / 2 if centred else time
        words += [f"{start:.6e}", "0" if not last else "{vdd}", f"{start + edge:.6e}", "0" if not level else "{vdd}"]
        last = level
    return " ".join(words)


def clock_pwl(points):
    words = ["0", "0"] + [f"{time:.6e} {'{vdd}' if level else '0'}" for time, level in points[1:]]
    return " ".join(words)


def stimulus(name, cycles=None):
    """The stimulus file of a sequence, by name; cycles, if given, stand in for the named ones."""
    cycles = SEQUENCES[name]() if cycles is None else cycles
    steps, end = levels(cycles)
    at_pins = name in AT_PINS
    lines = [f"* Stimulus of the {name} bench ({len(cycles)} cycles, {len(reads(cycles))} reads), generated by tools/pattern.py",
             f".param t_end={end + PERIOD / 2:.6e}"]
    if at_pins:
        lines.insert(1, f"* Sources on the pins: each input's 50% point {SETUP * 1e9:g} ns before (setup) and "
                        f"{SETTLE * 1e9:g} ns after (hold) CLK's")
    times = starts(cycles)[0]
    stops = [(times[i], times[i] + c.length) for i, c in enumerate(cycles) if c.kind == "stop"]
    for number, (start, stop) in enumerate(stops, start=1):
        lines.append(f".param t_stop{number}={start:.6e} t_stop{number}_end={stop:.6e}")
    if name == "retention":
        dip = stops[0][0] + DIP_START
        marks = (dip, dip + DIP_RAMP, dip + DIP_RAMP + DIP_HOLD, dip + 2 * DIP_RAMP + DIP_HOLD)
        lines.append(".param " + " ".join(f"t_dip{n}={when:.6e}" for n, when in enumerate(marks, start=1)))
    for signal in INPUTS:
        text = clock_pwl(steps[signal]) if signal == "clk" else pwl(steps[signal], centred=at_pins)
        node = signal if at_pins else f"s_{signal}"
        lines.append(f"V{node} {node} 0 pwl({text})")
    return "\n".join(lines) + "\n"


def main(argv):
    folder = Path(argv[0]) if argv else Path(__file__).resolve().parent.parent / "benches" / "stim"
    folder.mkdir(parents=True, exist_ok=True)
    for name in SEQUENCES:
        path = folder / f"{name}.spice"
        path.write_text(stimulus(name))
        print(f"pattern: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
