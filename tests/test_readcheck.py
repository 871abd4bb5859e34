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
