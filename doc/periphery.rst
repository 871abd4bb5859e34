Row decoder, wordline driver and write driver
=============================================

Each port has one row decoder (``weiro_decoder``) that turns a 4-bit address and the
port's wordline phase into one of 16 wordlines. Port A also has one write driver
(``weiro_wdrv``) per column, which pulls one port-A bitline to VSS in the write phase and
brings BLAB back to VBL in the restore phase. All three blocks are sg13_lv transistors.

Wordline driver
---------------

``weiro_wldrv`` is an inverter, WL = NOT SELN, with a 2.0/0.13 um PMOS in two fingers and a
1.0/0.13 um NMOS. The rising edge starts the access, so only the PMOS is sized for speed.
Its load is a port-A row, which is the heaviest: 32 access gates of 0.3/0.13 um and 11 fF
of wire. The same cell drives the dummy wordlines and the sense enables. The macro holds
51 of them, so it stays at two devices.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - SELN
     - in
     - row select, active low, from the row NAND2
   * - WL
     - out
     - wordline
   * - VDD, VSS
     - supply
     -

Row decoder
-----------

The decoder is hand-written SPICE in ``spice/weiro_decoder.spice``. The address
complements are made inside by four inverters. Two 2-to-4 predecoders (A3 A2 and A1 A0)
each use four NAND3 gates with EN as the third input, followed by an inverter that drives
the predecode line. EN sits at the top of the NAND3 stack because it arrives last and
times every row. Each of the 16 rows is a NAND2 of one line from each predecoder driving a
``weiro_wldrv``. Since both predecoders are gated by EN, no wordline can rise outside the
port's wordline phase, whatever the address does.

Row k is selected by A3..A0 = k, with A3 A2 choosing the group of four rows.

The replica row tracks a real row. It is a NAND3 with REN and two inputs tied high, the
same line inverter and line wire, and a NAND2 with one input tied high. The replica
predecode line carries the gates of three more NAND2 inputs, and REN carries the gates of
the seven other NAND3 inputs that EN drives, so REN and EN see the same load and the
same slope from equal drivers. The replica NAND2 drives a ``weiro_wldrv`` for DWL.

SEN is REN OR the replica row. A NOR2 of REN and the inverted replica select drives a
24/12 um inverter for the gates of 16 amplifiers, so SEN rises two gates after REN, ahead
of every wordline, and falls only after the replica row has fallen. SEN used to come from
a row's driver on the replica NAND2. Its load is about ten times a row's, so it rose in
about 0.75 ns and lagged the wordline, and in the macro a stored 0 pulled a read bitline
about 0.2 V down before the amplifier took the cell current (one-column slice of the
pattern, tt).

The wire loads are kit ``cparasitic`` instances inside the decoder: 11 fF on every
wordline, on DWL and on SEN, and 8.3 fF on every predecode line (16 rows of 2.6 um at
0.2 fF/um). The gates of the cells, dummies and sense amplifiers belong to the array and
are not in this file.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - A3, A2, A1, A0
     - in
     - row address, from kit buffers
   * - EN
     - in
     - the port's wordline phase
   * - REN
     - in
     - the port's read phase, fires the replica row
   * - WL0 ... WL15
     - out
     - wordlines
   * - DWL
     - out
     - dummy wordline, 16 dummies
   * - SEN
     - out
     - sense enable, 16 sense amplifiers
   * - VDD, VSS
     - supply
     -

The decoder has 160 transistors of its own and 17 wordline drivers, 194 in all.

Write driver
------------

``weiro_wdrv`` has four functions, each in its own group of devices.

