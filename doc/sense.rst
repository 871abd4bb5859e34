Sense amplifier and bitline bias
================================

Every read bitline is held near VBL by a class-A push-pull current sense amplifier
(``weiro_sense``), following the class-A push-pull current sense amplifier of
*Multiport Memory Design Considerations for Parallel Execution CPU Architectures*
(section 4.2.3, figure 4.10). One bias generator (``weiro_blbias``) sets the gates of
every common-gate pair in the macro.

Sense amplifier
---------------

BL and its reference line REF are each held by a common-gate pair: an NMOS (MNB, MNR)
with its gate on VBN and a PMOS (MPB, MPR) with its gate on VBP. The PMOS devices sit in
their own n-wells tied to their sources, which removes their body effect from the gate
budget. All four run in weak inversion at W/L = 16/0.2 um.

The reference side carries the diodes. MLPR takes the current of MNR and MLNR takes the
current of MPR, and the bitline side gets the same two currents as current-source loads
(MLPB, MLNB). No diode-connected device sits in the bitline's stack. When BL sinks more
current than REF, MNB asks for more than MLPB gives and DN falls, while MPB passes less
than MLNB takes and DP falls. Both drain nodes swing nearly rail to BL level, so they
drive a push-pull output pair (MPO on DN, MNO on DP) directly, and OUT goes high for a
stored 0.

We put the area where matching counts. The trip current is set by the two mirrors and the
dummy, while a threshold error of a common-gate device only moves the line voltage. The
loads are therefore large (24/0.3 um PMOS, 12/0.5 um NMOS) and the common-gate devices
are short.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - BL
     - inout
     - read bitline, held at VBL
   * - REF
     - inout
     - reference line with the dummy cell
   * - OUT
     - out
     - to the data-out latch D input
   * - SEN
     - in
     - read phase, amplifier on
   * - EQ
     - in
     - restore phase
   * - VBN, VBP
     - in
     - gates of the common-gate pairs and holds, from ``weiro_blbias``
   * - VDD, VSS
     - supply
     -

Phases
~~~~~~

- Read (SEN high). MSP and MSPB connect the PMOS mirror to VDD at its sources, where
  their gate drive is full, and MSN closes the NMOS diode branch. MPO is supplied through
  MSPB, so it cannot conduct outside this phase.
- Restore (EQ high). MRP pulls DN to VDD and MRN pulls DP to VSS, so MNB and MPB become a
  push-pull follower pair at full width and return BL to VBL after a write. MEQ ties OUT
  to the restored BL, which sits within a few tens of millivolts of the latch threshold.
- Idle (SEN and EQ low). The mirrors are off, MQN and MQNE park OUT at VSS, and the small
  hold pairs (MHN/MHP on BL, MHNR/MHPR on REF) keep both lines at VBL. The reference
  line has its own hold so that the hold currents cancel at the trip point.
- Standby (VBN at VSS, VBP at VDD). Every common-gate device and hold is off.

The cell has 26 transistors. Two inverters (SENB, EQB) are local because the interface
carries only SEN and EQ.

Bias generator
--------------

A kit ``rppd`` resistor on an NMOS diode sets the reference current, which follows
VDD less one threshold, so the sense current is largest at ff_hot where the cell current is. VBL comes from an ``rppd`` divider a little below VDD/2, which balances the
headroom of the NMOS and PMOS halves of the stack. Two replicas of the common-gate
devices, each fed by a mirrored current, are driven as source followers. A five-device
amplifier with an NMOS input pair sets VBN so that the NMOS replica's source sits at VBL,
and one with a PMOS input pair sets VBP for the PMOS replica. The PMOS amplifier's NMOS
load lets VBP come within about 60 mV of VSS at ss_cold.

