Design review
=============

The plan was read against the specification before design work, and again after each change of the architecture. Each finding is kept below with its failing case, its severity, the fix and the test or run that covers it here. A run named as pending is listed in the pending list of the sign-off configuration until it exists.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Dummy cell on the bitline adds to a stored 0 instead of splitting the window, so half of all bits read wrong
     - serious
     - Second held input per amplifier, a reference line carrying only the dummy
     - ``pattern`` (both data values on every bitline), ``offset``
   * - Diode mirrors in the bitline stack need 1.11 to 1.31 V at ss_cold
     - serious
     - Current-source loads, no diode in the bitline stack, gate budget VGS(n) + VSG(p) within VDD less 100 mV
     - ``pattern`` and ``offset`` at ss_cold and sf_cold, ``senseop`` operating point with Vds - Vdsat of every stack device
   * - One shared VBL rail droops 100 to 150 mV in cycles 2 and 33
     - serious
     - Every bitline held locally from VDD and VSS, BLAB floating during a port-A read and restored before the next one
     - ``pattern`` ``swing_mv``, worst of 48 bitlines, every corner
   * - Two readers on the 0 node cut I0 to about 0.85 of its one-port value
     - serious
     - Half-window taken with two readers, dummy centred there
     - ``offset`` with port B also reading the selected cell
   * - A 128-clock READY wait makes the pattern five times longer
     - serious
     - READY at the first clock after reset, the wait only after standby
     - pattern CPU time recorded in the datasheet; 128-clock wake in the logic bench (pending)
   * - Full-swing OUT from a rail is 3 to 4 ns late
     - serious
     - OUT equalized to the latch threshold in the restore phase
     - ``pattern`` ``access_ns``, every corner
   * - Read-modify-write races the latch at the falling edge
     - serious
     - Write phase is NOT CLK AND NOT CLKD, after the latches close
     - ``hazards`` read-modify-write at every corner
   * - Read phase opens on the old address, idle outputs overwritten
     - serious
     - Read phase is CLK AND CLKD, each latch open only in its own port's read phase
     - ``rwa`` idle cycles, ``pattern``
   * - Restore charge and time not budgeted
     - serious
     - Restore within 10 mV of VBL before the next read phase, strong local restore in the restore phase
     - ``pattern`` cycle 33, ``power``
   * - Write wordline against the next address at ff_hot
     - minor
     - Write phase ends at the rising edge, before the new address arrives
     - ``hazards`` and ``rwa`` at ff_hot
   * - Port-A dummy fired during writes
     - minor
     - Dummy wordlines come from the replica row in the read phase only
     - ``pattern``
   * - Amplifiers kicking VBN and VBP together
     - minor
     - Decoupling on both, stability in every load state
     - ``stability``
   * - Standby current from cell leakage above 1 uA at ff_hot
     - minor
     - Stretch row, reported
     - ``standby`` at ff_hot
   * - A clock stopped in standby leaves a wordline on
     - minor
     - STANDBY registered, clearing every enable
     - ``wake`` standby with the clock stopped high
   * - RNM_H may be worst at fs with 1.32 V and 85 C, outside the five corners
     - minor
     - One crossing run, recorded
     - ``rnm`` crossing run (pending)

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - No port-A read of opposite data right after a write, so a bitline still low from the write helps the read and a floating low BLAB acts as a weak write
     - serious
     - Cycle 33 reads word 14 after the write of word 15, cycle 34 reads word 15, and the restore phase brings both port-A bitlines back
     - ``pattern`` cycles 33 and 34, every corner
   * - CLKD and access signed off without the control logic's clock tree, so a port that reads and then idles can lose its data out
     - serious
     - A kit clock-buffer chain stands for the routed clock tree in front of the co-simulation bridges, and the CLKD replica is set from that path with 25% to spare
     - ``rwa`` (port B reads in one cycle and idles in the next) at every corner; flow slack (pending)
   * - A short reset in standby or during wake-up raises READY before the bias has settled
     - serious
     - RST_N must stay low for 1 us whenever it is asserted in standby or before READY has risen, and STANDBY must fall within the first 50 ns of such a reset, since the bias starts only then; slew boosts in the bias recharge the macro's reservoir within that time
     - pin table in the datasheet; ``wake`` leaves standby through a 1 us reset; ``startup`` gives the settling time with the reservoir

