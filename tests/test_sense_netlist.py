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
    for name, drain, gate, source, bulk, kind, width, length, fingers in re.findall(
            r"(?m)^X(\S+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos) w=(\S+) l=(\S+) ng=(\S+)", text):
        found[name] = {"drain": drain, "gate": gate, "source": source, "bulk": bulk, "kind": kind,
                       "size": (width, length, fingers)}
    return found


@pytest.fixture(scope="module")
def sense():
    return devices(netlist("weiro_sense"))


def test_sense_ports_in_plan_order():
    head = re.search(r"(?m)^\*\*\.subckt (\S+) (.*)$", netlist("weiro_sense"))
    assert head[1] == "weiro_sense"
    assert head[2].split() == "BL REF OUT SEN EQ IDLE VBN VBP VDD VSS".split()


def test_common_gate_pmos_in_own_wells(sense):
    found = {name: dev for name, dev in sense.items() if dev["kind"] == "sg13_lv_pmos" and dev["gate"] == "VBP"}
    assert set(found) == {"MPB", "MPR", "MHP", "MHPR"}
    assert all(dev["bulk"] == dev["source"] and dev["source"] in ("BL", "REF") for dev in found.values())


def test_reference_line_has_its_own_hold(sense):
    assert (sense["MHNR"]["gate"], sense["MHNR"]["source"]) == ("VBN", "REF")
    assert (sense["MHPR"]["gate"], sense["MHPR"]["source"]) == ("VBP", "REF")
    assert sense["MHNR"]["size"] == sense["MHN"]["size"]


def test_gain_node_tied_to_its_twin_until_sense(sense):
    tie = sense["MTN"]
    assert {tie["drain"], tie["source"]} == {"DN", "DNR"}
    assert tie["gate"] == "PREB"
    assert {sense["MN1N"]["gate"], sense["MN2N"]["gate"]} == {"SEN", "IDLE"}


def test_output_compares_gain_node_with_its_twin(sense):
    assert (sense["MPO"]["gate"], sense["MPM"]["gate"]) == ("DN", "DNR")
    assert sense["MPO"]["size"] == sense["MPM"]["size"]
    assert sense["MNO"]["size"] == sense["MNM"]["size"]
    assert sense["MNO"]["gate"] == sense["MNM"]["drain"] == sense["MNM"]["gate"]


def test_clamp_follows_out(sense):
    clamp = sense["MCL"]
    assert (clamp["drain"], clamp["gate"], clamp["source"]) == ("VDD", "OUT", "DN")


def test_mirror_copies_match_their_diodes(sense):
    assert sense["MLPB"]["size"] == sense["MLPR"]["size"]
    assert sense["MLNB"]["size"] == sense["MLNR"]["size"]
    assert sense["MNB"]["size"] == sense["MNR"]["size"] and sense["MPB"]["size"] == sense["MPR"]["size"]


def test_devices_reads_a_line_and_rejects_garbled_ones():
    line = "XMLNB DP DP SN VSS sg13_lv_nmos w=24u l=1.5u ng=6 m=1\n"
    assert devices(line)["MLNB"]["size"] == ("24u", "1.5u", "6")
    assert devices(line)["MLNB"]["gate"] == "DP"
    assert devices("XMNB DN VBN BL sg13_lv_nmos w=1u l=1u ng=1\nM1 a b c d nmos\n") == {}