- Write (WEN high, a self-timed pulse of 1.29 ns at tt and 1.59 ns at ss_cold (write, schematic) from the write phase's start). Two NMOS stacks pull BLA to VSS for D = 0 and BLAB to VSS for D = 1.
  Each has a 4.0/0.13 um device on WEN next to the bitline, because D settles first, and
  a 2.0/0.13 um device on the data. A small inverter makes the data complement.
- Hold. A push-pull pair on VBN and VBP (0.15/2 um each, the same devices as the sense
  amplifier's hold) keeps BLAB near VBL with well under 1 uA. The pair's sources meet at
  their own node, and a PMOS switch gated by RDA connects that node to BLAB. While RDA is
  high the switch is off and BLAB floats, while the pair keeps its node near VBL.
- Restore (the EQ pin high, driven by the macro's RSTA line in the write tail after the
  pulse and in the restore phase). Each line has its own follower pair on VBN and VBP. The
  BLA pair copies the bias replica (16/0.2 um in four fingers), and the BLAB pair is half
  of it, because BLAB is not read. A PMOS switch on EQB feeds the NMOS followers' drains
  through PMOS diodes, and an NMOS switch on EQ takes the PMOS followers' drains to VSS
  through NMOS diodes. The diodes copy the sense amplifier's loads at the pair's current,
  so every follower's drain sits where the amplifier's and the replica's do, and both
  lines come to rest at VBL.
- Standby. With VBN at VSS and VBP at VDD every pair is off and BLAB floats.

BLA is held by the port-A sense amplifier while it reads.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - BLA, BLAB
     - inout
     - port-A bitline pair
   * - D
     - in
     - write data, from a kit buffer
   * - WEN
     - in
     - write phase of a writing port A, from a kit buffer
   * - RDA
     - in
     - port-A read phase, BLAB floats
   * - EQ
     - in
     - restore, from RSTA (write tail of a writing port A, and the restore phase)
   * - VBN, VBP
     - in
     - from ``weiro_blbias``
   * - VDD, VSS
     - supply
     -

After a write, one line of the pair is at VSS and the other near VBL when the write tail
starts. Each pair brings its own line back, so BLA and BLAB never share charge. A tie
between them (an NMOS on EQ) was used before. Near mid-supply at ss_cold its overdrive is
a few tens of millivolts, so BLA still ended the write tail about 100 mV low (write, ss_cold, schematic), and after
every port-A read, which leaves the floating BLAB discharged, the tie pulled BLA down by
about 100 mV in the restore phase. The two pairs' drains must not be shared either. In a
write the followers then conduct in reverse through the common floating drain, BLA
follows BLAB down, and a written 1 took 2.3 ns to flip at ss_cold (write, schematic).

The driver has 20 transistors.

The write stacks are sized by the write margin when a 0 is written, which is set in the
first nanosecond of the write phase. When BLA falls, the idle amplifier's MNB pulls DN
down with it. MPO then turns on and shares the charge of SP, which sits near VDD while the
amplifier is idle, with OUT. OUT rose to about 1.05 V, so the clamp MCL fed BLA from VDD
through MNB and held it at 0.26 V at 1 ns and above 0.1 V for 2.5 ns (sf_cold, a trial of
the wnm circuit at a write noise of 62.5 mV, schematic). The cell settled halfway and the
write failed. The larger SP of the resized amplifier (wider MSP and PMOS loads) is what
made this worse. With the earlier amplifier OUT peaked at 0.58 V and the write margin at
sf_cold was 131 mV, against 58 mV with the resized one, while the BLA-BLAB tie of that time changed
nothing. A 0.5/0.13 um park device alone keeps OUT low and gives 111 mV in the same
trial, and the 4.0/2.0 um stacks bring the margin to 167.7 mV (wnm, sf_cold, schematic).

Write bench and write margin at the two corners missing from the results table
(schematic, runs of b8ece81, with the write driver and amplifier of that commit):

.. list-table::
   :header-rows: 1

   * - Figure
     - sf_cold
     - fs_hot
   * - write, write_flip_ns
     - 0.396 ns
     - 0.347 ns
   * - write, restore_mv
     - 5.4 mV
     - 7.0 mV
   * - wnm, wnm_mv
     - 195.6 mV
     - 187.9 mV

Bitline bias restart
--------------------

The macro places about 35 pF of MOS capacitance on each of VBN and VBP to absorb the gate
charge of the common-gate and restore devices. In standby ``weiro_blbias`` pulls VBN to
VSS and VBP to VDD, so this reservoir is discharged. On its own, the VBN amplifier can
source only one reference current and the VBP amplifier can sink two. At ss_cold the VBP
tail also falls into triode during the slew, because the pair's source then sits within
about 40 mV of VDD. The lines took 3.7 us to settle after standby release (startup bench
with the reservoir added, ss_cold, schematic). In the hazards bench at ss_cold, VBN had
reached only 0.52 V of its 1.00 V and VBP 0.43 V of its 0.07 V when the first read came,
965 ns after STANDBY fell, and the held read bitlines collapsed to about 0.1 V during
that read.

Each amplifier therefore has a slew boost that only acts far from balance:

- VBN. A quarter-size copy of the load on the VBL side of the pair is compared with a
  current sink of 3/16 of the reference. While the VBL side carries more than 3/4 of
  the tail, an inverter turns on a PMOS switch that connects a 12x mirror of the
  reference to VBN.
- VBP. The tail current cannot serve as a threshold here, because it is set by the
  headroom at ss_cold. One finger of each pair device is copied, and a 1/3 NMOS mirror
  of the VBL-side copy is compared with the SP-side copy. While the VBL side carries more
  than 3/4 of the tail, an NMOS switch connects a 12x mirror of the reference to VBP.
- Standby. Both sensor nodes are pulled to VSS and both boost mirrors are off with the
  reference. The VBP sensor node must be parked low, since a high park leaks through the
  pair copies into the floating well.

At balance both comparators are well inside their off state, so the boost takes no part
in the loop. The phase margin is 162.5, 120.0 and 112.4 degrees at ss_cold, tt and fs_hot
(stability, schematic), as before. The boost adds 1.5 uA of supply current at ss_cold.
VBN overshoots its final level by about 26 mV at ss_cold because the comparator turns off
late, and the amplifier removes this within the settling time.

.. list-table::
   :header-rows: 1

   * - Figure (schematic)
     - tt
     - ss_cold
     - ff_hot
     - fs_hot
   * - startup with the reservoir, settle_wake_ns, before the boost
     -
     - 3664
     -
     -
   * - startup with the reservoir, settle_wake_ns
     - 674
     - 717
     - 697
     - 628
   * - startup with the reservoir, settle_ramp_ns
     - 521
     - 652
     - 240
     - 343

The committed startup bench, which lumps only 3.9 pF on each line, now settles in 261 ns
at ss_cold, 253 ns at tt and 278 ns at fs_hot (schematic). The macro's reservoir is not in
that bench, so the rows above come from a copy of it with the reservoir added.

In the hazards bench at ss_cold the two reads after the standby reset went from 33 bit
errors to none, and fs_hot stayed at none (schematic). VBN was within 10 mV of its final
level 580 ns after STANDBY fell at ss_cold.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Prints
     - Circuit
   * - decoder
     - dec_wl_ns, dec_skew_ns, dec_glitch_mv, dec_sen_skew_ns, dec_drv_ns
     - decoder with a port-A row's gate load on every wordline and on DWL, 16 sense-enable gates (an 8 um MSN and a 1/1 um inverter each) on SEN
   * - write
     - write_flip_ns, restore_mv
     - write driver, wordline driver, 16 cells on one bitline pair, port-A sense amplifier on BLA with its dummy and latch inverter, bias generator

The decoder bench visits all 16 rows in 4 ns cycles, mostly with complementary address
steps (0, 15, 5, 10, ...). Addresses and phases come from PWL sources with 50 ps edges
through kit buffers. EN falls at the same edge that launches the next address, as at the
end of a write phase, which is the race that could glitch a row. dec_wl_ns is the worst
delay from EN to a wordline at VDD/2. dec_skew_ns is DWL minus the slowest wordline and is
positive when DWL is later. dec_glitch_mv is the largest excursion on any wordline outside
its own phase. dec_sen_skew_ns and dec_drv_ns (SELN to WL, the driver alone) are reported
for the sense and timing budgets.

The write bench writes a 0 and then a 1 into one cell with the 15 others holding
alternating data, from a cell that stores 1. write_flip_ns runs from the write phase's
source edge to the cell's Q at VDD/2, worse of both data. restore_mv is the largest
distance of BLA or BLAB from the bias generator's VBL node at the end of a 0.7 ns restore
phase, after each write.

Results
-------

Schematic, measured with the benches above on b8ece81, with the write driver and amplifier
of that commit. The write figures of the present circuit are in the README (CI run of
359d5b0).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - decoder, dec_wl_ns
     - 0.221 ns
     - 0.351 ns
     - 0.158 ns
   * - decoder, dec_skew_ns
     - 0.010 ns
     - 0.015 ns
     - 0.009 ns
   * - decoder, dec_glitch_mv
     - 0.97 mV
     - 0.76 mV
     - 1.32 mV
   * - decoder, dec_sen_skew_ns
     - -0.038 ns
     - -0.076 ns
     - -0.019 ns
   * - decoder, dec_drv_ns
     - 0.061 ns
     - 0.093 ns
     - 0.043 ns
   * - write, write_flip_ns
     - 0.293 ns
     - 0.448 ns
     - 0.234 ns
   * - write, restore_mv
     - 5.4 mV
     - 3.8 mV
     - 7.7 mV
   * - wnm, wnm_mv
     - 273.2 mV
     - 248.6 mV
     - 230.7 mV

SEN now rises 19 to 76 ps before the slowest wordline (38 ps at tt), so the amplifier
holds its bitline when the cell turns on. The bitline swing of the pattern fell from 247 to
114.5 mV at tt and from 302 to 139.0 mV at ss_cold, and it is 108.8 to 128.1 mV at the other three corners (pattern, schematic). The price is
access time at ss_cold, 4.96 ns against 4.75 ns before (pattern, schematic), because
the slowest bits, port-A reads of a stored 0, come up to 0.29 ns later. The cause is not
analysed yet.

Open points
-----------

- In the write phase the idle port-A sense amplifier still feeds BLA while SP and DN
  discharge through it, so the write stacks carry the charge of the amplifier's internal
  nodes as well as the cell. The amplifier's idle state should leave only its hold on BL.
- The hold pair rests about 15 mV above the bias generator's VBL at tt (0.595 V against
  0.581 V in the write bench's operating point), while the restore pair rests close to
  it, because the bias replica uses the 16/0.2 um devices. A line that is only held
  drifts between these two levels.
- The decoder bench loads every wordline with 32 access gates of 0.3/0.13 um. The bitcell
  now has 0.18/0.13 um access devices, so the decoder figures are pessimistic and the
  driver could shrink once the cell is final.
- The decoder bench loads DWL like a port-A row. The load of the final ``weiro_dummy``
  should replace it once its gate area is fixed.
