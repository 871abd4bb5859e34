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

The reference side carries the diodes (MLPR, MLNR), and the bitline side gets the same
two currents as current-source loads (MLPB, MLNB). No diode-connected device sits in the
bitline's stack. When BL sinks more current than REF, MNB asks for more than MLPB gives
and DN falls, while MPB passes less than MLNB takes and DP falls. DN drives the output
pull-up MPO and DP the pull-down MNO, so OUT goes high for a stored 0.

A stored 0 sinks far more current than the load MLPB returns (I0 is 49 to 62 uA at tt
with port B also reading, in the offset bench). Once DN has fallen far enough to turn
MPO on and OUT is high, the clamp MCL (an NMOS from VDD with its gate on OUT and its
source on DN) supplies the rest into DN. MNB then stays in saturation and carries the
whole cell current, so BL stops moving. The clamp cannot conduct before OUT has risen
well above the latch threshold, so the decision is made by the mirrors alone.

The two halves of each mirror share one source switch (MSP on the PMOS side, MSN on the
NMOS side), so the drop across a switch is common to the diode and its copy. MPO is
supplied from the same switched node.

We put the area where matching counts. The trip current is set by the two mirrors and the
dummy, while a threshold error of a common-gate device only moves the line voltage. The
loads are therefore large (32/0.35 um PMOS, 24/1.5 um NMOS) and the common-gate devices
are short. The load sizes are also set by the stack headroom (below).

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
   * - IDLE
     - in
     - port idle (neither SEN nor EQ), OUT parked at VSS
   * - VBN, VBP
     - in
     - gates of the common-gate pairs and holds, from ``weiro_blbias``
   * - VDD, VSS
     - supply
     -

Phases
~~~~~~

- Read (SEN high). MSP and MSN close, the mirrors and the output stage are on.
- Restore (EQ high). MRP pulls DN to VDD and MRN pulls DP to VSS, so MNB and MPB become a
  push-pull follower pair at full width and return BL to VBL after a write. MEQ ties OUT
  to the restored BL. Both mirror switches are open, so MPO and MNO are off.
- Idle (SEN and EQ low). DN and DP have no path to either rail, so MNB and MPB carry no
  current and only the hold pair (MHN, MHP) stays on BL. MQN parks OUT at VSS.
- Standby (VBN at VSS, VBP at VDD). Every common-gate device and hold is off.

The hold devices are long and narrow (0.15/2 um). A hold is a follower, so its current
grows steeply when a write driver pulls BL toward VSS. A 1.6/0.5 um hold
pushed about 210 uA into a BL at VSS (senseread, tt, schematic), and the long device
limits this to about 6 uA. Its current at VBL is far below the 1 uA of the plan and has
not been measured yet. A weak hold is acceptable because every read phase follows a
restore phase, but its margin against the leakage of 16 unselected cells at ff_hot still
needs a run.

IDLE is a port that the plan does not have. It is the NOR of SEN, EQ and the port's
latch gate, made once for each port in the macro (a kit ``sg13g2_nor3_1`` for 16
amplifiers), and it gates MQN (0.5/0.13 um) to VSS. The latch gate is in the NOR because a
NOR of SEN and EQ alone parked OUT before the latch had closed at ff_hot, and the second
read after the standby reset lost 12 bits (hazards, ff_hot, schematic). A single device on the existing signals cannot be off in both the
restore and the read phase and on in between. With its gate on SENB, MQN sank 7 to 9 uA
from a restored BLA through MEQ and the restore ended about 10 mV low. With its gate on
EQB and its source on SEN, it pulled OUT up in the read phase, and the read of a stored 1
failed at tt in the senseread bench. A series pair on SENB and EQB would make 24 transistors.

The reference line has no hold of its own. It floats outside the read phase and is
brought back by MNR and MPR through the reference diodes as soon as SEN rises.

The cell has 23 transistors. Two inverters (SENB, EQB) are local because the interface
carries only SEN and EQ.

Stack headroom
~~~~~~~~~~~~~~

At the trip current every device of the bitline stack must keep at least 50 mV of
Vds - Vdsat (senseop). DN sits near the PMOS diode's gate (SP less one VSG of MLPR) and
must stay far enough above BL for MNB. DP sits near the NMOS diode's gate (SN plus one VGS
of MLNR) and must stay above the Vdsat of MLNB and far enough below BL for MPB. MNB and MPB
are tightest at ss_cold, where the thresholds are high and BL sits about 55 mV below VBL
at the trip current. MLNB is tightest at ff_hot, where the NMOS diode carries about 5 uA
in deep weak inversion and its VGS is only 141 mV. The loads and the PMOS switch were
resized as follows (senseop and senseread, schematic).

