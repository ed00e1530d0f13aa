"""The benches' input sequences: what the architecture's bench table asks for, and the
committed stimulus files equal to what tools/pattern.py generates."""

from pathlib import Path

import pattern

ROOT = Path(__file__).resolve().parent.parent


def test_macro_sequence():
    cycles = pattern.macro()
    work = [c for c in cycles if c.kind != "reset"]
    assert len(work) == 64
    assert [(c.kind, c.addr, c.data) for c in work[:16]] == [("write", w, 0xAAAA if w % 2 == 0 else 0x5555) for w in range(16)]
    middle = work[16:48]
    assert [c.addr for c in middle[::2]] == [0, 2, 4, 6, 8, 10, 12, 14, 1, 3, 5, 7, 9, 11, 13, 15]
    assert all(r.kind == "read" and w.kind == "write" and r.addr == w.addr for r, w in zip(middle[::2], middle[1::2]))
    assert [(c.kind, c.addr) for c in work[48:]] == [("read", w) for w in range(16)]
    assert len(pattern.reads(cycles)) == 32


def test_read_data_is_the_complement():
    cycles = pattern.macro()
    steps, _ = pattern.levels(cycles)
    times = pattern.starts(cycles)[0]
    for index, edge, word in pattern.reads(cycles):
        # D of cycle `index` is held from 0.3 ns after the edge before it to 0.3 ns after its own.
        seen = 0
        for bit in range(16):
            level = [v for t, v in steps[f"d{bit}"] if t <= edge][-1]
            seen |= level << bit
        assert seen == word ^ 0xFFFF, f"cycle {index}"
        assert edge == times[index]


def test_inputs_change_after_the_edge():
    cycles = pattern.macro()
    times = pattern.starts(cycles)[0]
    steps, _ = pattern.levels(cycles)
    for name, changes in steps.items():
        if name == "clk":
            continue
        for when, _ in changes[1:]:
            assert any(abs(when - (edge + pattern.SETTLE)) < 1e-15 for edge in times), (name, when)


def test_committed_stimulus_is_generated():
    for name in pattern.SEQUENCES:
        assert (ROOT / "benches" / "stim" / f"{name}.spice").read_text() == pattern.stimulus(name), name