Review of the second-round changes
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Dummy wordline driven straight from the read phase leads the row by 0.3 ns at ss_cold
     - serious
     - A replica row in each decoder drives the dummy wordline and the sense enable
     - ``pattern`` at ss_cold; ``decoder`` skew between DWL and the slowest row
   * - OUT held at mid-rail keeps the latch input inverters conducting
     - serious
     - OUT equalized only in the restore phase, parked at VSS otherwise
     - ``power`` at tt, ``standby`` at ff_hot
   * - 128 wake clocks make hazards the longest run
     - serious
     - Hazards leaves standby through a 1 us reset with the clock stopped
     - hazards, rwa and wake run times recorded next to the pattern's
   * - Access budget without the buffer after each bridge, fixed CLKD margin
     - minor
     - Buffer row of 0.20 ns and a CLKD margin of 25% of the tracked path
     - ``pattern`` ``access_ns``, ``hazards`` at ff_hot
   * - The clock-buffer chain stands for the latest register only
     - minor
     - The flow reports the earliest clock-to-output too, and hazards at ff_hot runs once with the chain set to it
     - pending with the flow
   * - A reset in standby with the clock stopped turns the bias on
     - minor
     - Bias off while RST_N is low and the STANDBY pin is high (``bias_off`` in the control logic)
     - ``wake`` (reset asserted while STANDBY is still high), logic bench (pending)
   * - Restore pairs add a third load state on VBN and VBP
     - minor
     - Stability bench runs every amplifier on, every one off, and restore on
     - ``stability``
   * - Push-pull gate budget does not close at ss_cold with ordinary connections
     - serious
     - Weak inversion with wide devices, the PMOS common-gate device in its own n-well tied to the bitline, VBL at or a little above 0.54 V
     - ``senseop`` at ss_cold, ``pattern`` at ss_cold and sf_cold

Review of the first circuit
---------------------------

The first circuit was read block by block, its pattern rerun at tt and ss_cold, its worst read broken down by stage, its control logic taken through the kit's stock flow, and the macro run on a read case that the pattern does not contain. Every finding below is serious.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A stored 0 read by ports A, B and C at once, right after a write of the same word, takes 5.25 ns at ss_cold while the pattern meets 4.96 ns
     - serious
     - Every read case is timed, and the time is recovered in the enables, the replica row and the sense start
     - ``hazards`` ``access_ns`` with its own row at tt, ss_cold and ff_hot
   * - Address to decoder enable takes 1.41 ns, because minimum AND and OR gates drive 20 to 50 um of gate
     - serious
     - Read enables are one ``and3_2`` from the read phase, port A's enable an ``or2_2``, the write enable a ``buf_8``
     - stage times of ``pattern`` and ``hazards`` at ss_cold
   * - Port A's dummy wordline leads its row by 0.31 ns, because the replica row skips the read-or-write OR2
     - serious
     - The replica row's enable passes through an identical ``or2_2``
     - ``pattern`` ``dwl_lead_a_ns`` and its B and C twins, each with a row
   * - The sense starts from railed gain nodes, a stored 1 is never driven, and data out swings the wrong way and back on repeated reads
     - serious
     - Gain nodes tied to their reference twins at the balance levels, released by SEN, OUT driven for both data, REF held at VBL with a matched load
     - ``senseread`` margin for both data with its own row, ``hazards`` ``dout_glitches`` with its own row
   * - Headroom was checked at balance only, and the common-gate NMOS sits 111 mV in triode with a stored 0 at ss_cold
     - serious
     - ``senseop`` takes three points (balance, a stored 0 read by two ports, a stored 1) on both stacks, and the PMOS wells on BL and REF are carried as wire load
     - ``sense_headroom`` at every corner
   * - One buffer drives EQ into 64 loads, EQ falls 0.49 ns into the read phase at ss_cold, and BLA is 19 mV off VBL when its wordline rises at ff_hot
     - serious
     - EQ is buffered per port, and the write drivers' restore line has its own buffer
     - ``hazards`` ``bl_offset_at_wl_mv`` with its own row, also printed by ``pattern``
   * - The long benches were not converged, and a 100 ps step with ``xtrtol`` 7 reads access 0.2 ns late at ss_cold
     - serious
     - Step and tolerances chosen where access and swing stop moving on the whole macro at ss_cold
     - the study in the macro notes
   * - A reset taken in standby reloads the wake count, so READY rises about 20 ns after the bias starts
     - serious
     - The wake count restarts when the bias turns on
     - the Icarus reset test (``logic_reset``)
   * - The supply current is 2.30 mA at tt against 2.0 mA
     - serious
     - A self-timed end of each port's read phase, held until CLK falls
     - ``power`` at tt
   * - The control logic's outputs arrive 0.78 to 0.94 ns after the CLK pin at the slow corner, later than the CLKD replica assumed
     - serious
     - The clock-tree stand-in gives the flow's latest figure at ss_cold, and CLKD is 25% later than the latest address at every corner
     - ``clkd`` ``clkd_margin_pct`` with its own row

