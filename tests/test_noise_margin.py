import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import noise_margin  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_noise_sources_sit_in_the_cross_coupling():
    subckt = noise_margin.bitcell_subckt((CASES / "nm_netlist.spice").read_text())
    lines = subckt.splitlines()
    assert lines[0] == ".subckt weiro_bitcell_noisy BLA BLAB RBLB RBLC WLA WLB WLC VDD VSS"
    assert "XMPU Q QBN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1" in lines
    assert "XMPDB QB QN VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1" in lines
    assert "XMAA BLA WLA Q VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1" in lines
    assert "vnq QN Q {vnq}" in lines and "vnqb QBN QB {vnqb}" in lines


def test_missing_or_garbled_cell_fails():
    with pytest.raises(noise_margin.BenchError):
        noise_margin.bitcell_subckt("* nothing here\n")
    garbled = (CASES / "nm_netlist.spice").read_text().replace("Q QB VDD VDD", "Q X VDD VDD")
    with pytest.raises(noise_margin.BenchError):
        noise_margin.bitcell_subckt(garbled)


def test_state_from_log():
    assert noise_margin.parse_state((CASES / "nm_log_held.txt").read_text(), 12) == 1
    assert noise_margin.parse_state("final_state = -0.9\nend_ns = 14\n", 14) == 0


@pytest.mark.parametrize("log", [
    (CASES / "nm_log_abort.txt").read_text(),
    (CASES / "nm_log_short.txt").read_text(),
    "final_state = 0.05\nend_ns = 12\n",
    "final_state = nan\nend_ns = 12\n",
    "final_state = 1.05e\nend_ns = 12\n",
    "final_state = 1.05\n",
    "no result\n",
])
def test_failed_or_unsettled_run_fails(log):
    with pytest.raises(noise_margin.BenchError):
        noise_margin.parse_state(log, 12)


def cell_model(read_margins, write_margins):
    """Stands in for ngspice: flips when the noise pushing toward the other state passes the margin."""
    def run(mode, data, vnq, vnqb):
        old = data if mode == "rnm" else 1 - data
        push = vnq if old == 0 else -vnq  # positive pushes toward the other state
        if mode == "rnm":
            return old if push < read_margins[data] else 1 - old
        return 1 - old if -push < write_margins[data] else old
    return run


@pytest.mark.parametrize("margins", [(0.150, 0.230), (0.230, 0.150)])
def test_read_search_finds_each_margin(margins):
    run = cell_model(margins, (0.2, 0.2))
    found = [noise_margin.margin(run, "rnm", data) for data in (0, 1)]
    assert found == pytest.approx(list(margins), abs=0.001)


@pytest.mark.parametrize("margins", [(0.120, -0.050), (-0.050, 0.120)])
def test_write_search_finds_each_margin_even_negative(margins):
    run = cell_model((0.2, 0.2), margins)
    found = [noise_margin.margin(run, "wnm", data) for data in (0, 1)]
    assert found == pytest.approx(list(margins), abs=0.001)


def test_search_out_of_range_fails():
    run = cell_model((0.9, 0.9), (0.2, 0.2))
    with pytest.raises(noise_margin.BenchError):
        noise_margin.margin(run, "rnm", 0)


def test_worse_value_printed(monkeypatch, capsys):
    monkeypatch.setattr(noise_margin, "ngspice_runner", lambda *folders: cell_model((0.210, 0.180), (0.2, 0.2)))
    monkeypatch.setenv("SIGNOFF_HEADER", "h")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n")
    monkeypatch.setenv("SIGNOFF_DIR", ".")
    assert noise_margin.main(["noise_margin.py", "rnm"]) == 0
    out = capsys.readouterr().out
    printed = dict(line.split(" = ") for line in out.splitlines())
    assert float(printed["rnm_mv"]) == pytest.approx(180.0, abs=0.5)
    assert float(printed["rnm_data0_mv"]) == pytest.approx(210.0, abs=0.5)
    assert noise_margin.main(["noise_margin.py", "xyz"]) != 0


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert noise_margin.main(["noise_margin.py", "wnm"]) == 1


def test_failed_run_or_open_search_exits_non_zero(monkeypatch, capsys):
    def broken(*folders):
        def run(*arguments):
            raise noise_margin.BenchError("simulation failed")
        return run

    monkeypatch.setenv("SIGNOFF_HEADER", "h")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n")
    monkeypatch.setenv("SIGNOFF_DIR", ".")
    monkeypatch.setattr(noise_margin, "ngspice_runner", broken)
    assert noise_margin.main(["noise_margin.py", "rnm"]) != 0
    monkeypatch.setattr(noise_margin, "ngspice_runner", lambda *folders: cell_model((0.9, 0.2), (0.2, 0.2)))
    assert noise_margin.main(["noise_margin.py", "rnm"]) != 0
    assert "rnm_mv" not in capsys.readouterr().out


def phase_edges(deck):
    """Time of the first edge of each PWL control source in a deck, in ns."""
    edges = {}
    for name, points in re.findall(r"(?m)^v(\w+) \w+ 0 pwl\(([^)]*)\)", deck):
        values = points.split()
        edges[name] = float(values[2].rstrip("n"))
    return edges


@pytest.mark.parametrize("data", [0, 1])
def test_read_follows_the_macro_cycle(data):
    subckt = noise_margin.bitcell_subckt((CASES / "nm_netlist.spice").read_text())
    deck = noise_margin.deck("h", "n", subckt, "rnm", data, 0.1, -0.1)
    edges = phase_edges(deck)
    assert edges["eq"] == edges["rsta"] == edges["rda"]
    assert edges["rda"] < edges["sen"] == edges["dwl"] < edges["seln_a"]
    assert edges["seln_a"] == edges["seln_b"] == edges["seln_c"]
    assert "pwl(0 {vdd}" in deck.split("veq ")[1].splitlines()[0]  # restore phase first
    assert "pwl(0 0" in deck.split("vsen ")[1].splitlines()[0]
    rows = re.findall(r"(?m)^xrow\d+ bla blab rblb rblc VSS VSS VSS VDD VSS weiro_bitcell$", deck)
    assert len(rows) == noise_margin.ROWS - 1
    stored = "0" if data else "{vdd}"
    assert f".ic v(xrow15.Q)={stored}" in deck
