"""Tests of the benches' input sequences."""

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


def test_access_sequence():
    # 0x0000 over 0xFFFF in both slow rows, 0x0000 over 0x0000 (the pulse), every Q rising
    cycles = pattern.access()
    assert len(cycles) == 10
    read_words = [(cycles[index].addr, word) for index, _, word in pattern.reads(cycles)]
    assert read_words == [(1, 0xFFFF), (15, 0x0000), (15, 0x0000), (1, 0xFFFF), (0, 0x0000)]
    assert pattern.SLOW_ROWS == (15, 0)


def test_access_probes_see_word_15():
    # benches/access.sp probes the end of the write of word 15 (falling edge 45 ns) and of the
    # second read of word 15 (85 ns) at fixed times
    cycles = pattern.access()
    times = pattern.starts(cycles)[0]
    at = {round((edge + pattern.PERIOD / 2) * 1e9, 3): (cycle.kind, cycle.addr) for cycle, edge in zip(cycles, times)}
    assert at[45.0] == ("write", 15)
    assert at[75.0] == at[85.0] == ("read", 15)
    deck = (ROOT / "benches" / "access.sp").read_text()
    assert "v(xcore.wwl15)=$&half fall=1 from=44n" in deck
    assert "v(xcore.rwl15)=$&half fall=1 from=84n" in deck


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


def _level(steps, name, when):
    return [v for t, v in steps[name] if t <= when][-1]


def test_inputs_valid_from_setup_to_hold():
    # Every input of a clocked cycle holds its value from SETUP before the edge to SETTLE after.
    for sequence in pattern.SEQUENCES:
        cycles = pattern.SEQUENCES[sequence]()
        steps, _ = pattern.levels(cycles)
        times = pattern.starts(cycles)[0]
        for cycle, edge in zip(cycles, times):
            if cycle.kind == "stop":
                continue
            for name, changes in steps.items():
                if name == "clk":
                    continue
                inside = [t for t, _ in changes if edge - pattern.SETUP < t < edge + pattern.SETTLE - 1e-15]
                assert not inside, (sequence, name, edge, inside)
            assert _level(steps, "en", edge) == int(cycle.kind in ("read", "write"))
            assert _level(steps, "we", edge) == int(cycle.kind == "write")
            assert sum(_level(steps, f"a{i}", edge) << i for i in range(4)) == cycle.addr


def test_inputs_carry_junk_before_setup():
    # Between two clocked edges each input first takes the complement of its next value.
    cycles = pattern.macro()
    steps, _ = pattern.levels(cycles)
    times = pattern.starts(cycles)[0]
    for index in range(1, len(cycles)):
        middle = (times[index - 1] + pattern.SETTLE + times[index] - pattern.SETUP) / 2
        for name in ["en", "we", "a0", "a3", "d0", "d15"]:
            assert _level(steps, name, middle) == 1 - _level(steps, name, times[index]), (index, name)


def test_enable_low_through_a_stopped_clock():
    cycles = pattern.standby()
    steps, _ = pattern.levels(cycles)
    times = pattern.starts(cycles)[0]
    for index, cycle in enumerate(cycles):
        if cycle.kind == "stop":
            start, stop = times[index] + pattern.SETTLE, times[index] + cycle.length - pattern.PERIOD + pattern.SETTLE
            assert all(v == 0 for t, v in steps["en"] if start <= t < stop)
            assert _level(steps, "en", start) == 0
            assert not [t for t, _ in steps["clk"] if times[index] + pattern.PERIOD / 2 < t < times[index] + cycle.length - pattern.EDGE]


def test_committed_stimulus_is_generated():
    for name in pattern.SEQUENCES:
        assert (ROOT / "benches" / "stim" / f"{name}.spice").read_text() == pattern.stimulus(name), name


def _ramps(text, node):
    """[(midpoint, start, level after)] of each ramp of the source on node, from a stimulus."""
    line = next(l for l in text.splitlines() if l.split()[1:2] == [node])
    words = line[line.index("pwl(") + 4:line.rindex(")")].split()
    points = [(float(words[i]), words[i + 1]) for i in range(0, len(words), 2)]
    return [((t0 + t1) / 2, t0, v1) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 != v1]


def test_pins_stimulus_meets_setup_and_hold_at_the_pins():
    # The pins bench's D0 at the first write of an inverse (word 0, edge 19 at 200 ns): it is
    # 1 (0x5555) from 1.5 ns before the edge and takes the junk 0 at 0.3 ns after, 50% points.
    text = pattern.stimulus("pins")
    edge = pattern.T0 + 19 * pattern.PERIOD
    clk = [m for m, _, v in _ramps(text, "clk") if v == "{vdd}"]
    assert min(abs(m - edge) for m in clk) < 1e-15
    d0 = _ramps(text, "d0")
    rise = [m for m, _, v in d0 if edge - 2e-9 < m < edge and v == "{vdd}"]
    fall = [m for m, _, v in d0 if edge < m < edge + 1e-9 and v == "0"]
    assert abs(rise[0] - (edge - 1.5e-9)) < 1e-15 and len(rise) == 1
    assert abs(fall[0] - (edge + 0.3e-9)) < 1e-15 and len(fall) == 1


def test_buffered_stimulus_starts_each_ramp_at_its_step():
    # The macro bench's sources drive buffers: the ramp starts 0.3 ns after the edge
    edge = pattern.T0 + 19 * pattern.PERIOD
    d0 = _ramps(pattern.stimulus("macro"), "s_d0")
    fall = [(m, start) for m, start, v in d0 if edge < m < edge + 1e-9 and v == "0"]
    assert len(fall) == 1 and abs(fall[0][1] - (edge + 0.3e-9)) < 1e-15
    assert abs(fall[0][0] - (edge + 0.35e-9)) < 1e-15


def test_ramps_keep_their_edge_past_one_microsecond():
    # 110 cycles after reset run to 1.13 us; each source's every ramp must keep its 100 ps
    cycles = pattern._reset() + [pattern.Cycle("write", w % 16, 0x5A5A ^ w) if w % 2 else pattern.Cycle("read", (w - 1) % 16)
                                 for w in range(1, 111)]
    text = pattern.stimulus("access", cycles)
    end = float(text.split(".param t_end=")[1].split()[0])
    assert end > 1e-6
    print(f"stimulus of {len(cycles)} cycles to {end * 1e9:.1f} ns")
    late = 0
    for line in text.splitlines():
        if not line.startswith("V"):
            continue
        words = line[line.index("pwl(") + 4:line.rindex(")")].split()
        points = [(float(words[i]), words[i + 1]) for i in range(0, len(words), 2)]
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if v0 != v1:
                assert abs((t1 - t0) - pattern.EDGE) < 1e-15, (line.split()[0], t0, t1)
                late += t0 > 1e-6
    assert late > 100
