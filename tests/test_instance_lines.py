from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# ngspice 45 renames a node that is spelt like a deck parameter into an unconnected
# node once it stands beyond about the 99th node of an instance line. We keep a margin.
DECK_PARAMETERS = {"vdd", "tlogic"}
SAFE_POSITION = 90


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def late_parameter_nodes(text):
    """(instance, node, position) for every parameter-named node past the safe position."""
    found = []
    in_control = False
    for line in logical_lines(text):
        word = line.strip().lower()
        if word.startswith(".control"):
            in_control = True
        elif word.startswith(".endc"):
            in_control = False
        if in_control or not word.startswith(("x", ".subckt")):
            continue
        tokens = [token for token in line.split() if "=" not in token]
        nodes = tokens[2:] if word.startswith(".subckt") else tokens[1:-1]
        for position, node in enumerate(nodes, start=1):
            if node.lower() in DECK_PARAMETERS and position > SAFE_POSITION:
                found.append((tokens[0] if word.startswith("x") else tokens[1], node, position))
    return found


def netlists():
    return sorted(ROOT.glob("spice/*.spice")) + sorted(ROOT.glob("benches/*.sp"))


def test_a_late_supply_is_found():
    nodes = " ".join(f"N{i}" for i in range(95))
    text = f"xbig {nodes}\n+ VDD VSS big\nxsmall VDD VSS\n+ {nodes} small\n"
    assert late_parameter_nodes(text) == [("xbig", "VDD", 96)]


def test_subckt_header_and_control_block():
    nodes = " ".join(f"N{i}" for i in range(95))
    text = f".subckt big {nodes} VDD\n.ends\n.control\nxlate {nodes} vdd big\n.endc\n"
    assert late_parameter_nodes(text) == [("big", "VDD", 96)]


def test_the_netlists_exist():
    names = {path.name for path in netlists()}
    assert {"weiro_array.spice", "weiro_macro.spice", "pattern.sp"} <= names


@pytest.mark.parametrize("path", netlists(), ids=lambda path: path.name)
def test_no_supply_past_the_safe_position(path):
    assert late_parameter_nodes(path.read_text()) == []
