import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from netlist_spice import NetlistError, convert  # noqa: E402

KIT = """.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
"""

NETLIST = """module top(clk, rst_n, \\d[0] , q);
  input clk;
  input rst_n;
  input \\d[0] ;
  output q;
  wire _1_;
  sg13g2_inv_1 _2_ (
    .A(\\d[0] ),
    .Y(_1_)
  );
  sg13g2_dfrbpq_1 _3_ (
    .RESET_B(rst_n),
    .D(_1_),
    .Q(q),
    .CLK(clk)
  );
endmodule
"""


def test_pins_follow_the_kit_order_not_the_netlist_order():
    lines = convert(NETLIST, KIT).splitlines()
    assert lines[0] == ".subckt top clk rst_n d_0 q VDD VSS"
    assert lines[1] == "x0 _1_ d_0 VDD VSS sg13g2_inv_1"
    assert lines[2] == "x1 q clk _1_ rst_n VDD VSS sg13g2_dfrbpq_1"


def test_unconnected_pin_fails():
    with pytest.raises(NetlistError):
        convert(NETLIST.replace("    .CLK(clk)\n", "").replace(".Q(q),", ".Q(q)"), KIT)


def test_unknown_cell_and_assign_fail():
    with pytest.raises(NetlistError):
        convert(NETLIST.replace("sg13g2_inv_1", "sg13g2_inv_9"), KIT)
    with pytest.raises(NetlistError):
        convert(NETLIST.replace("endmodule", "  assign q = clk;\nendmodule"), KIT)
