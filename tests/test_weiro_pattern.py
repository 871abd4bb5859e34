import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import weiro_pattern as pattern  # noqa: E402


def test_pattern_reads_1056_bits():
    reads = [c for c in pattern.expected_checks(pattern.pattern_program()) if c.address is not None]
    assert len(reads) * pattern.BITS == 1056


def test_pattern_reads_previous_write_and_last_two_port_a_reads():
    reads = [c for c in pattern.expected_checks(pattern.pattern_program()) if c.address is not None]
    cycle2 = [c for c in reads if c.edge_ns == 20.0]
    assert {(c.port, c.address, c.word) for c in cycle2} == {("B", 0, 0x5555), ("C", 0, 0x5555)}
    port_a = [c for c in reads if c.port == "A"]
    assert [(c.address, c.word, c.edge_ns) for c in port_a] == [(14, 0xAAAA, 330.0), (15, 0x5555, 340.0)]


def test_read_modify_write_returns_old_data():
    checks = pattern.expected_checks(pattern.hazards_program())
    rmw = [c for c in checks if c.port == "A" and c.edge_ns == 30.0]
    assert rmw[0].word == 0x1234
    after = [c for c in checks if c.port == "A" and c.edge_ns == 40.0]
    assert after[0].word == 0xEDCB


def contents_before_each_cycle(program):
    memory = [None] * pattern.WORDS
    for cycle in program.cycles:
        yield cycle, list(memory)
        if cycle.a_write is not None and not cycle.standby:
            address, data = cycle.a_write
            memory[address] = data


def test_hazards_reads_every_port_right_after_a_write_over_the_opposite_data():
    program = pattern.hazards_program()
    states = list(contents_before_each_cycle(program))
    found = set()
    for (cycle, before), (following, _) in zip(states, states[1:]):
        if cycle.a_write is None:
            continue
        address, data = cycle.a_write
        if before[address] != data ^ 0xFFFF:
            continue
        if following.a_read == following.b_read == following.c_read == address:
            found.add(data)
    assert {0x0000, 0xFFFF} <= found


def test_hazards_reads_port_a_right_after_a_write_of_each_value():
    program = pattern.hazards_program()
    states = list(contents_before_each_cycle(program))
    found = set()
    for (cycle, _), (following, before) in zip(states, states[1:]):
        if cycle.a_write is None or following.a_read is None:
            continue
        address, data = cycle.a_write
        if following.a_read != address and before[following.a_read] == data ^ 0xFFFF:
            found.add(data)
    assert found == {0x0000, 0xFFFF}


def test_hazards_repeats_a_mixed_word_three_times_on_every_port():
    program = pattern.hazards_program()
    states = list(contents_before_each_cycle(program))
    runs = 0
    for start in range(len(states) - 2):
        window = states[start:start + 3]
        word = window[0][0].a_read
        if word is None:
            continue
        reads_it = all(c.a_read == c.b_read == c.c_read == word and not c.standby for c, _ in window)
        value = window[0][1][word]
        unchanged = all(before[word] == value for _, before in window)
        written = any(c.a_write is not None and c.a_write[0] == word for c, _ in window)
        if reads_it and unchanged and not written and value not in (0x0000, 0xFFFF):
            runs += 1
    assert runs >= 1


def test_hazards_keeps_idle_holds_and_standby_exit():
    program = pattern.hazards_program()
    checks = pattern.expected_checks(program)
    idle = [c for c in checks if c.address is None]
    assert {c.port for c in idle} == set(pattern.PORTS)
    entry = next(i for i, c in enumerate(program.cycles) if c.standby)
    stop_from, restart = program.clock_stops[0]
    assert stop_from == program.edges_ns[entry]
    low, high = program.second_reset
    assert high - low == pytest.approx(1000.0)
    assert program.standby_pin[0][1] - low <= 50.0
    assert all(edge > restart for edge in program.edges_ns[entry + 1:])
    after = [c for c in checks if c.edge_ns > restart]
    assert {c.port for c in after if c.address is not None} == set(pattern.PORTS)


def test_hazards_deck_runs_to_the_end_of_the_program():
    deck = (Path(__file__).resolve().parents[1] / "benches" / "hazards.sp").read_text()
    tran = next(line.split() for line in deck.splitlines() if line.strip().lower().startswith("tran "))
    stop = float(tran[2].lower().rstrip("n"))
    assert stop >= pattern.hazards_program().stop_ns


def test_read_of_unwritten_word_is_refused():
    program = pattern.Program(edges_ns=[10.0], cycles=[pattern.Cycle(b_read=2)], reset=(0.3, 8.0))
    with pytest.raises(ValueError):
        pattern.expected_checks(program)


def test_stimulus_sets_address_before_the_edge(tmp_path):
    path = tmp_path / "stim.spice"
    pattern.write_stimulus(pattern.pattern_program(), path)
    text = path.read_text()
    line = next(l for l in text.splitlines() if l.startswith("va_we "))
    assert "5.0000n 0 5.1000n {vdd}" in line
    assert text.count(".ic ") == 256
