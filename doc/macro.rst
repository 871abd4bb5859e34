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
     - EQX for each port that reads: amplifier gain nodes tied to their reference twins, OUT equalized; RSTA: write drivers' restore pairs
   * - read, port X
     - CLK AND CLKD AND X_RE AND NOT DONEX
     - the port's wordline, dummy wordline and SEN; its data-out latch from the latch tap on
   * - write pulse
     - NOT CLK AND NOT CLKD AND A_WE, for the write delay
     - port A's wordline and write drivers (WEN)
   * - write tail
     - NOT CLK AND NOT CLKD AND A_WE, after the write delay
     - RSTA: both port-A bitlines of every column restored to VBL

Each port's read phase ends on its own. Its replica row's SEN runs through two taps of kit delay cells. The first tap opens the port's data-out latches (GATEX = RENX AND TAPX), so a latch never passes an equalized or parked OUT. The second tap, one ``sg13g2_dlygate4sd3_1`` later, clocks a ``sg13g2_dfrbp_1`` whose reset is CLKI, so DONEX holds the read phase off until CLK falls. The latches close one gate after the read enable falls, ahead of the decoder's wordlines, dummy wordline and SEN.

The write pulse lasts for four ``sg13g2_dlygate4sd3_1`` cells after the write phase starts (1.29 ns at tt, ``write``, schematic). The rest of the write phase restores BLA and BLAB, so a port-A read of the opposite data in the next cycle starts from held bitlines.

Port A's decoder is enabled in the read phase when A reads and in the write pulse when A writes, so a read-modify-write reads the old data first. Its replica row is enabled through an ``or2_2`` identical to the one that forms the real rows' enable, so the dummy wordline does not lead the row.

A port's amplifiers wake only when the port reads. EQX is the restore phase AND the port's registered read enable, which still holds the previous cycle's value until the new one arrives (0.94 ns after CLK at ss_cold, clkd, schematic). A port that reads in consecutive cycles therefore restores from the clock edge, one that starts to read after an idle cycle restores from its enable on, and a port that does not read stays parked. The write drivers' RSTA is not gated, because BLAB must be restored after any port-A read or write.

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
     - data out, held until the port's next read; every bench loads each pin with 20 fF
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

The ``pattern``, ``hazards``, ``power`` and ``standby`` benches simulate the whole macro, about 5,900 transistors. Each integrates trapezoidally with ``reltol=1e-3`` and KLU, and sets ``xtrtol`` because the co-simulation bridges would otherwise lower ``trtol`` to 1 for the whole circuit. A ``.nodeset`` puts VBN, VBP and VBL near their settled levels for the operating point.

Step and truncation tolerance were chosen on the whole macro at ss_cold. We ran the first 80 ns of the hazards stimulus (reset, a write, reads on all three ports, a read-modify-write, a read of one word on every port and three repeated reads) with the present periphery and the committed amplifier, and compared the worst access and the worst bitline swing of its 17 reads with a reference run at a 20 ps step and ``xtrtol=1``. The aim is access within 2% and swing within 2 mV of the reference.

.. list-table::
   :header-rows: 1

   * - Largest step
     - ``xtrtol``
     - Access (ns)
     - Swing (mV)
     - Time points
     - Newton iterations
     - Wall time
   * - 20 ps
     - 1
     - 4.603 (reference)
     - 139.64 (reference)
     - 4,201
     - not recorded
     - 10.7 min
   * - 100 ps
     - 7
     - 4.763 (+3.5%)
     - 136.38 (-3.3)
     - 1,059
     - not recorded
     - 5.6 min
   * - 50 ps
     - 7
     - 4.661 (+1.3%)
     - 137.58 (-2.1)
     - 1,739
     - not recorded
     - 6.0 min
   * - 100 ps
     - 3
     - 4.659 (+1.2%)
     - 137.47 (-2.2)
     - 1,442
     - 8,664
     - 7.4 min
   * - 50 ps
     - 3
     - 4.641 (+0.8%)
     - 138.04 (-1.6)
     - 1,868
     - 8,620
     - 7.4 min
   * - 100 ps
     - 2
     - 4.616 (+0.3%)
     - 138.81 (-0.8)
     - 1,766
     - 10,216
     - 8.4 min
   * - 100 ps
     - 1
     - 4.608 (+0.1%)
     - 139.39 (-0.3)
     - 2,432
     - not recorded
     - 9.5 min
   * - 2 ns, 50 ps print step
     - 2
     - 4.668 (+1.4%)
     - 138.28 (-1.4)
     - 1,626
     - 9,702
     - 8.4 min
   * - 2 ns, 50 ps print step
     - 3
     - 4.716 (+2.5%)
     - 138.07 (-1.6)
     - 1,323
     - 8,398
     - 7.4 min

