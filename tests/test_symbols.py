import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = sorted(path.stem for path in (ROOT / "xschem").glob("*.sch"))
DIRECTIONS = {"ipin": "in", "opin": "out", "iopin": "inout"}


def netlisted_pins(cell):
    subprocess.run(["make", "-C", str(ROOT), f"build/xschem/{cell}.spice"], check=True, capture_output=True)
    text = (ROOT / "build" / "xschem" / f"{cell}.spice").read_text()
    line = re.search(rf"^\*\*\.subckt\s+{cell}\s+(.*)$", text, re.M)
    assert line, f"no **.subckt line for {cell}"
    directions = {name: DIRECTIONS[kind] for kind, name in re.findall(r"^\*\.(ipin|opin|iopin)\s+(\S+)", text, re.M)}
    return [(name, directions.get(name)) for name in line.group(1).split()]


def symbol_pins(cell):
    text = (ROOT / "xschem" / f"{cell}.sym").read_text()
    pins = []
    for attributes in re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{(.*?)\}", text, re.M | re.S):
        fields = dict(re.findall(r"(\w+)=(\S+)", attributes))
        pins.append((fields.get("name"), fields.get("dir")))
    return pins


def test_leaves_found():
    assert "weiro_bitcell" in CELLS


@pytest.mark.parametrize("cell", CELLS)
def test_symbol_exists(cell):
    assert (ROOT / "xschem" / f"{cell}.sym").is_file(), f"{cell}.sym is missing"


@pytest.mark.parametrize("cell", CELLS)
def test_symbol_pins_follow_subckt(cell):
    assert symbol_pins(cell) == netlisted_pins(cell)


def test_symbol_reader_keeps_order(tmp_path, monkeypatch):
    (tmp_path / "xschem").mkdir()
    (tmp_path / "xschem" / "cell.sym").write_text(
        "B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}\n"
        "B 5 -102.5 -2.5 -97.5 2.5 {name=IN dir=in}\n")
    monkeypatch.setattr(sys.modules[__name__], "ROOT", tmp_path)
    assert symbol_pins("cell") == [("OUT", "out"), ("IN", "in")]