- PMOS loads 32/0.35 um (were 24/0.3 um). The lower VSG lifts DN at ss_cold. Wider loads
  lift it further, but DN then has further to fall before MPO turns on, and the stored-0
  delay at tt grew to 0.73 ns at 40/0.35 um and 0.84 ns at 48/0.3 um.
- NMOS loads 24/1.5 um (were 24/0.5 um). A narrower W/L raises VGS more at ff_hot than at
  ss_cold, because the weak-inversion slope grows with temperature, and a longer channel
  lowers VGS at both corners by about the same amount. The two together raise DP at
  ff_hot without raising it at ss_cold. Short NMOS loads did worse (8/0.3 um left MPB
  with 5 mV at ss_cold).
- The NMOS loads are not made longer still, because their gates hang on DPR, which floats
  with SN and REF while the amplifier is idle, and the idle bitline then takes longer to
  settle after power-up. At 32/2 um the loads gave 2 mV more at ss_cold, but settle_ns
  rose to 870 ns at tt (startup), and at 24/1.5 um it is 880 ns at fs_hot against 600 ns
  with the old loads.
- MSP 32/0.13 um (was 8/0.13 um). Its drop at ss_cold falls from 10 mV to 2.4 mV, and the
  read starts faster. With 8 um the stored-0 delay at ff_hot was 0.55 ns and MNB kept
  50 mV at ss_cold (32/2 um NMOS loads). The wider switch adds about 0.06 uA to
  sense_idle_ua at ss_cold and ff_hot.

The margins depend on more than the diode levels. At the trip current BL sits below VBL,
so the hold MHN supplies a little current that REF does not get. BL then settles about
4 mV above REF, and DN ends 44 to 51 mV and DP 59 to 90 mV above the diode levels (senseop,
ff_hot and ss_cold, schematic). This helps MNB and MLNB and costs MPB. Longer PMOS loads
(24/0.5 and 32/0.6 um) shift more of this onto DP and left MPB with 23 mV at ss_cold.

Bias generator
--------------

A kit ``rppd`` resistor on an NMOS diode sets the reference current (10.2 uA at tt),
which follows VDD less one threshold, so the sense current is largest at ff_hot where the
cell current is. VBL comes from an ``rppd`` divider at 0.506 VDD (82 um over 80 um, 3.6 uA
at tt), which shares the headroom of the NMOS and PMOS halves of the stack at ss_cold. Two
replicas of the common-gate devices (16/0.2 um), each fed by a mirrored copy of the
reference current, are driven as source followers. A five-device amplifier with an NMOS
input pair sets VBN so that the NMOS replica's source (SN) sits at VBL, and one with a PMOS
input pair in its own n-well sets VBP for the PMOS replica (SP).

VBN must sit about 80 mV below VDD at ss_cold and VBP about 70 mV above VSS, so the output
load device of each amplifier runs at the edge of saturation. The residual error is mostly
systematic. It is the drain-voltage difference between the mirror diode and the output,
divided by the amplifier's gain, and lengthening the devices did not reduce it. We
therefore keep the mirror diode's voltage close to the output level instead:

- The VBN amplifier has wide PMOS loads (80/1 um), which run in weak inversion with a low
  VSG, so the diode node AP sits near VBNA.
- The VBP amplifier keeps moderate NMOS loads (20/2 um). Wider loads drop the diode node
  AN to about 60 mV at ff_hot, which reverses the error there (SP 26 mV below VBL).
- The VBN tail carries one reference current and the VBP tail two. VBP has to slew from VDD
  at power-up and after standby, and a single reference current there made the standby
  release take 1.1 us at ss_cold.

Each amplifier drives its line through a 5 um ``rppd`` resistor, and the line's own gate
load plus a MOS capacitor (NMOS to VSS on VBN, PMOS to VDD on VBP) forms the dominant
pole. With EN low the reference, the divider and both amplifiers are cut, VBN is pulled
to VSS and VBP to VDD, and the amplifiers' mirror nodes are pulled to their off levels
(AP to VDD, AN to VSS).

Bias results
~~~~~~~~~~~~