Wall times were taken on a shared machine with five to nine runs at once and include the operating point, so the iteration count is the better measure of cost. The former setting (100 ps, ``xtrtol=7``) reads access 0.16 ns late and swing 3.3 mV low. The pattern and power benches now run at a 50 ps step with ``xtrtol=3`` (``trtol=3`` in the power bench, which has no bridge), the cheapest setting inside both bounds. The hazards and standby benches keep a 2 ns step limit for their 1 us quiet stretch in standby and run at ``xtrtol=2`` (``trtol=2`` in the standby bench), which is inside both bounds. The hazards bench used gear integration before and now integrates trapezoidally, as the study did. The power and standby settings were carried over without a study of their own.

The study's 17 reads all came back right, and its access of 4.60 ns against the first circuit's 5.25 ns on a similar three-port read comes from the strong enables and the matched replica row. Its 73 data-out glitches come from the committed amplifier, which starts every read from railed gain nodes.

Run times in the clean-clone CI run of 2a8bb91, eight cores shared by eight runs at a time, with one more ngspice run outside CI on the machine throughout (wall time of each simulation, operating point included, and its start from the beginning of the sign-off):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
     - Start
   * - pattern (350 ns)
     - 37.1 min
     - 32.7 min
     - 39.8 min
     - 35.5 min
     - 32.2 min
     - 0 min
   * - power (80 ns)
     - 19.1 min
     - not run
     - not run
     - not run
     - not run
     - 50 min
   * - standby (200 ns)
     - not run
     - not run
     - 10.0 min
     - not run
     - not run
     - 50 min
   * - hazards (80 ns)
     - 14.9 min
     - 14.4 min
     - 14.3 min
     - not run
     - not run
     - 52 min
   * - rwa (110 ns)
     - 18.4 min
     - 18.3 min
     - 18.0 min
     - not run
     - not run
     - 52 min
   * - wake (1,175 ns)
     - 14.8 min
     - 14.1 min
     - 13.1 min
     - not run
     - not run
     - 60 to 66 min
   * - biasload (50 ns)
     - 5.6 min
     - 5.6 min
     - 5.3 min
     - not run
     - not run
     - 67 to 70 min

The whole of CI took 80.7 minutes (4,842 s), against 89 minutes on b2ac78e. The pattern at five corners and the 90 mismatch samples of ``offset`` (about 75 s each under load, 38 minutes on three cores) fill the first round, the noise-margin benches at their 50 ps step follow in 13 minutes, and the own whole-macro runs start about 52 minutes in. The former hazards program, which ran 28 to 30 minutes as one run, now runs as three benches of 13 to 18 minutes. The last of them, ``wake`` at ff_hot, ended 79 minutes in, because the nine runs of the three benches, power and standby need eleven cores for their first 10 minutes. The own rows now queue the longest bench (``rwa``) first. The plan allows 20 minutes for the pattern and the specification aims CI at 30 minutes, and neither is met. The offset samples are the next share to shorten: each solves a 5 ns transient of two 16-cell columns and four amplifiers and three DC sweeps of the whole deck. The clean-clone CI run of 074abcc took 79.2 minutes (4,749 s) with nothing else on the machine. There the ``rnm`` bench, which now reads the cell in its 16-cell column after a restore phase, ran from 43 to 52 minutes and ``wnm`` from 51 to 58 minutes, and the last run (``hazards``) ended 79 minutes in (file times in the run folders).

