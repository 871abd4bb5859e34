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
their own n-wells tied to their lines, which removes their body effect from the gate
budget. All four run in weak inversion at W/L = 16/0.2 um. Each line carries 12 fF of
well capacitance as a ``cparasitic``, and REF also carries a 2.5 x 2.5 um ``cap_cmim`` so
that it settles like the bitline.

The cell has 36 transistors. The reference side carries the diodes MLPR and MLNR. On the bitline side MLNB is a diode
as well, so DP stays at its balance level for both data, and only MLPB is a current-source
load. When BL sinks more current than REF, MNB asks for more than MLPB gives and DN
falls. When the cell sources current, REF alone moves, DNR falls with it and MLPB lifts
DN. The decision is therefore made on DN against its twin DNR.

The output stage compares the two nodes. MPO (gate DN) and MPM (gate DNR) are equal
copies of the load at half its width, and MPM feeds the mirror MNM/MNO that pulls OUT
down. While DN equals DNR, both halves carry the same current and OUT stays where it
is. A stored 0 pulls DN down and OUT rises, a stored 1 lifts DN and OUT falls.

Once OUT is high with a stored 0, the clamp MCL (an NMOS from VDD with its gate on OUT and
its source on DN) feeds DN the cell current beyond the load, so BL stops moving. It needs
OUT a threshold above DN, so it is off while OUT is near the latch threshold and adds
nothing to the trip current.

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
     - read phase, releases the preconditioning
   * - EQ
     - in
     - restore phase (not used inside the cell)
   * - IDLE
     - in
     - port idle, mirrors off and OUT parked at VSS
   * - VBN, VBP
     - in
     - gates of the common-gate pairs and holds, from ``weiro_blbias``
   * - VDD, VSS
     - supply
     -

Phases
~~~~~~

- Idle (IDLE high). The mirror switches MSP and MSN are open and MQN parks OUT at VSS.
  Only the hold pairs stay on the lines (MHN and MHP on BL, MHNR and MHPR on REF).
- Restore (IDLE low, SEN low). The mirrors run and a local PRE = NOR(SEN, IDLE) is high.
  MTN ties DN to DNR, MTM presets the pull-down mirror node NM to the NMOS diode level
  DPR, and a transmission gate closes a small replica of the latch's input inverter
  (MXP, MXN) on OUT. The stack thus settles at its own balance, and OUT settles a few
  tens of millivolts below the latch threshold.
- Read (SEN high). PRE falls, the ties open and the amplifier follows the data from
  balance.
- After the read the latch closes first. IDLE rises once the latch gate has fallen, so
  the mirrors stop and MQN parks OUT again.

MSP (8 um) and MSN (4 um) are driven by a local inverter pair from IDLE, so that the
port's IDLE line carries only small gates, and MSP turns on together with MSN when the
amplifier wakes. A 32 um MSP drew about 100 fC of gate charge per read, a third of the
amplifier's charge per cycle at tt (wake, 2 ns of restore and park of one amplifier on
100 fF, scratch deck, schematic). The equalizer's replica has a narrowed PMOS, so OUT
starts below the latch threshold. A stored 1 reaches OUT later than a stored 0, because
its signal comes through the reference side and the slow diode node DNR, and without the
skew OUT moved up by 40 to 80 mV at ss_cold before it turned.

The hold devices are long and narrow (0.15/2 um), so a BL pulled to VSS by a write draws
only about 7 uA from the idle amplifier (sense_idle_ua).

Sizes
~~~~~

- Common-gate pairs 16/0.2 um, loads MLPR and MLPB 16/0.25 um, NMOS diodes 24/1.5 um.
  The PMOS loads were 32/0.35 um, but DNR then took about a nanosecond to follow the
  dummy, and a stored 1 was still on the wrong side of the latch threshold when the
  latch opened.
- MPO and MPM 8/0.25 um, MNM and MNO 2/0.5 um. A mirror gain of two (MNO twice MNM)
  slowed the NM node and made the stored 1 slower at tt and ss_cold.
- MTM presets NM. Without it MPM charges NM from VSS with about 1 uA at ss_cold, which
  takes several nanoseconds, so MNO was nearly off when SEN rose and OUT moved toward a 1
  for a stored 1.
