import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def netlist(cell):
    subprocess.run(["make", "-C", str(ROOT), f"build/xschem/{cell}.spice"], check=True, capture_output=True)
    return (ROOT / f"build/xschem/{cell}.spice").read_text()


def devices(text):
    return re.findall(r"(?m)^X(\S+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos) ", text)


def test_sense_ports_in_plan_order():
    head = re.search(r"(?m)^\*\*\.subckt (\S+) (.*)$", netlist("weiro_sense"))
    assert head[1] == "weiro_sense"
    assert head[2].split() == "BL REF OUT SEN EQ VBN VBP VDD VSS".split()


def test_blbias_ports_in_plan_order():
    head = re.search(r"(?m)^\*\*\.subckt (\S+) (.*)$", netlist("weiro_blbias"))
    assert head[1] == "weiro_blbias"
    assert head[2].split() == "EN VBN VBP VDD VSS".split()


def test_sense_stays_lean():
    assert len(devices(netlist("weiro_sense"))) <= 26


def test_common_gate_pmos_in_own_well():
    found = {name: (source, bulk) for name, drain, gate, source, bulk, kind in devices(netlist("weiro_sense"))
             if kind == "sg13_lv_pmos" and gate == "VBP"}
    assert set(found) == {"MPB", "MPR", "MHP", "MHPR"}
    assert all(source == bulk for source, bulk in found.values())


def test_bitline_stack_has_no_diode():
    for name, drain, gate, source, bulk, kind in devices(netlist("weiro_sense")):
        if "BL" in (drain, source) or drain in ("DN", "DP"):
            assert gate != drain, name
