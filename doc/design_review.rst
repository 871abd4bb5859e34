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
     - ``hazards`` idle cycles, ``pattern``
   * - Restore charge and time not budgeted
     - serious
     - Restore within 10 mV of VBL before the next read phase, strong local restore in the restore phase
     - ``pattern`` cycle 33, ``power``
   * - Write wordline against the next address at ff_hot
     - minor
     - Write phase ends at the rising edge, before the new address arrives
     - ``hazards`` at ff_hot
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
     - ``hazards`` standby with the clock stopped high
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
     - ``hazards`` (port B reads in one cycle and idles in the next) at every corner; flow slack (pending)
   * - A short reset in standby or during wake-up raises READY before the bias has settled
     - serious
     - RST_N must stay low for 1 us whenever it is asserted in standby or before READY has risen, and STANDBY must fall within the first 50 ns of such a reset, since the bias starts only then; slew boosts in the bias recharge the macro's reservoir within that time
     - pin table in the datasheet; ``hazards`` leaves standby through a 1 us reset; ``startup`` gives the settling time with the reservoir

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
     - hazards CPU time recorded next to the pattern's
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
     - ``hazards`` (reset asserted while STANDBY is still high), logic bench (pending)
   * - Restore pairs add a third load state on VBN and VBP
     - minor
     - Stability bench runs every amplifier on, every one off, and restore on
     - ``stability``
   * - Push-pull gate budget does not close at ss_cold with ordinary connections
     - serious
     - Weak inversion with wide devices, the PMOS common-gate device in its own n-well tied to the bitline, VBL at or a little above 0.54 V
     - ``senseop`` at ss_cold, ``pattern`` at ss_cold and sf_cold
