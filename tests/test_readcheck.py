import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import readcheck  # noqa: E402
import weiro_pattern  # noqa: E402
from rawfile import RawError, read_raw  # noqa: E402

VDD = 1.2


def ramp(time, start_ns, level_from, level_to, edge_ns=0.05):
    return np.interp(time, [start_ns * 1e-9, (start_ns + edge_ns) * 1e-9], [level_from, level_to])


def make_run(delays_ns, words, port="A", bits=16):
    """Clock edges at 10 and 20 ns, data out of port moving to words[k] delays_ns[k] after edge k."""
    time = np.arange(0, 30e-9, 5e-12)
    clock = ramp(time, 10.0, 0, VDD) - ramp(time, 15.0, 0, VDD) + ramp(time, 20.0, 0, VDD) - ramp(time, 25.0, 0, VDD)
    data = {"time": time, "v(clk)": clock}
    for bit in range(bits):
        level = np.zeros_like(time)
        previous = 0
        for edge, delay, word in zip((10.0, 20.0), delays_ns, words):
            new = (word >> bit) & 1
            level = level + ramp(time, edge + delay, 0, (new - previous) * VDD)
            previous = new
        data[f"v({port.lower()}_dout{bit})"] = level
    return data


def checks(words, port="A"):
    return [weiro_pattern.Check(port, word, edge + 9.9, edge, 3) for edge, word in zip((10.0, 20.0), words)]


def test_bit_errors_known_count():
    data = make_run((1.0, 1.0), (0x5555, 0xAAAA))
    assert readcheck.bit_errors(data, checks((0x5555, 0xAAAA)), VDD) == 0
    assert readcheck.bit_errors(data, checks((0x5555, 0xAAAB)), VDD) == 1
    assert readcheck.bit_errors(data, checks((0xAAAA, 0x5555)), VDD) == 32


def test_bit_sampled_after_run_counts_as_error():
    data = make_run((1.0, 1.0), (0x5555, 0xAAAA))
    late = [weiro_pattern.Check("A", 0x5555, 40.0, 10.0, 3)]
    assert readcheck.bit_errors(data, late, VDD) == 16


def test_access_is_worst_of_both_orders():
    words = (0x5555, 0xAAAA)
    assert readcheck.access_ns(make_run((1.0, 3.0), words), checks(words), VDD) == pytest.approx(3.0, abs=0.01)
    assert readcheck.access_ns(make_run((3.0, 1.0), words), checks(words), VDD) == pytest.approx(3.0, abs=0.01)


def test_access_counts_from_the_clock_not_from_zero():
    words = (0x5555, 0xAAAA)
    value = readcheck.access_ns(make_run((2.0, 2.0), words), checks(words), VDD)
    assert 1.9 < value < 2.1


def test_access_takes_the_last_crossing_of_a_glitch(monkeypatch):
    data = make_run((1.0, 1.0), (0x0001, 0x0001), bits=1)
    time = data["time"]
    data["v(a_dout0)"] = data["v(a_dout0)"] - ramp(time, 21.0, 0, VDD) + ramp(time, 24.0, 0, VDD)
    monkeypatch.setattr(weiro_pattern, "BITS", 1)
    one_bit = [weiro_pattern.Check("A", 1, 29.9, 20.0, 3)]
    assert readcheck.access_ns(data, one_bit, VDD) == pytest.approx(4.0, abs=0.01)


def test_missing_vector_fails():
    data = make_run((1.0, 1.0), (0x5555, 0xAAAA))
    del data["v(a_dout7)"]
    with pytest.raises(readcheck.CheckError):
        readcheck.bit_errors(data, checks((0x5555, 0xAAAA)), VDD)


