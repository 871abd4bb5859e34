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


def test_rwa_reads_every_port_right_after_a_write_over_the_opposite_data():
    program = pattern.rwa_program()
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


def test_rwa_reads_port_a_right_after_a_write_of_each_value():
    program = pattern.rwa_program()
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


def test_rwa_keeps_idle_holds_after_a_read():
    checks = pattern.expected_checks(pattern.rwa_program())
    last_edge = max(c.edge_ns for c in checks)
    idle = [c for c in checks if c.address is None and c.edge_ns == last_edge]
    assert {c.port for c in idle} == set(pattern.PORTS)


def test_wake_holds_through_standby_and_reads_after_the_reset():
    program = pattern.wake_program()
    checks = pattern.expected_checks(program)
    entry = next(i for i, c in enumerate(program.cycles) if c.standby)
    stop_from, restart = program.clock_stops[0]
    assert stop_from == program.edges_ns[entry]
    held = [c for c in checks if c.edge_ns == stop_from]
    assert {c.port for c in held if c.address is None} == set(pattern.PORTS)
    low, high = program.second_reset
    assert high - low == pytest.approx(1000.0)
    assert program.standby_pin[0][0] < stop_from
    assert program.standby_pin[0][1] - low <= 50.0
    assert all(edge > restart for edge in program.edges_ns[entry + 1:])
    after = [c for c in checks if c.edge_ns > restart]
    assert {c.port for c in after if c.address is not None} == set(pattern.PORTS)


def hazards_before_the_split():
    """The single hazards program as it stood before its standby cases moved to the wake program."""
    cycles = [
        pattern.Cycle(a_write=(3, 0x1234)),
        pattern.Cycle(a_write=(5, 0x5A5A), b_read=3, c_read=3),
        pattern.Cycle(a_read=3, a_write=(3, 0xEDCB), b_read=5, c_read=5),
        pattern.Cycle(a_read=3, b_read=3, c_read=3),
        pattern.Cycle(a_read=5, b_read=5, c_read=5),
        pattern.Cycle(a_read=5, b_read=5, c_read=5),
        pattern.Cycle(a_read=5, b_read=5, c_read=5),
        pattern.Cycle(a_write=(9, 0xFFFF)),
        pattern.Cycle(a_write=(6, 0x0000)),
        pattern.Cycle(a_read=9, a_write=(9, 0x0000)),
        pattern.Cycle(a_read=9, a_write=(9, 0xFFFF), b_read=9, c_read=9),
        pattern.Cycle(a_read=6, a_write=(6, 0xFFFF)),
        pattern.Cycle(a_read=6, b_read=6, c_read=6),
        pattern.Cycle(b_read=5),
        pattern.Cycle(),
        pattern.Cycle(standby=True),
        pattern.Cycle(a_read=3, b_read=5, c_read=3),
        pattern.Cycle(a_read=5, b_read=3, c_read=5),
    ]
    edges = [160.0 + 10.0 * k for k in range(-15, 1)] + [1275.0, 1285.0]
    program = pattern.Program(edges_ns=edges, cycles=cycles, reset=(0.3, 8.0),
                              clock_stops=[(160.0, 1270.0)], standby_pin=[(155.0, 310.0)], stop_ns=1295.0)
    program.second_reset = (260.0, 1260.0)
    return program


def checks_by_cycle(program):
    """Each cycle's checks, with their times taken from the cycle's own edge."""
    index = {edge: position for position, edge in enumerate(program.edges_ns)}
    grouped = [[] for _ in program.cycles]
    for check in pattern.expected_checks(program):
        grouped[index[check.edge_ns]].append((check.port, check.word, check.address,
                                              round(check.sample_ns - check.edge_ns, 6)))
    return grouped


RWA_LEAD_IN = 2  # the write and the read of word 5 ahead of the cases taken from the old program


def test_hazards_rwa_and_wake_together_cover_every_case_before_the_split():
    old = hazards_before_the_split()
    old_checks = pattern.expected_checks(old)
    entry_index = next(i for i, c in enumerate(old.cycles) if c.standby)
    entry = old.edges_ns[entry_index]
    restart = old.clock_stops[0][1]

    # cycles before standby: 1 to 7 in the hazards program, 8 to 15 in the rwa program after its lead-in
    hazards, rwa = pattern.hazards_program(), pattern.rwa_program()
    assert hazards.cycles + rwa.cycles[RWA_LEAD_IN:] == old.cycles[:entry_index]
    active = checks_by_cycle(hazards) + checks_by_cycle(rwa)[RWA_LEAD_IN:]
    assert active == checks_by_cycle(old)[:entry_index]
    assert sum(len(cycle) for cycle in active) == len([c for c in old_checks if c.edge_ns < entry])

    # the lead-in only writes and reads a word of its own
    lead_in = rwa.cycles[:RWA_LEAD_IN]
    assert lead_in[0].a_write is not None and lead_in[0].a_write[0] not in (6, 9)
    assert all(cycle.a_write is None for cycle in lead_in[1:])

    # holds into standby and reads after wake, with their data, in the wake program
    wake = pattern.wake_program()
    wake_checks = pattern.expected_checks(wake)
    wake_entry = wake.clock_stops[0][0]
    held = lambda checks, at: {c.port for c in checks if c.edge_ns == at and c.address is None}
    assert held(old_checks, entry) == held(wake_checks, wake_entry) == set(pattern.PORTS)
    reads = lambda checks, after: sorted((c.edge_ns, c.port, c.address, c.word) for c in checks
                                         if c.edge_ns > after and c.address is not None)
    old_reads = [(port, address, word) for _, port, address, word in reads(old_checks, restart)]
    new_reads = [(port, address, word) for _, port, address, word in reads(wake_checks, wake.clock_stops[0][1])]
    assert old_reads == new_reads
    assert wake.second_reset[1] - wake.second_reset[0] == old.second_reset[1] - old.second_reset[0]

    # every check of the old program is accounted for exactly once
    assert len(old_checks) == sum(len(cycle) for cycle in active) + 3 + len(new_reads)


def test_active_decks_differ_only_in_title_stimulus_and_stop():
    benches = Path(__file__).resolve().parents[1] / "benches"
    lines = {}
    for name in ("hazards", "rwa"):
        text = (benches / f"{name}.sp").read_text().replace(f"stim/{name}.spice", "stim/NAME.spice")
        text = text.replace(f"write {name}.raw", "write NAME.raw")
        lines[name] = [line.split()[:2] + line.split()[3:] if line.startswith("tran ") else line
                       for line in text.splitlines()[1:]]
    assert lines["hazards"] == lines["rwa"]


@pytest.mark.parametrize("name, program", [("hazards", pattern.hazards_program), ("rwa", pattern.rwa_program),
                                           ("wake", pattern.wake_program)])
def test_deck_runs_to_the_end_of_its_program(name, program):
    deck = (Path(__file__).resolve().parents[1] / "benches" / f"{name}.sp").read_text()
    tran = next(line.split() for line in deck.splitlines() if line.strip().lower().startswith("tran "))
    stop = float(tran[2].lower().rstrip("n"))
    assert stop >= program().stop_ns
    assert f"build/stim/{name}.spice" in deck
    assert f"write {name}.raw" in deck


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