Each amplifier drives its line through a 5 um ``rppd`` resistor, and the line's own gate
load plus a MOS capacitor (NMOS to VSS on VBN, PMOS to VDD on VBP) forms the dominant
pole. With EN low the reference, the divider and both amplifiers are cut, VBN is pulled
to VSS and VBP to VDD.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Prints
     - Circuit
   * - offset
     - offset_pct, trip_ua, dummy_ua, amp_offset_ua, i0_ua, i1_ua, latch_threshold_v
     - bias, amplifier, dummy and latch, plus two cells with port B also reading that give I0 and I1 at VBL, and a DC sweep of a test current on BL for the trip current at the latch threshold
   * - senseop
     - senseop_min_margin_mv and Vds - Vdsat of each stack device, VBN and VBP against the rails
     - amplifier balanced at its dummy current, read phase
   * - stability
     - phase_margin_deg, worst of both lines in three states
     - bias, four amplifiers with dummies, the rest lumped as 3.8 pF on each line, Middlebrook current injection
   * - startup
     - settle_ns, worse of supply ramp and standby release
     - bias, two amplifiers in idle, the rest lumped

The offset bench finds the latch threshold from a DC sweep of a ``sg13g2_dlhq_1`` (the D
input where its input inverter's output equals its input).

Results
-------

All runs on the schematic, with the ``weiro_dummy`` and ``weiro_bitcell`` schematics
as they stand in the tree.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
   * - offset, offset_pct, 3 sigma of 30 samples
     - -24.2 %
     - -32.7 %
     -
     - -30.9 %
   * - offset, offset_pct, nominal
     - -9.8 %
     - -12.5 %
     -
     -
   * - offset, sigma of amp_offset_ua
     - 0.63 uA
     - 0.58 uA
     -
     - 0.64 uA
   * - offset, sigma of trip_ua
     - 1.15 uA
     - 1.10 uA
     -
     - 1.19 uA
   * - offset, i0_ua (port B also reading), nominal
     - 52.8 uA
     - 30.2 uA
     -
     -
   * - offset, i1_ua, nominal
     - 2.6 uA
     - 0.04 uA
     -
     -
   * - senseop, senseop_min_margin_mv
     - 105 mV (MLNB)
     - 45 mV (MNB)
     - 18 mV (MLNB)
     -
   * - senseop, vbn_below_vdd_mv
     - 272 mV
     - 125 mV
     - 414 mV
     -
   * - senseop, vbp_above_vss_mv
     - 182 mV
     - 59 mV
     - 315 mV
     -
   * - stability, phase_margin_deg
     - 133
     - 170
     - 98
     -
   * - startup, settle_ns
     - 329
     - 802
     - 155
     -

Most of the spread in offset_pct comes from the cell's own I0 (sigma about 3 uA), which
moves the window centre of each sample. The trip current alone has a sigma of 1.1 uA at
ss_cold, of which the amplifier gives 0.58 uA and the dummy 0.86 uA.

A read transient of two lines at tt on the schematic (one stored 0 and one stored 1,
port B also reading, 0.8 ns restore, then the read phase through kit buffers, latch and
2 fF on OUT) gives the following. Both latches captured the right data. It is not yet a
committed bench.

.. list-table::
   :header-rows: 1

   * - Stored value
     - SEN to OUT past the threshold by 0.15 V
     - BL swing in the read phase
   * - 0
     - 0.63 ns
     - 215 mV
   * - 1
     - 0.08 ns
     - 46 mV

Open points
-----------

- Bitline swing. A stored 0 sinks more than the mirrored load can return (I0 is 53 uA at
  tt), so BL falls about 215 mV during the read phase in the read transient below,
  against 150 mV. A larger
  sense current or a clamp on BL is needed, and the dummy must stay centred with it.
- Stack headroom. MNB keeps 45 mV at ss_cold and MLNB 18 mV at ff_hot, against 50 mV.
  MLNB runs at the same drain voltage as its diode MLNR, so its low margin at ff_hot does
  not unbalance the mirror, but the figure is short of the rule.
- The ``rppd`` models warn that their terminal voltages exceed the model's ``vmax``
  against a body at VSS. The values are not affected in these runs, but the body
  connection should be checked in layout.
- The bias loop draws about 90 uA at tt (reference, replicas, two amplifiers and the
  divider), above the 80 uA in the supply budget.