def swing_run(low_mv, high_mv):
    time = np.arange(0, 30e-9, 5e-12)
    read = ramp(time, 11.0, 0, VDD) - ramp(time, 15.0, 0, VDD)
    wordline = ramp(time, 12.0, 0, VDD) - ramp(time, 15.2, 0, VDD)
    data = {"time": time, "v(xmacro.read)": read, "v(xmacro.wlb3)": wordline}
    for column in range(16):
        line = 0.6 - ramp(time, 12.5, 0, low_mv / 1000) + ramp(time, 14.0, 0, (low_mv + high_mv) / 1000)
        # a dip before the wordline rises must not count
        line = line - ramp(time, 11.2, 0, 0.3) + ramp(time, 11.5, 0, 0.3)
        data[f"v(xmacro.xarray.rblb{column})"] = line
    return data


def test_swing_known_answer_and_window():
    check = [weiro_pattern.Check("B", 0, 19.9, 10.0, 3)]
    assert readcheck.swing_mv(swing_run(40, 20), check, VDD) == pytest.approx(60, abs=1)
    assert readcheck.swing_mv(swing_run(20, 70), check, VDD) == pytest.approx(90, abs=1)


def test_raw_reader_binary_and_garbled(tmp_path):
    names = ["time", "v(clk)"]
    table = np.array([[0.0, 0.0], [1e-9, 1.2], [2e-9, 0.6]])
    header = ("Title: x\nDate: x\nPlotname: Transient Analysis\nFlags: real\n"
              f"No. Variables: {len(names)}\nNo. Points: {len(table)}\nVariables:\n"
              + "".join(f"\t{i}\t{n}\tvoltage\n" for i, n in enumerate(names)) + "Binary:\n")
    good = tmp_path / "good.raw"
    good.write_bytes(header.encode() + table.astype("<f8").tobytes())
    data = read_raw(good)
    assert data["v(clk)"][1] == pytest.approx(1.2)
    short = tmp_path / "short.raw"
    short.write_bytes(header.encode() + table.astype("<f8").tobytes()[:-8])
    with pytest.raises(RawError):
        read_raw(short)
    with pytest.raises(OSError):
        read_raw(tmp_path / "missing.raw")


# DATA-OUT GLITCHES

def pulse(time, start_ns, stop_ns, height=VDD):
    return ramp(time, start_ns, 0, height) - ramp(time, stop_ns, 0, height)


def test_glitches_count_pins_not_crossings():
    words = (0x5555, 0xAAAA)
    data = make_run((1.0, 1.0), words)
    assert readcheck.dout_glitches(data, checks(words), VDD) == 0
    time = data["time"]

    # bit 0 falls at 21 ns, then pulses twice: one pin with five crossings
    data["v(a_dout0)"] += pulse(time, 23.0, 23.5) + pulse(time, 25.0, 25.5)
    assert readcheck.dout_glitches(data, checks(words), VDD) == 1

    # bit 1 holds 0 through the first read and pulses once
    data["v(a_dout1)"] += pulse(time, 13.0, 14.0)
    assert readcheck.dout_glitches(data, checks(words), VDD) == 2


def test_glitches_outside_a_read_do_not_count():
    words = (0x5555, 0xAAAA)
    data = make_run((1.0, 1.0), words)
    time = data["time"]
    data["v(a_dout2)"] += pulse(time, 9.0, 9.5)      # before the first clock edge
    data["v(a_dout3)"] += pulse(time, 19.92, 19.96)  # after the first sample, before the next edge
    assert readcheck.dout_glitches(data, checks(words), VDD) == 0


def test_glitches_refuse_missing_or_short_data():
    words = (0x5555, 0xAAAA)
    data = make_run((1.0, 1.0), words)
    del data["v(a_dout15)"]
    with pytest.raises(readcheck.CheckError):
        readcheck.dout_glitches(data, checks(words), VDD)
    data = make_run((1.0, 1.0), words)
    late = [weiro_pattern.Check("A", 0x5555, 40.0, 20.0, 3)]
    with pytest.raises(readcheck.CheckError):
        readcheck.dout_glitches(data, late, VDD)
    with pytest.raises(readcheck.CheckError):
        readcheck.dout_glitches(data, [weiro_pattern.Check("A", 0x5555, 19.9, 10.0, None)], VDD)


