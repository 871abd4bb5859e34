#!/usr/bin/env python3
"""Static read and write noise margins of weiro_bitcell with series noise sources in its own loop."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

# NOISE SEARCH, LOW AND HIGH IN V
# The write margin may come out negative. Ten steps over 0.4 V read the read margin to 0.4 mV.
SEARCH = {"rnm": (0.05, 0.45, 10), "wnm": (-0.15, 0.45, 11)}
WRITE_END_NS = 10  # a write is judged after its wordline has fallen
SETTLE_NS = {"rnm": 12, "wnm": WRITE_END_NS + 4}
# 50 ps moved no margin by more than 1.5 mV against 10 ps at the five corners (design notes)
STEP_PS = 50

# READ PHASES, AS IN THE MACRO
# The amplifiers and the write driver's restore pairs bring every line to VBL first, the
# amplifiers then take the lines over, and the wordlines rise last.
RESTORE_END_NS = 0.4  # EQ and RSTA fall, RDA rises
SEN_NS = 0.45  # SEN and DWL rise
WORDLINE_NS = 0.6
ROWS = 16
KIT_CELLS = Path(__file__).resolve().parents[1] / "build" / "kit" / "sg13g2_stdcell.spice"


class BenchError(Exception):
    pass


def bitcell_subckt(netlist):
    """The weiro_bitcell subcircuit, renamed, with noise sources between each node and the gates it drives."""
    found = re.search(r"(?ims)^\.subckt\s+weiro_bitcell\s+(.*?)$(.*?)^\.ends\b[^\n]*", netlist)
    if not found:
        raise BenchError("no weiro_bitcell subcircuit in the netlist")
    ports, body = found[1].split(), found[2]
    lines = []
    gates = 0
    for line in body.strip().splitlines():
        fields = line.split()
        if fields and fields[0][0] in "xXmM" and len(fields) > 4 and fields[2] in ("Q", "QB"):
            fields[2] += "N"
            gates += 1
        lines.append(" ".join(fields))
    if gates != 4:
        raise BenchError(f"expected four cross-coupled gates, found {gates}")
    lines += ["vnq QN Q {vnq}", "vnqb QBN QB {vnqb}"]
    return "\n".join([f".subckt weiro_bitcell_noisy {' '.join(ports)}", *lines, ".ends weiro_bitcell_noisy"])


def pulse(name, node, level, start_ns, end_ns=None):
    """Control input as a PWL pulse with 50 ps edges through a kit buffer, to level at start_ns."""
    high = "{vdd}" if level else "0"
    low = "0" if level else "{vdd}"
    points = f"0 {low} {start_ns}n {low} {start_ns + 0.05}n {high}"
    if end_ns is not None:
        points += f" {end_ns}n {high} {end_ns + 0.05}n {low}"
    return f"v{name} {name}_src 0 pwl({points})\nxbuf_{name} {node} {name}_src VDD VSS sg13g2_buf_2\n"


def level(name, node, value):
    """Static control input through a kit buffer."""
    return f"v{name} {name}_src 0 {'{vdd}' if value else '0'}\nxbuf_{name} {node} {name}_src VDD VSS sg13g2_buf_2\n"


def amplifiers(out_wire):
    """weiro_sense with its dummy and latch on BLA, RBLB and RBLC, and the line wires."""
    text = ""
    for line in ("bla", "rblb", "rblc"):
        text += (f"xsa_{line} {line} ref_{line} out_{line} sen eq idle VBN VBP VDD VSS weiro_sense\n"
                 f"xdm_{line} ref_{line} dwl VDD VSS weiro_dummy\n"
                 f"xcw_{line} {line} VSS cparasitic C=8.3f\n")
        if out_wire:
            text += f"xcwo_{line} out_{line} VSS cparasitic C=10f\n"
        text += f"xlatch_{line} outb_{line} out_{line} VDD VSS sg13g2_inv_1\n"
    return text + "xcw_blab blab VSS cparasitic C=8.3f\n"


def surroundings(mode, data):
    """Real periphery around the cell: bias, sense amplifiers with dummies, write driver, wordline drivers."""
    if mode == "rnm":
        return read_surroundings(data)
    text = "xbias en VBN VBP VDD VSS weiro_blbias\n" + level("en", "en", 1)

    text += amplifiers(out_wire=False)
    text += "xidle idle sen eq VDD VSS sg13g2_nor2_1\n"
    text += pulse("sen", "sen", 0, 0.3) + pulse("dwl", "dwl", 0, 0.3) + level("eq", "eq", 0)

    # WRITE DRIVER
    text += "xwd bla blab d wen rda eq VBN VBP VDD VSS weiro_wdrv\n"
    text += level("d", "d", data) + pulse("wen", "wen", 1, 0.3) + pulse("rda", "rda", 0, 0.3)

    # WORDLINE DRIVERS, SELN ACTIVE LOW
    for port in ("a", "b", "c"):
        text += f"xwl_{port} seln_{port} wl{port} VDD VSS weiro_wldrv\n"
        text += pulse(f"seln_{port}", f"seln_{port}", port != "a", 0.5, WRITE_END_NS)
    return text


def read_surroundings(data):
    """The cell in its column, read as the macro reads it: restore phase, then amplifiers, then wordlines."""
    text = "xbias en VBN VBP VDD VSS weiro_blbias\n" + level("en", "en", 1)

    # REST OF THE COLUMN
    # The other cells hold the opposite data, so their leakage pulls the floating BLAB down
    # under a stored 0 on Q and up under a stored 1, toward the cell's weaker side each time.
    for row in range(1, ROWS):
        text += f"xrow{row} bla blab rblb rblc VSS VSS VSS VDD VSS weiro_bitcell\n"

    text += amplifiers(out_wire=True)
    text += "xidle idle rda eq VDD VSS sg13g2_nor2_1\n"

    # PHASES
    text += pulse("eq", "eq", 0, RESTORE_END_NS) + pulse("rsta", "rsta", 0, RESTORE_END_NS)
    text += pulse("rda", "rda", 1, RESTORE_END_NS)
    text += pulse("sen", "sen", 1, SEN_NS) + pulse("dwl", "dwl", 1, SEN_NS)

    # WRITE DRIVER, IDLE
    text += "xwd bla blab d wen rda rsta VBN VBP VDD VSS weiro_wdrv\n"
    text += level("d", "d", data) + level("wen", "wen", 0)

    # WORDLINE DRIVERS, SELN ACTIVE LOW
    for port in ("a", "b", "c"):
        text += f"xwl_{port} seln_{port} wl{port} VDD VSS weiro_wldrv\n" + pulse(f"seln_{port}", f"seln_{port}", 0, WORDLINE_NS)
    return text


def deck(header, netlist, subckt, mode, data, vnq, vnqb):
    old = data if mode == "rnm" else 1 - data
    q, qb = ("{vdd}", "0") if old else ("0", "{vdd}")
    states = [f"v(xcell.Q)={q} v(xcell.QB)={qb}"]
    if mode == "rnm":
        states += [f"v(xrow{row}.Q)={qb} v(xrow{row}.QB)={q}" for row in range(1, ROWS)]
    return "\n".join([
        f"Bitcell {mode} with data {data}",
        f".include {header}",
        f".include {netlist}",
        f".include {KIT_CELLS}",
        subckt,
        f".param vnq = {vnq:.6f}",
        f".param vnqb = {vnqb:.6f}",
        "vdd VDD 0 {vdd}",
        "vss VSS 0 0",
        "xcell bla blab rblb rblc wla wlb wlc VDD VSS weiro_bitcell_noisy",
        surroundings(mode, data),
        *[f".ic {state}" for state in states],
        ".options method=gear reltol=1e-4",
        ".control",
        f"tran {STEP_PS}p {SETTLE_NS[mode]}n",
        "let state = v(xcell.Q)[length(v(xcell.Q)) - 1] - v(xcell.QB)[length(v(xcell.QB)) - 1]",
        "let end_ns = 1e9 * time[length(time) - 1]",
        "echo \"final_state = $&state\"",
        "echo \"end_ns = $&end_ns\"",
        ".endc",
        ".end",
        "",
    ])


def number(log, name):
    found = re.findall(rf"(?m)^{name} = (\S+)\s*$", log)
    if len(found) != 1:
        raise BenchError(f"no {name} in the log")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"garbled {name} in the log") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} is {value}")
    return value


def parse_state(log, end_ns):
    """Sign of Q - QB at the end of the run, or an error if the run failed or stopped early."""
    if re.search(r"(?i)timestep too small|singular matrix|error", log):
        raise BenchError("simulation failed")
    if number(log, "end_ns") < end_ns - 0.01:
        raise BenchError("transient stopped early")
    value = number(log, "final_state")
    if abs(value) < 0.2:
        raise BenchError(f"cell not settled, Q - QB = {value:.3f} V")
    return 1 if value > 0 else 0


def bisect(holds, low, high, steps):
    """Largest noise voltage for which holds(v) is true, holds(low) true and holds(high) false."""
    if not holds(low) or holds(high):
        raise BenchError("noise search range does not bracket the margin")
    for _ in range(steps):
        middle = (low + high) / 2
        if holds(middle):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def margin(run, mode, data):
    """Margin of one data value; run(mode, data, vnq, vnqb) returns the final Q."""
    old = data if mode == "rnm" else 1 - data
    sign = 1 if old == 0 else -1  # positive noise pushes toward the opposite state

    def holds(noise):
        if mode == "wnm":
            noise = -noise  # write margin: noise opposes the write
        final = run(mode, data, sign * noise, -sign * noise)
        return final == old if mode == "rnm" else final != old

    return bisect(holds, *SEARCH[mode])


def ngspice_runner(header, netlist, folder):
    subckt = bitcell_subckt(Path(netlist).read_text())
    count = [0]

    def run(mode, data, vnq, vnqb):
        count[0] += 1
        path = Path(folder) / f"{mode}_{data}_{count[0]:03d}.sp"
        path.write_text(deck(header, netlist, subckt, mode, data, vnq, vnqb))
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        path.with_suffix(".log").write_text(log)
        if result.returncode != 0:
            raise BenchError(f"ngspice exited with {result.returncode} on {path.name}")
        return parse_state(log, SETTLE_NS[mode])

    return run


def main(argv):
    if len(argv) != 2 or argv[1] not in ("rnm", "wnm"):
        print("usage: noise_margin.py rnm|wnm", file=sys.stderr)
        return 2
    mode = argv[1]
    try:
        run = ngspice_runner(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"])
        values = {data: margin(run, mode, data) for data in (0, 1)}
    except (BenchError, KeyError, OSError) as problem:
        print(f"{mode}: {problem}", file=sys.stderr)
        return 1
    for data, value in values.items():
        print(f"{mode}_data{data}_mv = {1000 * value:.1f}")
    print(f"{mode}_mv = {1000 * min(values.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
