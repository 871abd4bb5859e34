#!/usr/bin/env python3
"""Generates doc/img/butterfly_tt.png, the read butterfly of weiro_bitcell with ports A, B and C on."""

import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def open_cell(netlist):
    """weiro_bitcell with Q and QB brought out as ports, so one node can be forced."""
    found = re.search(r"(?ims)^\.subckt\s+weiro_bitcell\s+(.*?)$(.*?)^\.ends\b[^\n]*", netlist)
    if not found:
        raise SystemExit("no weiro_bitcell subcircuit in the netlist")
    return f".subckt weiro_bitcell_open {found[1].strip()} Q QB\n{found[2].strip()}\n.ends weiro_bitcell_open"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    deck = "\n".join([
        "Read butterfly",
        f".include {os.environ['SIGNOFF_HEADER']}",
        open_cell(Path(os.environ["SIGNOFF_NETLIST"]).read_text()),
        "vdd VDD 0 {vdd}",
        "vline line 0 {vdd/2}",
        "vforce force 0 0",
        "* BLAB released during a port-A read, so in DC it sits at QB",
        "xforced_q line qb_a line line VDD VDD VDD VDD 0 force qb_a weiro_bitcell_open",
        "xforced_qb line force line line VDD VDD VDD VDD 0 q_b force weiro_bitcell_open",
        ".control",
        f"dc vforce 0 {os.environ['SIGNOFF_VDD']} 0.005",
        "wrdata curve.txt v(qb_a) v(q_b)",
        "echo \"butterfly_done = 1\"",
        ".endc",
        ".end",
        "",
    ])
    (folder / "butterfly.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "butterfly.sp"], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or "butterfly_done = 1" not in result.stdout:
        print(result.stdout + result.stderr, file=sys.stderr)
        return 1
    points = [tuple(map(float, line.split())) for line in (folder / "curve.txt").read_text().splitlines() if line.strip()]
    if len(points) < 100 or any(len(point) != 4 for point in points):
        print("butterfly: garbled curve data", file=sys.stderr)
        return 1
    forced = [point[0] for point in points]
    qb_of_q = [point[1] for point in points]
    q_of_qb = [point[3] for point in points]

    # PLOT
    figure, axes = plt.subplots(figsize=(3.6, 3.6), dpi=100)
    axes.plot(forced, qb_of_q, color="tab:blue", label="QB(Q), port C")
    axes.plot(q_of_qb, forced, color="tab:red", label="Q(QB), ports A and B")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_title("Read, ports A, B, C on, tt", fontsize=9)
    axes.legend(fontsize=7)
    axes.set_aspect("equal")
    figure.tight_layout()
    figure.savefig(ROOT / "doc/img/butterfly_tt.png")
    print("butterfly_done = 1")
    return 0


if __name__ == "__main__":
    sys.exit(main())
