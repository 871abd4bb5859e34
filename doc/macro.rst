Macro
=====

The macro joins the array, three row decoders, the bitline bias, the clock phases and the data-out latches. Everything in it is transistors: our own cells, and kit standard cells taken from the kit's cell SPICE.

Cycle
-----

CLK is high for the first half of the 10 ns cycle. The clock buffer drives CLKI, and CLKD is CLKI delayed by a replica chain of kit delay cells that stands for the control logic's clock tree, register, output buffer and first predecoder gate.

.. list-table::
   :header-rows: 1

   * - Phase
     - Logic
     - What is on
   * - restore
     - CLK AND NOT CLKD
     - EQA, EQB, EQC: amplifier gain nodes tied to their reference twins, OUT equalized; RSTA: write drivers' restore pairs
   * - read, port X
     - CLK AND CLKD AND X_RE AND NOT DONEX
     - the port's wordline, dummy wordline and SEN; its data-out latch from the latch tap on
   * - write pulse
     - NOT CLK AND NOT CLKD AND A_WE, for the write delay
     - port A's wordline and write drivers (WEN)
   * - write tail
     - NOT CLK AND NOT CLKD AND A_WE, after the write delay
     - RSTA: both port-A bitlines of every column restored to VBL

Each port's read phase ends on its own. Its replica row's SEN runs through two taps of kit delay cells. The first tap opens the port's data-out latches (GATEX = RENX AND TAPX), so a latch never passes an equalized or parked OUT. The second tap clocks a ``sg13g2_dfrbp_1`` whose reset is CLKI, so DONEX holds the read phase off until CLK falls. The latches close one gate after the read enable falls, ahead of the decoder's wordlines, dummy wordline and SEN.

The write pulse lasts for four ``sg13g2_dlygate4sd3_1`` cells after the write phase starts (1.29 ns at tt, ``write``, schematic). The rest of the write phase restores BLA and BLAB, so a port-A read of the opposite data in the next cycle starts from held bitlines.

Port A's decoder is enabled in the read phase when A reads and in the write pulse when A writes, so a read-modify-write reads the old data first. Its replica row is enabled through an ``or2_2`` identical to the one that forms the real rows' enable, so the dummy wordline does not lead the row.

IDLEX, which parks OUT at VSS, is NOR(RENX, EQX, GATEX). The read enable stands in for SEN because it rises about 0.25 ns earlier. EQ falls 0.08 ns before the read enable rises (tt, schematic), a gap that the NOR3 does not pass, so the amplifiers stay out of park from the restore phase into the read phase.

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

``weiro_ctrl`` registers all inputs at the rising edge. READY rises at the first clock after reset and 128 clocks (``WAKE_CYCLES``) after STANDBY is released, and enables are taken only from that clock on. STANDBY is registered and clears every enable, so the clock may stop high or low in standby. RST_N must stay low for at least 1 us after power-up, and whenever it is asserted in standby or before READY has risen, because the bias may not have settled. The logic keeps the bias off while RST_N is low and STANDBY is high, so the bias starts only when STANDBY falls. In a reset held in standby, STANDBY must therefore fall within the first 50 ns of the reset (as in the hazards bench, which leaves the bias 965 ns before the first read). The reset test (``benches/logic.sh``) checks that no output is unknown from the reset edge on, that a reset in standby keeps the bias off, and prints the wake count.

Wire loads
----------

Wire loads are kit ``cparasitic`` instances estimated from a bitcell of about 3.5 um by 2.6 um at 0.2 fF/um: 8.3 fF on each bitline (16 cells), 11 fF on each wordline, dummy wordline, enable and latch-gate line (16 columns), and 1 fF on each short reference line.

Netlist order
-------------

``weiro_array`` takes VDD and VSS as its first two pins. ngspice 45 renames a node spelt like a deck parameter (``vdd``) into a new, unconnected node once it stands beyond about the 99th node of an instance line, and the array has 125 pins. ``tests/test_instance_lines.py`` checks every instance line of our netlists and benches for a parameter-named node past the 90th.

Whole-macro runs
----------------

The ``pattern``, ``hazards``, ``power`` and ``standby`` benches simulate the whole macro, about 5,800 transistors. The pattern bench uses trapezoidal integration, ``reltol=1e-3``, KLU and a 100 ps largest step, and sets ``xtrtol`` to 7 because the co-simulation bridges would otherwise lower ``trtol`` to 1 for the whole circuit.

.. list-table::
   :header-rows: 1

   * - Run
     - Time on one thread
     - Conditions
   * - pattern, tt
     - 34 min (2,034 s of CPU, about 270 s of it in the operating point)
     - the bench before the IDLE input and the new SEN driver, with ``rusage``, 26,856 Newton iterations over 4,836 time points, five to eleven runs sharing the machine
   * - pattern, tt
     - 38 min (wall time)
     - the present design, seven runs sharing the machine
   * - pattern, ss_cold
     - 35 min (wall time)
     - the present design, seven runs sharing the machine
   * - hazards, ss_cold
     - 18 min (wall time)
     - the present design, seven runs sharing the machine
   * - power, tt
     - 24 min (wall time)
     - the present design, seven runs sharing the machine

The plan allows 20 minutes for the pattern at any corner, and the bench does not meet it. Evaluating the 5,800 PSP devices takes about 90% of the time, about 70 ms a Newton iteration, so the run time is set by the number of iterations. We measured the following variants at tt on the whole macro, all reading every bit:

- A looser ``abstol`` (1e-10) and ``vntol`` (1e-5): 26,304 iterations, the same figures.
- A 200 ps largest step: 24,944 iterations, access 29 ps earlier and swing 10 mV higher.
- Both, with ``chgtol`` at 1e-13: 17,303 iterations (1,414 s of CPU), but access 200 ps earlier on every bit, so this was not taken.
- Source stepping for the operating point: 109 s against about 270 s, with the same figures. It failed the operating point at ss_cold and in the power bench once the bias had its slew boosts, so the benches keep gmin stepping.

A one-column slice of the macro (the pattern's stimulus for 120 ns, tt) compared the step settings against a 20 ps largest step. With ``trtol`` at 7 and a 100 ps step the data-out edges come 110 to 145 ps late on every read and the read bitline swing reads 9 to 14 mV low, because the slow internal edges of the CLKD replica and of SEN are integrated too coarsely. With ``trtol`` at 1 the same step agrees within 4 ps and 2 mV, but it needs 1.9 times the iterations, which would put the pattern near an hour. So the committed bench is pessimistic on access time by about 0.12 ns and optimistic on bitline swing by about 10 mV. This is written next to each figure that it affects.