- MTN 4/0.13 um. At ss_cold DN sits only about 0.64 V above VSS, and a 1 um tie left DN
  14 mV below DNR when SEN rose.
- MCL 4/0.13 um. The stored 0's bitline settles where MCL holds DN, one VGS below OUT,
  and with 2 um a stored 0 pulled BL 143 mV below VBL at ss_cold (senseread). With 4 um
  the swing there is 121 mV, and the stored 1 reaches OUT 0.14 ns sooner (senseread,
  ss_cold, scratch variant of the schematic).

Stack headroom
~~~~~~~~~~~~~~

Every device of both stacks should keep 50 mV of Vds - Vdsat at balance, with a stored 0
read by two ports and with a stored 1 (senseop). The present circuit does not meet this.

- MNB and MNR at balance. With DN tied to DNR, DN sits one VSG of MLPR below SP, and at
  ss_cold VBN is only about 75 mV below VDD while BL rests near 0.53 V, so the NMOS drain
  has little room. The 16/0.25 um loads cost about 25 mV of VSG against 32/0.35 um at
  5 uA (DC sweep of single devices at ss and -40 C), which the read speed needed.
- MLPB with a stored 1. Nothing clamps DN upward, so MLPB ends in triode once OUT is low.
  This does not disturb the read, because MPO is then off and OUT is held by MNO.
- MNB with a stored 0. MCL lets DN fall until OUT is a threshold above it, so MNB sits in
  triode while the cell current flows.

The balance point cannot be mended by sizing at ss_cold. Between VDD (1.08 V) and VSS the
stack holds the PMOS diode (about 0.47 V of VSG at the reference current), MNB and MPB
with 50 mV over Vdsat each (about 0.15 V each) and the NMOS diode (about 0.33 V), which
leaves about -0.02 V. The PMOS loads have 0.4 V to spare there, but a diode cannot give
them up. A load that is not a diode, preconditioned to a level from the bias generator,
would free that room (senseop, ss_cold, schematic).

We tried kit ``rppd`` resistors in place of the four diodes, with the bias replicas' drain
diodes replaced to match (senseop and senseread, schematic, scratch variants). With 8 kOhm
loads every stack device keeps at least 52 mV at the three points and five corners (MNB
with a stored 0 the worst), and DN moves 0.14 V down for a stored 0 and 0.10 V up for a
stored 1 at ss_cold while staying within 0.3 V of SP. With 10 kOhm the stored-0 current
pulled MNB into triode at tt and ff_hot, and a PMOS diode across each load ran below its
own Vdsat with a stored 1. The resistor stage needs more gain behind it. DP and DPR carry
little signal, because the dummy current nearly turns MPB and MPR off in a read, so a
second stage must take DN and DNR, which sit near SP. An NMOS pair with PMOS diode loads
has no room there at 1.08 V. A resistor-loaded NMOS pair followed by a differential NMOS
pair with a PMOS mirror reads at every corner, but its 3-sigma offset at ss_cold is
-40.2 % (offset, 30 samples, schematic, scratch variant), OUT is only 43 to 77 mV past the latch threshold when the latch opens, and it
draws 13 to 34 % more in the restore phase. The diode-loaded amplifier is kept for now.

Bias generator
--------------