All runs on the schematic. The replica and hold levels come from an operating point of the
bias with one idle amplifier and 3.8 pF on each line (scratch bias operating point, not a
committed bench).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - SN from VBL
     - -4.7 mV
     - -11.2 mV
     - +3.7 mV
     - -8.3 mV
     - -3.6 mV
   * - SP from VBL
     - +3.3 mV
     - +11.7 mV
     - -5.9 mV
     - +8.1 mV
     - +2.0 mV
   * - idle BL from VBL (hold)
     - +51 mV
     - +41 mV
     - +57 mV
     - +35 mV
     - +63 mV
   * - supply current of bias and one idle amplifier
     - 76 uA
     - 49 uA
     - 106 uA
     - 60 uA
     - 66 uA
   * - stability, phase_margin_deg (with the macro's reservoir)
     - 97
     - 123
     - 94
     - 110
     - 96
   * - startup, settle_ns (with the reservoir and the slew boosts)
     - 674
     - 717
     - 697
     - 628
     - 628
   * - write, restore_mv (with the write driver's equalizer)
     - 5.4 mV
     - 3.8 mV
     - 7.7 mV
     - 5.4 mV
     - 7.0 mV

VBN rests 76 mV below VDD and VBP 71 mV above VSS at ss_cold. The startup bench carries
the macro's 35 pF reservoir on each line, and the standby release sets the figure at every
corner (startup, schematic). Without the slew boosts described in the periphery notes the
release took 3.7 us at ss_cold.

With EN low the bias and one amplifier draw 4.2 uA at tt, 0.2 uA at ss_cold and 28 uA at
ff_hot (operating point). Part of this flows from VBP through RZP into VBPA and on through
the drain junction of the VBP pair, whose n-well (TP) floats low in standby. Pulling TP
to VDD does not help, because the pair's gate (VBL) is at VSS then and the pair conducts
into AN.

Bias open points
~~~~~~~~~~~~~~~~

- SN and SP are still 11 to 12 mV from VBL at ss_cold, where both amplifier outputs sit
  within 80 mV of a rail. A second gain stage whose input device matches the mirror diode
  would remove the systematic error, but it needs compensation against the 4 pF line load.
- The write bench's port-A restore ends 3.8 to 7.7 mV from VBL. At ff_hot both lines rest
  about 8 mV above VBL after a 1 is written, which is the offset of the restore pairs
  against the bias generator, not settling.
- The idle hold rests 35 to 63 mV above VBL, because the long, narrow hold devices do not
  match the replicas. Centring the replicas made this larger, since VBN rose by about
  25 mV.
- Supply current with EN low is not zero (see above).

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
   * - senseread
     - sense_swing_mv, sense_delay_ns, sense_idle_ua
     - bias, two columns of 16 bitcells with 8.3 fF of wire on each line, one reading a stored 0 and one a stored 1, port-A and port-B amplifiers with their dummies and ``sg13g2_dlhq_1`` latches, a 0.8 ns restore phase and a 4 ns read phase through kit buffers, and an idle amplifier whose BL is held at VSS
   * - stability
     - phase_margin_deg, worst of both lines in three states
     - bias, four amplifiers with dummies, the rest lumped as 3.8 pF on each line, Middlebrook current injection
   * - startup
     - settle_ns, worse of supply ramp and standby release
     - bias, two amplifiers in idle, the rest lumped

The offset and senseread benches find the latch threshold from a DC sweep of a
``sg13g2_dlhq_1`` (the D input where its input inverter's output equals its input).

In senseread, sense_swing_mv is the peak-to-peak voltage of the port-A bitline from SEN
rising to SEN falling, worse of both data. sense_delay_ns runs from SEN rising to OUT
passing the latch threshold by 0.15 V in the direction of the data, worse of both data.
An OUT that is already past that level for the whole read phase counts as zero.
sense_idle_ua is the current that the idle amplifier drives into a BL held at VSS, which
is what a write driver must sink. The bench fails if any latch holds the wrong data.

Results
-------

All runs on the schematic, with the ``weiro_dummy``, ``weiro_bitcell`` and ``weiro_blbias``
schematics as they stand in the tree.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - senseread, sense_swing_mv
     - 54.5 mV (stored 0)
     - 86.6 mV (stored 0)
     - 52.0 mV (stored 0)
   * - senseread, sense_delay_ns
     - 0.61 ns (stored 0)
     - 1.25 ns (stored 0)
     - 0.50 ns (stored 0)
   * - senseread, sense_idle_ua
     - 7.0 uA
     - 6.9 uA
     - 7.0 uA
   * - senseread, OUT as SEN rises
     - 0.39 V
     - 0.28 V
     - 0.47 V
   * - senseread, latch_threshold_v
     - 0.607 V
     - 0.543 V
     - 0.665 V
   * - senseop, senseop_min_margin_mv
     - 139 mV (MNB)
     - 55.7 mV (MPB)
     - 63.7 mV (MLNB)
   * - senseop, vbn_below_vdd_mv
     - 220 mV
     - 76 mV
     - 356 mV
   * - senseop, vbp_above_vss_mv
     - 200 mV
     - 71 mV
     - 332 mV
   * - stability, phase_margin_deg
     - 97
     - 123
     - 94
   * - startup, settle_ns
     - 674
     - 717
     - 697
   * - offset, offset_pct, 3 sigma of 30 samples
     - -19.1 % to +16.5 %
     - -33.6 % to +14.1 %
     -
   * - offset, sigma of trip_ua, 30 samples
     - 0.59 uA
     - 0.46 uA
     -
   * - offset, sigma of amp_offset_ua, 30 samples
     - 0.48 uA
     - 0.36 uA
     -
   * - offset, sigma of i0_ua, 30 samples
     - 3.4 uA
     - 3.0 uA
     -

At sf_cold the offset bench gives -31.7 % to +13.7 % (3 sigma of 30 samples) and
senseop 77.8 mV (MPB). senseop gives 91.1 mV (MLNB) at fs_hot. startup gives 628 ns at
sf_cold and fs_hot.

The resized loads and switch changed little outside the stack. From the old sizes to the
new ones, sense_delay_ns moved from 0.68 to 0.61 ns at tt, 1.34 to 1.25 ns at ss_cold and
0.51 to 0.50 ns at ff_hot, and sense_swing_mv from 56.4 to 54.5 mV at tt, 97.3 to 86.6 mV
at ss_cold and 68.9 to 52.0 mV at ff_hot (senseread, schematic, same tree).

The port-B bitline in senseread moves by the same amount as port A's (within 0.5 mV at
every corner). The startup figure comes from the supply ramp at every corner except
sf_cold, where the standby release takes longest because the weak hold must bring the
idle lines into the 5 mV band.

Before the bias rework described in the bias section, the replicas did not rest at VBL.
An operating point of that earlier bias with one idle amplifier (schematic) gave the
following offsets from VBL. The bias section gives the figures after the rework.

.. list-table::
   :header-rows: 1

   * - Node
     - tt
     - ss_cold
     - ff_hot
   * - NMOS replica source (SN)
     - -28 mV
     - -37 mV
     - -22 mV
   * - PMOS replica source (SP)
     - +8 mV
     - +16 mV
     - +2 mV
   * - idle BL, held by MHN and MHP
     - +39 mV
     - +27 mV
     - +44 mV
   * - supply current of bias and one amplifier
     - 89 uA
     - 58 uA
     - 124 uA

Open points
-----------

- Reference-side headroom. MNR, which the row does not cover, keeps only 9 mV at ss_cold
  (senseop_mnr_mv), because REF has no hold and sits about 4 mV below BL. The reference
  current is still the dummy's plus MPR's, so this lowers REF rather than moving the trip
  current, but a larger dummy current or a lower VBN at ss_cold would push MNR further
  into the linear region.
- Bias replica offset. The two loop amplifiers leave SN 22 to 37 mV below VBL and SP up to
  16 mV above it, and the idle hold rests another 27 to 44 mV higher because its long
  device has a different threshold. Both amplifiers need more gain (longer loads) or a
  folded stage before VBL can be trusted to 10 mV.
- Stored 1 at the output. DP rises only slowly for a stored 1, because DN rails first and
  BL then takes up most of the signal. OUT for a stored 1 therefore comes mainly from
  its level below the latch threshold as SEN rises (0.28 V against 0.54 V at ss_cold),
  after a downward kick of 0.2 to 0.4 V at the start of the read phase, not from MNO.
  Since the park device is off in the restore phase, OUT now starts the read phase at the
  restored BL, and a stored 1 leaves OUT at 0.51 V at tt and 0.43 V at ss_cold, only 0.10
  and 0.11 V below the latch threshold (senseread, schematic). The latches capture the
  right data at tt, ss_cold and ff_hot, but senseread asks for 0.15 V and stops, so this
  margin is open.
- Offset. With the first dummy the 3-sigma trip error was -34.9 % at tt and -46.3 % at ss_cold, against 40 %. With the re-centred dummy, the resized loads and the park device gated by IDLE it is -19.1/+16.5 % at tt, -33.6/+14.1 % at ss_cold and -31.7/+13.7 % at sf_cold (offset, 30 samples, schematic), which meets the row.
  The amplifier's own spread is small (sigma of amp_offset_ua 0.36 uA at ss_cold). At tt
  the mean trip sits within 1 % of the window centre, but at ss_cold it sits about 9 %
  below, because the dummy sinks about 15 uA there against a window centre of about
  16.5 uA. Most of the remaining spread is the cell's own I0.
- The restore level follows SN. BLA and BLAB end a 0.7 ns restore 3.8 to 7.7 mV from VBL
  over the five corners (write, schematic), against 10 mV.
- The earlier bias loop drew about 89 uA at tt. After the rework it draws 76 uA with one
  idle amplifier, inside the 80 uA budget (bias section).
- The ``rppd`` models warn that their terminal voltages exceed the model's ``vmax``
  against a body at VSS. The values are not affected in these runs, but the body
  connection should be checked in layout.