# DUMMY WORDLINE AND SENSE ENABLE LEADS

def lead_run(rises):
    """Clock edges at 10 and 20 ns, every port reading word 3, rises[port][k] the (DWL, SEN, row) delays after edge k."""
    time = np.arange(0, 30e-9, 5e-12)
    clock = pulse(time, 10.0, 15.0) + pulse(time, 20.0, 25.0)
    data = {"time": time, "v(clk)": clock}
    for port, cycles in rises.items():
        lines = (readcheck.DUMMY_WORDLINE[port], readcheck.SENSE_ENABLE[port], readcheck.WORDLINE[port].format(3))
        for position, line in enumerate(lines):
            data[f"v({line})"] = sum(pulse(time, edge + delays[position], edge + 4.0)
                                     for edge, delays in zip((10.0, 20.0), cycles))
    return data


def lead_checks(ports="ABC"):
    return [weiro_pattern.Check(port, 0x5555, edge + 9.9, edge, 3) for port in ports for edge in (10.0, 20.0)]


def test_leads_known_answer_per_port_and_both_orders():
    rises = {"A": [(0.7, 0.9, 1.0), (0.8, 0.95, 1.0)],
             "B": [(0.9, 0.8, 1.0), (0.6, 0.98, 1.0)],
             "C": [(1.1, 1.05, 1.0), (1.2, 1.02, 1.0)]}
    data = lead_run(rises)
    dummy = readcheck.lead_ns(data, lead_checks(), VDD, readcheck.DUMMY_WORDLINE)
    sense = readcheck.lead_ns(data, lead_checks(), VDD, readcheck.SENSE_ENABLE)
    assert dummy["A"] == pytest.approx(0.3, abs=0.002)
    assert dummy["B"] == pytest.approx(0.4, abs=0.002)
    assert dummy["C"] == pytest.approx(-0.1, abs=0.002)
    assert sense["A"] == pytest.approx(0.1, abs=0.002)
    assert sense["B"] == pytest.approx(0.2, abs=0.002)
    assert sense["C"] == pytest.approx(-0.02, abs=0.002)


def test_leads_refuse_missing_line_missing_edge_and_idle_port():
    rises = {port: [(0.8, 0.9, 1.0), (0.8, 0.9, 1.0)] for port in "ABC"}
    data = lead_run(rises)
    assert readcheck.lead_ns(data, lead_checks(), VDD, readcheck.SENSE_ENABLE)["C"] == pytest.approx(0.1, abs=0.002)
    del data["v(xmacro.senc)"]
    with pytest.raises(readcheck.CheckError):
        readcheck.lead_ns(data, lead_checks(), VDD, readcheck.SENSE_ENABLE)

    # the dummy wordline already high at the clock edge never rises in the read
    data = lead_run(rises)
    data["v(xmacro.dwlb)"] = np.full_like(data["time"], VDD)
    with pytest.raises(readcheck.CheckError):
        readcheck.lead_ns(data, lead_checks(), VDD, readcheck.DUMMY_WORDLINE)

    data = lead_run(rises)
    with pytest.raises(readcheck.CheckError):
        readcheck.lead_ns(data, lead_checks("AB"), VDD, readcheck.DUMMY_WORDLINE)


# BITLINE OFFSET AT THE WORDLINE

def offset_run(port_b_mv, port_a_mv):
    """Port B reads at 10 ns and port A at 20 ns, each wordline rising 1 ns after its edge."""
    time = np.arange(0, 30e-9, 5e-12)
    clock = pulse(time, 10.0, 15.0) + pulse(time, 20.0, 25.0)
    bias = 0.58
    data = {"time": time, "v(clk)": clock, "v(xmacro.xbias.vbl)": np.full_like(time, bias),
            "v(xmacro.wlb3)": pulse(time, 11.0, 14.0), "v(xmacro.wla3)": pulse(time, 21.0, 24.0)}

    # port B lines settle from their offset to VBL between 10.5 and 11.5 ns
    settle = np.interp(time, [10.5e-9, 11.5e-9], [1.0, 0.0])
    for column in range(16):
        scale = -1.0 if column == 7 else 0.5
        data[f"v(xmacro.xarray.rblb{column})"] = bias + scale * port_b_mv / 1000 * settle
        data[f"v(xmacro.xarray.bla{column})"] = np.full_like(time, bias)
        data[f"v(xmacro.xarray.blab{column})"] = np.full_like(time, bias)
    data["v(xmacro.xarray.blab9)"] = np.full_like(time, bias - port_a_mv / 1000)
    return data


