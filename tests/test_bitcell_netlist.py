import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def netlist():
    subprocess.run(["make", "-C", str(ROOT), "build/xschem/weiro_bitcell.spice"], check=True, capture_output=True)
    return (ROOT / "build/xschem/weiro_bitcell.spice").read_text()


def test_ports_in_plan_order():
    head = re.search(r"(?m)^\*\*\.subckt (\S+) (.*)$", netlist())
    assert head[1] == "weiro_bitcell"
    assert head[2].split() == "BLA BLAB RBLB RBLC WLA WLB WLC VDD VSS".split()


def test_eight_lv_devices_on_both_nodes():
    devices = re.findall(r"(?m)^X\S+ (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos) ", netlist())
    assert len(devices) == 8
    access = {(drain, gate, source) for drain, gate, source, _, kind in devices if kind.endswith("nmos") and gate.startswith("WL")}
    assert access == {("BLA", "WLA", "Q"), ("BLAB", "WLA", "QB"), ("RBLB", "WLB", "Q"), ("RBLC", "WLC", "QB")}


def test_dummy_ports_and_devices():
    subprocess.run(["make", "-C", str(ROOT), "build/xschem/weiro_dummy.spice"], check=True, capture_output=True)
    text = (ROOT / "build/xschem/weiro_dummy.spice").read_text()
    head = re.search(r"(?m)^\*\*\.subckt (\S+) (.*)$", text)
    assert head[1] == "weiro_dummy"
    assert head[2].split() == "REF DWL VDD VSS".split()
    devices = re.findall(r"(?m)^X\S+ (\S+) (\S+) (\S+) (\S+) (sg13_[a-z]+_[np]mos) ", text)
    assert devices and {kind for *_, kind in devices} == {"sg13_lv_nmos"}
    assert {gate for _, gate, *_ in devices} == {"DWL", "VDD"}


def test_dummy_switch_is_one_device_to_vss():
    text = (ROOT / "build/xschem/weiro_dummy.spice").read_text()
    switches = re.findall(r"(?m)^X\S+ (\S+) DWL (\S+) ", text)
    assert len(switches) == 1 and switches[0][1] == "VSS"