Standby current
---------------

In standby (BIAS_OFF high, clock stopped high, every port idle) every block parks its nodes at the rails, so the macro draws leakage only. With EN low the bias generator holds:

- VBN at VSS and VBP at VDD, so the amplifiers' common-gate devices and holds and the write drivers' restore followers are off, and the reservoir's MOS capacitors have no voltage across their oxide.
- VBL at VDD, through its own PMOS, with the divider switch at the foot. The VBP pair, its n-well (TP) and its replica node (SP) are at VDD, so no PMOS of that amplifier conducts and no junction is forward biased.
- The VBN amplifier's loads, replica drain diode and boost sensor on a PMOS header that is off, with the header node and AP, TN, RDN and SN at VSS.
- The VBP amplifier's loads on an NMOS foot that is off, with the foot node and AN at VDD.
- Both slew boosts off, with XN and BP1 at VSS and XP and BN1 at VDD.

The header and foot are there because long-channel NMOS devices leak more per micrometre than minimum-length ones in this kit (about 15 nA/um at 1 um and 2.6 nA/um at 0.13 um, at ff_hot with the full supply across them). Without them the VBN pair, the VBP loads and the replica together leaked 0.8 uA at ff_hot, with every node at a rail. Now only minimum-length switches carry the supply. The header and foot drop 2.5 mV and 0.5 mV at tt, which moves the replica levels by less than 0.2 mV.

The ``standby`` bench, which CI runs for the standby stretch row, feeds the whole macro and control logic from one VDD source. A second deck, ``standby_split``, gives each block its own zero-volt branch from the one VDD source and is run outside CI, because its transient took several times as long as the single-supply deck's (tt, 60 ns, the same netlists, scratch runs) and did not finish within the sign-off's 35 minutes on a loaded machine. The bias alone has its own short bench, ``biasoff``, with the row ``bias_off_ua``: the bias and reservoir on their own branch, disabled through the macro's inverter on BIAS_OFF and measured 340 ns after entry. The split deck is written by ``scripts/standby_deck.py`` from the column, array, macro and control-logic netlists, which keep their single VDD. The script renames each instance's supply node by block and fails on an instance that no block claims, so the deck must be regenerated whenever one of those netlists changes (a test compares the two). The deck prints the total as seen from VDD beside the split, and the sum of the split against it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Block
   * - ``istby_ua``
     - whole macro and control logic, from VDD
   * - ``bias_off_ua``
     - bias generator and reservoir
   * - ``cells_ua``
     - 256 bitcells
   * - ``sense_ua``
     - 48 amplifiers and 48 dummies
   * - ``wdrv_ua``
     - 16 write drivers
   * - ``periphery_ua``
     - decoders, phase logic and the other top-level cells
   * - ``latch_ua``
     - 48 data-out latches and their output gates
   * - ``logic_ua``
     - ``weiro_ctrl`` as kit transistors, with its clock tree and output buffers
   * - ``split_sum_ua``, ``split_gap_pct``
     - sum of the blocks and its difference from ``istby_ua``

On the schematic the bias generator and reservoir draw 0.30 uA in standby at ff_hot and 0.012 uA at tt, against 91.7 uA and 64.8 uA when enabled (a transient of the bias and reservoir alone with EN falling through a kit buffer, scratch deck). The figure is the same to 0.1% whether it is averaged from 140 to 170 ns or from 340 to 370 ns after standby entry. VBL is parked by its own PMOS because through RD1 alone it had not settled after 370 ns and sat 12 mV below VDD on the gate leakage of the VBN pair, and the bias then drew 0.52 uA at 170 ns.