OFFSET_CHECKS = [weiro_pattern.Check("B", 0x5555, 19.9, 10.0, 3), weiro_pattern.Check("A", 0x5555, 29.9, 20.0, 3)]


def test_offset_taken_as_the_wordline_rises():
    # 40 mV at the clock edge, 19 mV as the wordline crosses mid-supply at 11.025 ns
    assert readcheck.bl_offset_at_wl_mv(offset_run(40, 10), OFFSET_CHECKS, VDD) == pytest.approx(19.0, abs=0.2)


def test_offset_is_worst_of_both_orders():
    assert readcheck.bl_offset_at_wl_mv(offset_run(60, 20), OFFSET_CHECKS, VDD) == pytest.approx(28.5, abs=0.2)
    assert readcheck.bl_offset_at_wl_mv(offset_run(20, 25), OFFSET_CHECKS, VDD) == pytest.approx(25.0, abs=0.2)


def test_offset_refuses_missing_vectors_and_edges():
    for name in ("v(xmacro.xbias.vbl)", "v(xmacro.xarray.blab3)", "v(xmacro.wla3)"):
        data = offset_run(40, 10)
        del data[name]
        with pytest.raises(readcheck.CheckError):
            readcheck.bl_offset_at_wl_mv(data, OFFSET_CHECKS, VDD)
    data = offset_run(40, 10)
    data["v(xmacro.wlb3)"] = np.zeros_like(data["time"])
    with pytest.raises(readcheck.CheckError):
        readcheck.bl_offset_at_wl_mv(data, OFFSET_CHECKS, VDD)


# PATTERN_CHECK ON A MODEL MACRO

def write_raw(path, data):
    names = ["time"] + [name for name in data if name != "time"]
    table = np.column_stack([data[name] for name in names])
    header = ("Title: model macro\nDate: x\nPlotname: Transient Analysis\nFlags: real\n"
              f"No. Variables: {len(names)}\nNo. Points: {len(table)}\nVariables:\n"
              + "".join(f"\t{i}\t{n}\tvoltage\n" for i, n in enumerate(names)) + "Binary:\n")
    path.write_bytes(header.encode() + table.astype("<f8").tobytes())


