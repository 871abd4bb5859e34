import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def netlist(cell):
    subprocess.run(["make", "-C", str(ROOT), f"build/xschem/{cell}.spice"], check=True, capture_output=True)
    return (ROOT / f"build/xschem/{cell}.spice").read_text()


def devices(text):
    found = {}
    for name, drain, gate, source, bulk, kind in re.findall(
            r"(?m)^X(\S+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos) ", text):
        found[name] = {"drain": drain, "gate": gate, "source": source, "bulk": bulk, "kind": kind}
    return found


def sizes(text):
    found = {}
    for name, width, length, fingers in re.findall(
            r"(?m)^X(\S+) (?:\S+ ){4}sg13_lv_[np]mos w=(\S+) l=(\S+) ng=(\S+)", text):
        found[name] = (width, length, fingers)
    return found


@pytest.fixture(scope="module")
def sense():
    return devices(netlist("weiro_sense"))


def test_sense_ports_in_plan_order():
    head = re.search(r"(?m)^\*\*\.subckt (\S+) (.*)$", netlist("weiro_sense"))
    assert head[1] == "weiro_sense"
    assert head[2].split() == "BL REF OUT SEN EQ IDLE VBN VBP VDD VSS".split()


def test_blbias_ports_in_plan_order():
    head = re.search(r"(?m)^\*\*\.subckt (\S+) (.*)$", netlist("weiro_blbias"))
    assert head[1] == "weiro_blbias"
    assert head[2].split() == "EN VBN VBP VDD VSS".split()


def test_sense_stays_lean(sense):
    assert 18 <= len(sense) <= 23


def test_common_gate_pmos_in_own_well(sense):
    found = {name: dev for name, dev in sense.items() if dev["kind"] == "sg13_lv_pmos" and dev["gate"] == "VBP"}
    assert set(found) == {"MPB", "MPR", "MHP"}
    assert all(dev["source"] == dev["bulk"] for dev in found.values())


def test_bitline_stack_has_no_diode(sense):
    for name, dev in sense.items():
        if "BL" in (dev["drain"], dev["source"]) or dev["drain"] in ("DN", "DP"):
            assert dev["gate"] != dev["drain"], name


def test_only_switched_paths_feed_the_stack(sense):
    # Outside the read phase DN and DP must have no path to a rail except through the restore devices.
    for name, dev in sense.items():
        for node in ("DN", "DP"):
            if node in (dev["drain"], dev["source"]) and name not in ("MNB", "MPB", "MCL"):
                other = dev["source"] if dev["drain"] == node else dev["drain"]
                if other in ("VDD", "VSS"):
                    assert dev["gate"] in ("EQ", "EQB"), name
    assert sense["MSP"]["gate"] == "SENB" and sense["MSN"]["gate"] == "SEN"
    assert sense["MLPB"]["source"] == sense["MLPR"]["source"] == "SP"
    assert sense["MLNB"]["source"] == sense["MLNR"]["source"] == "SN"


def test_clamp_follows_out(sense):
    clamp = sense["MCL"]
    assert (clamp["drain"], clamp["gate"], clamp["source"]) == ("VDD", "OUT", "DN")


def test_mirror_copies_match_their_diodes():
    found = sizes(netlist("weiro_sense"))
    assert found["MLPB"] == found["MLPR"]
    assert found["MLNB"] == found["MLNR"]
    assert found["MNB"] == found["MNR"] and found["MPB"] == found["MPR"]


def test_sizes_reads_width_length_and_fingers():
    line = "XMLNB DP DPR SN VSS sg13_lv_nmos w=32u l=2u ng=8 m=1\n"
    assert sizes(line) == {"MLNB": ("32u", "2u", "8")}
    assert sizes("XMLNB DP DPR SN sg13_lv_nmos w=32u l=2u ng=8\n") == {}


def test_devices_rejects_garbled_lines():
    assert devices("XMNB DN VBN BL sg13_lv_nmos w=1u\nM1 a b c d nmos\n") == {}