Review of the changes after the first circuit
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A latch transparent for the whole read phase passes the parked OUT 0.8 ns before SEN at ss_cold, so a repeated read of a 1 on port B glitches
     - serious
     - Each latch opens on a tap of its replica row's delay, after SEN
     - ``hazards`` ``dout_glitches`` at tt, ss_cold and ff_hot
   * - A self-timed read end at 25% over the nominal sense cuts off a column at the 3-sigma offset limit
     - serious
     - The end tap covers the sense at 60% of the signal plus the latch's setup, and holds until CLK falls
     - ``offset`` ``read_end_margin_ns``, reading through the real end and latch, with its own row
   * - The first port-A read after a write would precondition on a bitline still at VSS, and drag REF below VBL
     - serious
     - A self-timed write pulse, and the write drivers restore both port-A bitlines in the rest of the write phase
     - ``write`` ``write_pulse_ratio`` and ``restore_mv``, ``rwa`` reads after writes of both data, pattern cycle 33
   * - The current budget was not rebuilt from measured rates
     - minor
     - The plan's table is rebuilt on 80 uA an amplifier for 25% of the cycle
     - ``power`` at tt
   * - The access budget dropped three lines without a change
     - minor
     - The measured buffer, decoder and latch figures are kept
     - ``pattern`` and ``hazards`` ``access_ns``
   * - The 30-minute CI aim was dropped silently
     - minor
     - The macro notes say that it is not met and record every whole-macro bench's CPU time
     - the macro notes

Review of the held lines and the supply margin
----------------------------------------------

The held lines, the bias loop and the supply were read again against the rows that stayed open after the read path was closed, with a short bench that wakes and parks all 48 amplifiers in every cycle and with each block of the power run on its own supply.

All figures in this table are from the schematic: the held lines from ``biasload`` and ``hazards`` in the clean-clone CI run of b2ac78e, the replicas at rest from a scratch operating point of the bias and reservoir, the sag from scratch copies of the ``write`` bench, and the dummy's position from ``offset`` with 30 samples in the CI run of 359d5b0.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Every port reading in every cycle leaves the held lines 15 to 36 mV from VBL at SEN, because a parked line drifts on its weak holds and the restore phase does not bring it back in time
     - minor, because each reference line moves with its bitline
     - Open. Stronger holds help the read ports but would draw over 100 uA per column while a port-A bitline is written to VSS
     - ``biasload`` ``bl_offset_at_sen_mv`` with its own row, ``hazards`` ``bl_offset_at_wl_mv``
   * - The bias loop holds its replicas 8 to 14 mV below VBL at rest, because a single stage with its output load near triode must also supply the reservoir's gate leakage
     - minor
     - Open. Cascodes on the VBN pair help at tt and ss_cold only, so a slow trim beside the present amplifier is the next step
     - ``biasload`` ``replica_n_offset_mv`` and ``replica_p_offset_mv``
   * - The write driver's restore followers float when RSTA falls, and BLA and BLAB sag 20 to 30 mV within 1 ns, so RSTA cannot be shortened to save current
     - serious for the supply aim
     - Open. Switching the followers by their gates stops the sag, but leaves the gates floating in the operating point and while the clock is stopped, and a shorter RSTA still saves no charge (write driver notes)
     - ``write`` ``restore_mv`` at five corners, ``power`` at tt
   * - The stack headroom needs a load that is not a diode, and a resistor-loaded first stage needs a second stage that fits in 1.08 V
     - serious for the headroom row
     - Open. Four attempts are recorded in the design notes
     - ``senseop`` ``senseop_min_margin_mv``
   * - The dummy sat 5.8 % below the window centre (I0 - I1)/2 at ss_cold, the corner with the worst 3-sigma offset
     - minor
     - The dummy's lowest device is at minimum length, which evens out the 3-sigma offset over the corners
     - ``offset`` at tt, ss_cold and sf_cold with 30 samples