A kit ``rppd`` resistor (0.5/52 um) on an NMOS diode sets the reference current (7.9 uA at tt, 5.8 uA at ss_cold and 10.4 uA at ff_hot, operating point, scratch deck, schematic),
which follows VDD less one threshold, so the sense current is largest at ff_hot where the
cell current is. Each replica's drain sits on a copy of the amplifier's diode at that
current (a 16/0.25 um PMOS diode above the NMOS replica, a 24/1.5 um NMOS diode below the
PMOS replica), so the replicas see the drain voltages of the amplifier's common-gate
devices. With the drains at the rails, drain-induced barrier lowering made the replicas
carry the reference current at a lower gate drive than the amplifier's devices, and the
amplifier held its lines 11 to 15 mV below VBL. With the diodes the offset is 1.0 to
1.9 mV at the five corners (operating point of the bias and one amplifier in the restore
phase, scratch deck, schematic). VBL comes from an ``rppd`` divider at 0.506 VDD (82 um over 80 um, 3.6 uA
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

All runs on the schematic. The replica, restore and hold levels and the bias current come
from an operating point of the bias with one amplifier in the restore phase and one idle
(scratch deck, netlists of 359d5b0). Stability, startup and the write restore come from the
clean-clone CI run of 359d5b0.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - SN from VBL
     - -5.0 mV
     - -13.0 mV
     - +3.5 mV
     - -8.8 mV
     - -4.2 mV
   * - SP from VBL
     - +2.3 mV
     - +10.9 mV
     - -7.2 mV
     - +7.2 mV
     - +0.8 mV
   * - BL from VBL, amplifier in the restore phase
     - -1.9 mV
     - -1.6 mV
     - -2.0 mV
     - -1.6 mV
     - -1.5 mV
   * - idle BL from VBL (hold)
     - +64 mV
     - +53 mV
     - +68 mV
     - +46 mV
     - +81 mV
   * - supply current of that operating point
     - 64 uA
     - 42 uA
     - 90 uA
     - 51 uA
     - 56 uA
   * - stability, phase_margin_deg (with the macro's reservoir)
     - 96.5
     - 120.7
     - 95.4
     - 108.9
     - 95.9
   * - startup, settle_ns (with the reservoir and the slew boosts)
     - 852
     - 859
     - 752
     - 756
     - 899
   * - write, restore_mv
     - 5.0 mV
     - 5.1 mV
     - 4.5 mV
     - 3.5 mV
     - 7.6 mV

SN and SP err in opposite directions, and the amplifier's balance lies between them. The
startup figure is set by the idle bitline, which settles through the weak hold devices,
and it was 749 ns at fs_hot on a42a68c, before the reference current was lowered.

VBN rests 51 mV below VDD at ss_cold (senseop). The startup bench carries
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

- SN and SP are still 11 to 13 mV from VBL at ss_cold, where both amplifier outputs sit
  within 80 mV of a rail. A second gain stage whose input device matches the mirror diode
  would remove the systematic error, but it needs compensation against the 4 pF line load.
- Under the macro's activity SN moves 8 to 20 mV below VBL at tt, because the loop's unity
  gain lies at 0.4 to 0.5 MHz, and every held line follows (row restore_at_wordline).
- The idle hold rests 46 to 81 mV above VBL, because the long, narrow hold devices do not
  match the replicas.
- Supply current with EN low is not zero (see above).

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Prints
     - Circuit
   * - offset
     - offset_pct (offset_a_pct, offset_b_pct), trip_ua, dummy_ua, amp_offset_ua, i0_ua, i1_ua, latch_threshold_v, read_end_margin_ns (read_end_margin_a_ns, read_end_margin_b_ns)
     - bias, a port-B amplifier and a port-A amplifier whose BL carries the idle write driver, each with its dummy and latch, plus two cells with port B also reading that give I0 and I1 at VBL, and a DC sweep of a test current on each BL for the trip current at the latch threshold; then a read of both data on ports A and B through the self-timed read end
   * - senseop
     - senseop_min_margin_mv and Vds - Vdsat of each stack device, VBN and VBP against the rails
     - amplifier balanced at its dummy current, a stored 0 read by two ports and a stored 1, each settled by a 6 ns transient
   * - senseread
     - senseread_margin_v, senseread_open_v, senseread_zero_ns, senseread_one_ns, senseread_turn_mv, senseread_idd_ua, senseread_restore_ua, sense_swing_mv, sense_idle_ua
     - bias, two columns of 16 bitcells read on ports A and B, two more read on port B by amplifiers woken from park by a fresh read enable, the port-A write drivers idle on BL and BLAB, dummies, ``sg13g2_dlhq_1`` latches, the macro's row decoder and CLKD replica, and an idle amplifier whose BL is held at VSS
   * - stability
     - phase_margin_deg, worst of both lines in three states
     - bias, four amplifiers with dummies, the rest lumped as 3.8 pF on each line, Middlebrook current injection
   * - startup
     - settle_ns, worse of supply ramp and standby release
     - bias, two amplifiers in idle, the rest lumped

The senseread controls are made as in the macro. CLK rises after 1 ns of idle, the
restore phase lasts until CLKD from the macro's replica cells, and the read enable
follows. SEN, the wordline and the dummy wordline come from the macro's row decoder
(``weiro_decoder``), enabled by the read enable as for ports B and C. The latch opens on a tap one ``sg13g2_dlygate4sd3_1`` and one
``sg13g2_dlygate4sd2_1`` after SEN, and one more ``sg13g2_dlygate4sd3_1`` clocks a flop
that ends the read, so the latch closes before SEN falls. IDLE is the NOR of the read
enable, EQ and the latch gate. Both times therefore track the corner as the macro's do.
The macro gates each port's EQ with the port's registered read enable through one more
``and2_2``. The ports that read in consecutive cycles leave that gate out, so their EQ
falls about one gate delay earlier against the read enable than the macro's.

The fresh-wake port starts parked, as a port does that reads after an idle cycle. Its
registered enable comes from the control logic's clock-tree stand-in
(``weiro_ctrl_tree``) and an XSPICE flop with the corner's ``tlogic`` as its
clock-to-output delay, through the output buffer's ``sg13g2_buf_2``, as in the macro's
co-simulation. EQF is that enable AND the restore phase, and IDLEF is the NOR of the read
enable, EQF and the latch gate. The port therefore wakes 0.84 ns after CLK at tt and
1.29 ns at ss_cold, and its restore phase lasts 0.74 and 0.95 ns until SEN.

Every OUT carries 10 fF of wire to its latch. The estimate assumes the three ports'
amplifier rows below the array and each port's 16 latches in two rows of eight
``sg13g2_dlhq_1`` (8.16 um wide, 65 um for eight against the 56 um array), interleaved
so that a latch sits within 7 um across of its column. The farthest OUT runs past two
amplifier rows and up to six latch rows, about 50 um at 0.2 fF/um.

- senseread_margin_v is OUT's distance from the latch threshold as the latch closes,
  worse of both data and of port A, port B and the fresh wake (senseread_margin_a_v,
  senseread_margin_b_v, senseread_margin_fresh_v). senseread_open_v is the same as the
  latch opens, with the same per-port figures.
- offset_pct is the port-A or port-B figure of larger magnitude, sign kept, and
  read_end_margin_ns the worse port. In mismatch runs the two amplifiers are independent
  draws, so the row figures describe the worse of two amplifiers.
- senseread_fresh_wake_ns runs from CLK to IDLEF falling, senseread_fresh_restore_ns
  from there to SEN, and senseread_fresh_out_at_sen_v is the fresh port's OUT as SEN
  rises. senseread_fresh_zero_ns and senseread_fresh_one_ns are its crossing times.
- senseread_zero_ns and senseread_one_ns run from SEN to OUT 50 mV past the threshold
  for the last time. An OUT that is past that level from SEN to the read end counts as
  zero.
- senseread_turn_mv is the largest move of OUT against the data after SEN.
- senseread_idd_ua is the read-phase current of one reading amplifier with its cell and
  dummy, and senseread_restore_ua its current in the restore phase.
- The bench fails if a latch holds the wrong data or OUT is not parked at VSS once IDLE is
  high again.

Results
-------

The first table gives the benches with the port-A write driver, the OUT wire loads and the
fresh wake, on the schematic, from the clean-clone CI run of 2a8bb91.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - senseread_margin_v (worst case, the row)
     - 0.512 V
     - 0.344 V
     - 0.567 V
     - 0.344 V
     - 0.474 V
   * - senseread_margin_a_v / _b_v / _fresh_v
     - 0.521 / 0.520 / 0.512 V
     - 0.351 / 0.344 / 0.400 V
     - 0.569 / 0.567 / 0.573 V
     - 0.353 / 0.344 / 0.424 V
     - 0.477 / 0.474 / 0.477 V
   * - senseread_open_a_v / _b_v / _fresh_v (at the latch opening)
     - 0.152 / 0.353 / 0.152 V
     - 0.098 / 0.104 / 0.188 V
     - 0.083 / 0.486 / 0.187 V
     - 0.069 / 0.072 / 0.166 V
     - 0.227 / 0.239 / 0.174 V
   * - senseread_fresh_wake_ns (CLK to the fresh port's wake)
     - 0.84 ns
     - 1.29 ns
     - 0.61 ns
     - 1.13 ns
     - 1.11 ns
   * - senseread_fresh_restore_ns (wake to SEN)
     - 0.74 ns
     - 0.95 ns
     - 0.64 ns
     - 0.71 ns
     - 0.92 ns
   * - senseread_fresh_out_at_sen_v
     - 0.492 V
     - 0.334 V
     - 0.566 V
     - 0.412 V
     - 0.386 V

The offset figures of that run (port A, 30 samples, mean minus and plus three sigma) are
-13.8 / +32.7 % at tt, -33.0 / +34.7 % at ss_cold and -29.6 / +34.8 % at sf_cold, and the
read-end margin (worse port, mean minus three sigma) is 0.20, 0.22 and 0.18 ns.

The second table is from the clean-clone CI run of b2ac78e, before the port-A driver, the
OUT loads and the fresh wake were in the benches, with the ``weiro_dummy``,
``weiro_bitcell`` and ``weiro_blbias`` schematics of that commit.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - senseread, senseread_margin_v
     - 0.501 V
     - 0.335 V
     - 0.572 V
     - 0.322 V
     - 0.473 V
   * - senseread, senseread_open_v
     - 0.122 V
     - 0.086 V
     - 0.200 V
     - 0.064 V
     - 0.139 V
   * - senseread, senseread_latch_ns (SEN to latch open)
     - 0.68 ns
     - 0.94 ns
     - 0.55 ns
     - 0.79 ns
     - 0.87 ns
   * - senseread, senseread_zero_ns
     - 0.32 ns
     - 0.47 ns
     - 0.28 ns
     - 0.38 ns
     - 0.40 ns
   * - senseread, senseread_one_ns
     - 0.36 ns
     - 0
     - 0
     - 0.72 ns
     - 0.40 ns
   * - senseread, senseread_turn_mv
     - 25.2 mV
     - 32.4 mV
     - 25.6 mV
     - 27.0 mV
     - 22.3 mV
   * - senseread, senseread_idd_ua
     - 85.8 uA
     - 42.9 uA
     - 128.9 uA
     - 53.3 uA
     - 68.0 uA
   * - senseread, senseread_restore_ua
     - 71 uA
     - 35 uA
     - 132 uA
     - 49 uA
     - 50 uA
   * - senseread, sense_swing_mv
     - 102.0 mV
     - 122.3 mV
     - 103.0 mV
     - 105.2 mV
     - 107.9 mV
   * - senseread, sense_idle_ua
     - 7.3 uA
     - 7.2 uA
     - 7.3 uA
     - 7.8 uA
     - 4.9 uA
   * - senseread, latch_threshold_v
     - 0.607 V
     - 0.543 V
     - 0.665 V
     - 0.580 V
     - 0.516 V
   * - senseop, senseop_min_margin_mv
     - -125.3 mV (MLPB, stored 1)
     - -120.8 mV (MNB, stored 0)
     - -160.3 mV (MLPB, stored 1)
     - -106.9 mV (MNB, stored 0)
     - -132.5 mV (MLPB, stored 1)
   * - senseop, MNB at balance
     - 18.6 mV
     - -52.6 mV
     - 114.3 mV
     - 3.7 mV
     - -33.9 mV
   * - senseop, vbn_below_vdd_mv
     - 198 mV
     - 51 mV
     - 342 mV
     - 75 mV
     - 217 mV

Every corner reads both data on both ports, and OUT is on the side of the data when the
latch opens. A zero in senseread_one_ns means that OUT started below the crossing level
and stayed there. The turn is mostly a dip of OUT for a stored 0 just after SEN rises, and a stored 1
rises by a similar amount before it turns.

The bitcell's read and write margins with this amplifier are in the README (rnm and
wnm, schematic).

Offset statistics
-----------------

The ``sense_offset`` row takes the port-A amplifier, whose bitline carries the idle write
driver, because that is the column to be drawn. Without mismatch the port-A and port-B
amplifiers trip at the same current to 0.001 points, and the worse of two independent
samples would only add a second draw to each sample (its spread is 12.5 % against 11.0 %
for one amplifier at ss_cold). The bench prints the port-B figure beside it.

We ran the DC part of the ``offset`` bench (window cells, both amplifiers, dummies and the
latch threshold, without the read through the self-timed end) with 200 samples at ss_cold
and sf_cold, on the schematic of the working tree after e95d8bc. The confidence interval of
sigma is the 95 % interval from the normal approximation, sigma (1 +- 1.96 / sqrt(2 (n - 1))).

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean
     - Sigma (95 % interval)
     - Mean - 3 sigma
     - Mean + 3 sigma
   * - ss_cold, port A
     - -2.34 %
     - 11.01 % (9.93 to 12.09)
     - -35.4 %
     - +30.7 %
   * - sf_cold, port A
     - -0.44 %
     - 10.46 % (9.43 to 11.49)
     - -31.8 %
     - +30.9 %
   * - ss_cold, port B
     - -3.12 %
     - 10.66 %
     - -35.1 %
     - +28.9 %
   * - sf_cold, port B
     - -1.20 %
     - 10.19 %
     - -31.8 %
     - +29.4 %

At sf_cold the 3-sigma offset is within the design aim of 34 %. At ss_cold it is 35.4 %,
within the 40 % row but over the aim, and with sigma at the top of its interval it would
reach 38.6 %. The spread comes mostly from the window cells themselves. Split by source
over the same 200 samples, the cells' own mismatch (the window centre and half-window moving
with the sample) gives 9.8 % of sigma at ss_cold and 9.2 % at sf_cold, the amplifier
(trip current less the dummy current) 3.5 % and 3.6 %, and the dummy 2.3 % and 2.1 %. A
perfect amplifier and dummy would still leave about 29 % at 3 sigma, so larger matched
pairs alone gain little: four times their area would bring ss_cold to about 33 %, at the
cost of the bitline and reference capacitance that sets the read speed. Centring the dummy
at ss_cold, where it sits 2.3 points low, gains as much. No attempt has been made yet, so
the aim stands open in the pending list.

Open points
-----------

- Stack headroom, see above. The three points fail at every corner that was run.
- The margin at the latch opening is 64 mV at sf_cold and 86 mV at ss_cold (senseread,
  CI run of b2ac78e). It comes
  from the skewed equalizer, whose offset from the latch threshold moves with the corner,
  so a replica that holds a fixed offset would be better.
- Read current. A reading amplifier with its cell and dummy draws 85.8 uA at tt in the
  read phase and 71 uA in the restore phase (senseread, CI run of b2ac78e), most of which is the wake of its stack and
  switches. Only the amplifiers of reading ports wake.
- EQ is no longer used inside the cell.
- The idle write driver loads BLA with more than its n-well. With EQ low its restore
  pairs' diode nodes float, and the common-gate devices, which stay on, hang those nodes
  on BLA. A voltage ramp on BLA of an idle driver drew about 62 fF at 0.5 V/ns and
  65 fF at 0.1 V/ns (ss_cold, scratch deck, schematic). A stored 0 therefore crosses
  0.12 ns later on port A than on port B at ss_cold, and at tt and ff_hot port A's OUT is
  only 152 mV and 83 mV past the threshold as the latch opens, against 353 mV and
  486 mV on port B (senseread, working tree, schematic). Loading REF to match made port A
  worse (see the design notes), so REF carries no extra load. Cutting the restore pairs
  from BLA in the read phase would remove the load at its source.
- The trip current sits 8.3 % above the window centre (I0 - I1)/2 at tt, 0.7 % below it at
  ss_cold and 1.0 % above it at sf_cold (offset, means of 30 samples, CI run of b2ac78e). An
  all-NMOS stack cannot follow the cell across corners, so its lowest device was set to
  even out the 3-sigma extremes (-15.5 / +32.1 % tt, -33.9 / +32.4 % ss_cold,
  -30.8 / +32.8 % sf_cold).