def model_macro(program):
    """Every read: DWL 0.8 ns, SEN 0.9 ns, row 1.0 ns and data out 3.0 ns after its edge; rblc0 15 mV above VBL."""
    steps = {"clk": [], "xmacro.read": []}
    for edge in program.edges_ns:
        steps["clk"] += [(edge, 1), (edge + 5.0, 0)]
        steps["xmacro.read"] += [(edge + 0.8, 1), (edge + 5.0, 0)]
    for port in weiro_pattern.PORTS:
        for line in (readcheck.DUMMY_WORDLINE[port], readcheck.SENSE_ENABLE[port]):
            steps[line] = []
        for row in range(16):
            steps[readcheck.WORDLINE[port].format(row)] = []
        for bit in range(16):
            steps[f"{port}_dout{bit}".lower()] = []
    for check in weiro_pattern.expected_checks(program):
        if check.address is None:
            continue
        edge = check.edge_ns
        for line, delay in ((readcheck.DUMMY_WORDLINE[check.port], 0.8), (readcheck.SENSE_ENABLE[check.port], 0.9),
                            (readcheck.WORDLINE[check.port].format(check.address), 1.0)):
            steps[line] += [(edge + delay, 1), (edge + 4.0, 0)]
        for bit in range(16):
            steps[f"{check.port}_dout{bit}".lower()].append((edge + 3.0, (check.word >> bit) & 1))

    waveforms = {}
    for name, changes in steps.items():
        points = [(0.0, 0.0)]
        for time, level in changes:
            points += [(time, points[-1][1]), (time + 0.05, level * VDD)]
        waveforms[name] = points
    grid = sorted({0.0, program.stop_ns} | {time for points in waveforms.values() for time, _ in points})
    time = np.array(grid) * 1e-9
    data = {"time": time}
    for name, points in waveforms.items():
        data[f"v({name})"] = np.interp(time, [t * 1e-9 for t, _ in points], [v for _, v in points])
    data["v(xmacro.xbias.vbl)"] = np.full_like(time, 0.58)
    for column in range(16):
        for name in ("bla", "blab", "rblb", "rblc"):
            data[f"v(xmacro.xarray.{name}{column})"] = np.full_like(time, 0.58)
    data["v(xmacro.xarray.rblc0)"] = np.full_like(time, 0.595)
    return data


def run_pattern_check(folder, name):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "pattern_check.py"), name],
                          env=env, capture_output=True, text=True, timeout=120)


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


LEADS = {f"{line}_lead_{port}_ns": lead for line, lead in (("dwl", 0.2), ("sen", 0.1)) for port in "abc"}


PROGRAMS = {"pattern": weiro_pattern.pattern_program, "hazards": weiro_pattern.hazards_program,
            "rwa": weiro_pattern.rwa_program, "wake": weiro_pattern.wake_program}


@pytest.mark.parametrize("name", ["pattern", "hazards", "rwa", "wake"])
def test_pattern_check_prints_every_figure(tmp_path, name):
    program = PROGRAMS[name]()
    write_raw(tmp_path / f"{name}.raw", model_macro(program))
    result = run_pattern_check(tmp_path, name)
    assert result.returncode == 0, result.stderr
    want = {"bit_errors": 0, "access_ns": 3.0, "dout_glitches": 0, "bl_offset_at_wl_mv": 15.0, **LEADS}
    if name == "pattern":
        want["swing_mv"] = 0.0
    got = figures(result.stdout)
    assert set(got) == set(want)
    for figure, value in want.items():
        assert got[figure] == pytest.approx(value, abs=0.002), figure


def test_pattern_check_fails_without_raw_file(tmp_path):
    result = run_pattern_check(tmp_path, "hazards")
    assert result.returncode != 0
    assert "hazards.raw" in result.stderr


@pytest.mark.parametrize("name", ["hazards", "rwa", "wake"])
@pytest.mark.parametrize("missing", ["v(xmacro.xbias.vbl)", "v(xmacro.senc)", "v(b_dout4)"])
def test_pattern_check_fails_on_a_missing_vector(tmp_path, name, missing):
    data = model_macro(PROGRAMS[name]())
    del data[missing]
    write_raw(tmp_path / f"{name}.raw", data)
    result = run_pattern_check(tmp_path, name)
    assert result.returncode != 0
    assert missing[2:-1] in result.stderr.lower()


@pytest.mark.parametrize("name", ["hazards", "rwa", "wake"])
def test_pattern_check_fails_on_a_run_cut_short_before_its_last_cycles(tmp_path, name):
    program = PROGRAMS[name]()
    data = model_macro(program)
    keep = data["time"] < (program.edges_ns[-2] - 1.0) * 1e-9
    write_raw(tmp_path / f"{name}.raw", {vector: values[keep] for vector, values in data.items()})
    result = run_pattern_check(tmp_path, name)
    assert result.returncode != 0 or "bit_errors = 0" not in result.stdout


def test_pattern_check_refuses_an_unknown_program(tmp_path):
    result = run_pattern_check(tmp_path, "standby")
    assert result.returncode != 0
    assert result.stdout == ""