Review before the column is drawn
---------------------------------

The read path was read again against the column that is about to be drawn: the loads that the drawn port-A column will carry, the first read of a port that was parked, the spread of the offset estimate, the slowest condition of the ranges, the standby current and the time that CI leaves for the column and the model. A held-out 34-cycle sequence that no bench contains read every bit with no glitch at every corner (schematic, before this review), so the findings below are about the benches and the margins, not about a failing read.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The sense benches read a port-B bitline. A port-A bitline carries the write driver and its n-wells, and a stored 0 reads 0.12 ns later on it at ss_cold
     - serious, because the sense rows described the wrong column
     - The write driver carries its wells as estimated loads, and ``senseread`` and ``offset`` read a port-A bitline with its idle driver beside the port-B case and print the worse
     - ``senseread`` ``senseread_margin_v``, ``offset`` ``offset_pct`` and ``read_end_margin_ns``, each the worse of the two ports
   * - No OUT carried its wire to the latch. 10 fF on OUT cut the senseread margin at sf_cold from 0.322 to 0.253 V
     - serious
     - 10 fF on every OUT in the column, the array and the sense benches (about 50 um from the amplifier rows to the farthest latch row)
     - ``senseread``, ``offset`` and every whole-macro bench
   * - A port that starts to read wakes only when its registered enable arrives, and no bench timed that fresh wake
     - serious
     - ``senseread`` wakes a parked port at the registered enable's time, through the macro's CLKD replica and decoder, with the loaded OUT. The equalizer needed no change in that bench
     - ``senseread`` ``senseread_margin_fresh_v``, part of ``sense_out_margin``
   * - The reference line does not carry the port-A bitline's load. The idle driver loads BLA with about 62 fF at a read's edge rate, far more than its wells
     - minor, because port A still reads with margin
     - Open. A matched MIM capacitor on REF made port A worse (design notes), so the restore pairs must be cut from BLA in the read phase
     - ``senseread`` ``senseread_open_a_v``, ``offset`` ``read_end_margin_a_ns``
   * - Thirty samples estimate sigma to about 13 %, so a 3-sigma offset near 34 % is not clearly inside 40 %
     - minor
     - 200 samples of the port-A case at ss_cold and sf_cold outside CI, with their confidence in the sense amplifier notes
     - ``offset`` with 30 samples in CI, the 200-sample runs in the sense amplifier notes
   * - The disabled bias drew 28 uA at ff_hot through the floating n-well of its VBP pair
     - serious for the standby stretch row
     - Every node of the bias parked to a rail, with a header and a foot so that only minimum-length switches carry the supply
     - ``standby`` ``bias_off_ua`` with its own row, and the split by block
   * - Slow and hot (ss, 1.08 V, 85 C) is the slowest condition of the ranges and no run covered it
     - minor
     - The block benches and the pattern ran there once, outside CI
     - the crossings notes
   * - CI took 89 minutes and left no room for the column and the model
     - serious
     - The former hazards program runs as three benches side by side (``hazards``, ``rwa``, ``wake``), the noise-margin benches at a converged 50 ps step and the offset bench with coarse and fine sweeps
     - the run times in the macro notes
   * - RSTA dipped for about one gate delay at the rising edge after a write
     - minor
     - The write tail is held one buffer longer into an OR3
     - ``write`` ``restore_mv``, ``rwa`` reads after writes
   * - The rnm bench had no restore phase, so lines sat 80 mV above VBL and the read margin read 20 mV high
     - serious
     - The bench restores first; access devices 0.18 um, pull-downs 1.1 um
     - ``rnm`` ``rnm_mv`` at five corners
   * - A port that read and then idles wakes for 0.3 to 0.9 ns on the previous cycle's enable
     - minor, it costs charge and latch crowbar current only
     - Open. EQ of a port is gated by its registered enable, which changes only after the clock edge. A latch on the enable pin, transparent while CLK is low, would give the new enable at the edge, but it adds a control-logic output and touches both harnesses and the flow
     - ``power`` at tt
