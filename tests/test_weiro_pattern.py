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
