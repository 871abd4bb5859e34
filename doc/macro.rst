Macro
=====

The macro joins the array, three row decoders, the bitline bias, the clock phases and the data-out latches. Everything in it is transistors: our own cells, and kit standard cells taken from the kit's cell SPICE.

Cycle
-----

CLK is high for the first half of the 10 ns cycle. The clock buffer drives CLKI, and CLKD is CLKI delayed by a replica chain (two ``sg13g2_dlygate4sd1_1`` and a buffer) that stands for the control logic's clock tree, register, output buffer and first predecoder gate.

.. list-table::
   :header-rows: 1

   * - Phase
     - Logic
     - What is on
   * - restore
     - CLK AND NOT CLKD
     - EQ: sense outputs equalized, port-A bitlines restored to VBL
   * - read
     - CLK AND CLKD
     - reading ports' wordlines, dummy wordlines, SEN, data-out latches transparent
   * - write
     - NOT CLK AND NOT CLKD
     - port A's wordline and write drivers (WEN)

Port A's decoder is enabled in the read phase when A reads and in the write phase when A writes, so a read-modify-write reads the old data first. The replica row of each decoder is enabled in its port's read phase only.

Pins of weiro_macro
-------------------

The control logic sits outside the SPICE macro, so that the pattern can co-simulate the RTL and the power benches can use the synthesized netlist.

.. list-table::
   :header-rows: 1

   * - Pin
     - Function
   * - CLK
     - clock
   * - BIAS_OFF
     - bias and every sense amplifier off (high in standby, and during a reset with STANDBY high)
   * - QA_ADDR[3:0], QA_RE, QA_WE, QA_DIN[15:0]
     - registered port-A address, enables and write data
   * - QB_ADDR[3:0], QB_RE, QC_ADDR[3:0], QC_RE
     - registered port-B and port-C addresses and read enables
   * - A_DOUT[15:0], B_DOUT[15:0], C_DOUT[15:0]
     - data out, held until the port's next read
   * - VDD, VSS
     - supply

BIAS_OFF is active high because the co-simulation bridges hold every output at 0 V in the operating point, and the runs start from a settled bias.

Control logic
-------------

``weiro_ctrl`` registers all inputs at the rising edge. READY rises at the first clock after reset and 128 clocks (``WAKE_CYCLES``) after STANDBY is released, and enables are taken only from that clock on. STANDBY is registered and clears every enable, so the clock may stop high or low in standby. RST_N must stay low for at least 1 us after power-up, and whenever it is asserted in standby or before READY has risen, because the bias may not have settled. The reset test (``benches/logic.sh``) checks that no output is unknown from the reset edge on, that a reset in standby keeps the bias off, and prints the wake count.

Wire loads
----------

Wire loads are kit ``cparasitic`` instances estimated from a bitcell of about 3.5 um by 2.6 um at 0.2 fF/um: 8.3 fF on each bitline (16 cells), 11 fF on each wordline, dummy wordline, enable and latch-gate line (16 columns), and 1 fF on each short reference line.
