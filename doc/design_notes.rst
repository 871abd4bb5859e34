Design notes
============

Each design failure met while building Weiro is kept here with its cause and its fix. Figures are from the schematic unless a note says otherwise.

Bitcell
-------

- The first cut (r = 2) read 140 mV of RNM at tt with every line held, against 207 mV from the closed form. The closed form leaves out the second node's readers and the body effect and reads 40 to 100 mV high, most at the hot corners. We set r from the ``rnm`` bench instead and reached r = 6.7 (pull-downs 1.0/0.13 um), keeping pull-up over access at 0.46 for the write margin, before that bench was found to skip the restore phase (below).
- At r = 5.3 the read margin was 142 mV at fs_hot with the real blocks and BLAB released. The pull-downs went from 0.8 um to 1.0 um, which gave 159.8 mV.
- A wide long-channel dummy (0.6/1.0 um) drew 38 uA at tt and 33 uA at ss_cold against window centres of 15 and 9 uA, because the cell's narrow short devices slow down far more at ss_cold. The dummy is now built from minimum-width devices that track the cell.
- A dummy stack of small devices with the DWL switch on top let the saturated switch set the current, with a sigma of 0.61 uA at tt. The switch moved to the VSS end, where it sits in triode (0.45 uA), and the lowest stack device was lengthened to centre the current, because lengthening the top one only made it a cascode.
- The first write-margin search judged the cell while its wordline was still high and saw an intermediate state. A write is now judged after the wordline falls.
- The ``rnm`` bench held EQ low and raised RDA, SEN and DWL with no restore phase, so every line rested on the weak holds 78 to 85 mV above VBL when the wordlines rose, and the bench read the worse stored value 14 to 22 mV high. The pull-downs (r = 6.7) had been sized on it. With the macro's restore phase and the cell in its 16-cell column the margin at fs_hot was 149.4 mV against 150 mV (179.4 mV on the former bench, ``rnm``, schematic). The bench now reads as the macro does.
- Sizing attempts on the corrected bench (``rnm`` and ``wnm`` at fs_hot, ff_hot and sf_cold, ``power`` at tt, schematic, scratch trees). 1.4 um pull-downs gave 173.2 mV of read margin and 156.6 mV of write margin, but raised I0 with two readers by 7.6 % at tt and the supply current from 1.9942 to 2.0016 mA, before the dummy would have followed I0. 0.30 um pull-ups left I0 alone but cut the write margin at sf_cold to 95.4 mV. 0.25 um pull-ups with 1.2 um pull-downs gave 171.7 mV and 121.1 mV, with I0 up 4.8 %.
- The minimum 0.15 um access device has a lower threshold than a wider one (narrow-width effect), so a stored 1's access device, which works near its threshold with VDD - VBL of gate drive, fed the line more current and pulled the 1 node down. 0.2 um access devices alone raised the margin at fs_hot to 166.2 mV with I0 unchanged (``rnm`` at fs_hot and ``rnm_cell_current``, schematic, scratch tree). The cell now has 0.18 um access devices and 1.1 um pull-downs: 172.9 mV at fs_hot, 156.9 mV of write margin at sf_cold, I0 within 0.6 % of the former cell at tt and 1.9945 mA of supply current (``rnm``, ``wnm``, five corners, and ``power`` at tt, schematic). The dummy's switch follows the access width, so that DWL still carries one port-A cell's gate load.
- The ``rnm_cell_current`` operating point lost the stored data of every cell at ss_cold, because gmin stepping ignored the ``.nodeset`` levels. The cells now start from ``.ic`` and are read at the end of a 4 ns settling transient.

Sense amplifier and bias
------------------------

- A PMOS enable switch between the reference diode and its common-gate device had about 0.6 V of gate drive at ss_cold. It dropped 0.21 V and pushed the device into triode, so OUT was high with no bitline current. The switches moved to the mirror sources, where the gate drive is full.
- An output pull-up mirrored from the diode node made the trip point follow the bitline voltage (crossing near 10 uA instead of at the dummy current). The pull-up is now driven from the bitline-side drain node.
- The OUT park device, gated only by the inverted sense enable, fought the equalizer during the restore phase, so OUT settled at 0.37 V and the bitline 90 mV low. The second cut lengthened the park device to 0.15/2 um instead of adding a series switch, which still leaves it on during the restore phase (see the write driver notes).
- The bitline stack kept 35.7 mV of Vds - Vdsat at ss_cold (MNB) and 47.7 mV at ff_hot (MLNB) against 50 mV. Wider PMOS loads alone (48/0.3 um) fixed ss_cold but slowed the read to 0.84 ns at tt, because a lower VSG lifts DN and DN then has further to fall before MPO turns on. NMOS load width alone could not meet both corners, because ss_cold is short on MPB and ff_hot on MLNB. The loads are now 32/0.35 um (PMOS) and 24/1.5 um (NMOS) with a 32 um MSP, which gives 55.7 mV at ss_cold and 63.7 mV at ff_hot (senseop, five corners). Larger NMOS loads (32/2 um) slowed the idle bitline after power-up to 870 ns at tt, because their gates hang on DPR, which floats with SN and REF while idle.
- Gating the OUT park device by the inverted EQ, so that it is off in the restore phase, met the restore row, but it then loads OUT in the read phase and cut the stack headroom at ff_hot from 63.7 to 41.1 mV (senseop). The park device stays on the inverted SEN until a series switch can be afforded.
- Raising VBL to help the PMOS half cut the NMOS half's headroom to 3 mV at ss_cold. The divider now puts VBL a little below VDD/2.
- Standby release took 1143 ns at ss_cold, slew-limited into about 4.4 pF of decoupling and gate load. The bias amplifiers' tail currents were doubled, which gave 802 ns.
- The bias replicas rested 22 to 37 mV below VBL because the loop amplifiers had a gain of about 17, with their output loads at the edge of saturation. Wider VBN loads and longer pairs brought the offset to about 11 mV at ss_cold, which is still listed as pending.
- Halving the bias amplifiers' tails to save current slowed the standby release to 1.7 us at ss_cold, because VBP must slew its decoupling down from VDD. Two reference currents were kept in the VBP tail only, and the divider current was halved to pay for it.
- With EN low the bias still drew 5.8 uA at tt and 30 uA at ff_hot, because a floating amplifier node turned on a mirror device. Pull-off devices on both amplifier outputs brought tt to 4.2 uA. The rest flows into the floating n-well of the VBP pair and is listed as pending.
- The ngspice ternary operator on vectors returned the wrong branch in the startup bench. It was replaced by an ``if`` block.

- After a reset held in standby, the two reads at ss_cold failed in 33 bits (hazards). The macro's 35 pF reservoir on VBN and VBP is discharged in standby, the VBN amplifier can source only one reference current and the VBP amplifier can sink two, and the VBP tail falls into triode during the slew at ss_cold. VBN had reached 0.52 V of its 1.00 V at the first read, and the held read bitlines fell to about 0.1 V. The startup bench had lumped only 3.9 pF on each line, so it did not show this (3.7 us with the reservoir added). Each bias amplifier now has a slew boost, a 12x mirror of the reference switched onto its line while the VBL side of its pair carries more than 3/4 of the tail. The startup bench carries the reservoir, and the standby release settles in 628 to 717 ns (startup, five corners).
- A boost threshold taken as a fraction of the reference current never tripped on VBP at ss_cold, because the tail itself collapses there. The VBP boost compares copies of one finger of each pair device instead.
- Parking the VBP boost's sensor node high in standby leaked about 10 uA through the pair copies into the floating well. It is parked low.

- A third cut of the amplifier with its output pull-down's source on SN let the parked OUT pull BL about 100 mV below VBL through MPB, MLNB, SN and the pull-down. Nothing may join SN to OUT.
- In the same cut, a stored 1 never pulled OUT down while the pull-down's gate hung on DP, because DP balances at about 0.26 V at tt, well below a short NMOS threshold. A pull-down must mirror a load diode's geometry to conduct at balance.
- Output devices of 0.13 um length starved at ss_cold, where the output stage then carried almost no standing current and a stored 1 left OUT on the wrong side of the latch threshold.
- The senseop operating point lost a stored 0 with ``.nodeset`` on the cell nodes. The bench now sets the cells with ``.ic`` and reads the devices at the end of a 6 ns settling transient.

- With the 32 um MSP gate directly on the port's IDLE line, IDLE rose slowly after the read and OUT was not parked. A local inverter pair now drives MSP, and the macro's IDLE gates are ``sg13g2_nor3_2``.
- A stored 1 was still on the wrong side of the latch threshold when the latch opened, because DNR, loaded by about 25 um2 of PMOS gate, followed the dummy in about 1 ns. The loads went from 32/0.35 um to 16/0.25 um. This costs about 25 mV of VSG and with it stack headroom.
- Output mirrors with gain (MPO:MPM and MNO:MNM at 4:1 or 2:1) slowed the pull-down mirror node and the stored 1. The mirrors are 1:1.
- At ss_cold the pull-down mirror node started each read near VSS, because MPM charges it with about 1 uA, so MNO was nearly off and OUT rose for a stored 1. MTM presets that node to DPR until SEN rises.
- A 1 um DN tie left DN 14 mV below DNR when SEN rose at ss_cold. The tie is 4 um.
- A switched PMOS clamp on DN conducted near the latch threshold once the equalizer's replica was skewed, and moved the trip current by 12 uA (offset 49.7% at tt). The NMOS clamp MCL from VDD, gated by OUT, replaced it (3.2%, offset, tt, schematic).
- In the sense benches, IDLE glitched high between EQ falling and the read enable rising, and partly parked OUT. The benches, like the macro, start the read enable from CLKD.
- Operating points that contain kit delay cells failed at ss_cold (NaN, or timestep too small in the offset bench, and 3 of 30 mismatch samples there). The benches set ``.nodeset`` levels on the delay chains and control nodes, and the write bench uses ``noopiter``.

- The third-cut amplifier held its lines 11 to 15 mV below VBL at balance. The bias replicas had their drains at the rails and the amplifier's common-gate devices at the diode levels, so drain-induced barrier lowering gave them different currents at the same gate drive. The replicas now sit on copies of the amplifier's diodes, and the offset is 1.0 to 1.9 mV (restore-phase operating point, five corners, scratch deck).
- On waking, SN fell about 0.2 ns before SP rose, because the 32 um MSP was driven by a 1 um NMOS, so the stack's PMOS half pulled BL down first. The gate charge of that MSP and of its driver was also about 100 fC per read, a third of the amplifier's charge per cycle at tt. MSP is now 8 um and MSN 4 um, with a 2 um driver, and one amplifier's charge over a wake, 2 ns of restore and a park fell from 221 to 147 fC at tt and from 146 to 85 fC at ss_cold (scratch deck, one amplifier on 100 fF).
- The smaller MSP drops a few millivolts of SP at the stack current, and DN and a stored 0's bitline follow it. The stored-0 swing at ss_cold rose from 134 to 144 mV (senseread) and to 157 mV in the pattern, against 150 mV. A 4 um clamp MCL holds DN one smaller VGS below OUT, which gives 121 mV in senseread and 132.2 mV in the pattern at ss_cold (pattern, ss_cold, schematic, with the 52 um reference resistor).
- A weak always-on device beside each supply switch (0.15/4 um PMOS, 0.15/8 um NMOS) was tried, to keep the idle amplifier's nodes near their levels and make waking cheaper. The wake charge rose from 115 to 144 fC at tt and the idle BL moved from 66 mV above VBL to 69 mV below it, so the idea was dropped (same deck).
- A reference current lowered by 23% (52 um reference resistor) cut the read current by only 4% at tt, because the wake and the cell and dummy currents dominate, and with the 2 um clamp it raised the stored-0 swing at ss_cold from 134 to 146 mV (senseread), so it was first set aside. With the 4 um clamp (below) the same resistor moves the swing by 2 mV (121 to 123 mV, senseread, ss_cold), and it was taken for the supply current. It lengthened the bias startup to 899 ns at fs_hot against 1000 ns, because the idle bitline settles through the weak holds (startup, schematic).

- With the replicas and restore pairs centred, every held line of every port was still 8 to 11 mV below VBL at tt and 14 to 17 mV at ff_hot when a wordline rose (hazards, schematic). The lines follow VBN and VBP, and in a scratch hazards run with the bias nodes saved the replicas sat 8.5 mV (SN) and 1 mV (SP) below VBL before the first read and 12 to 20 mV below it once all three ports read, while the loop's unity gain lies at 0.4 to 0.5 MHz. The reference lines move with the bitlines, so the reads are unaffected, but the row restore_at_wordline stays open at tt and ff_hot.
- The supply current at tt was 2.67 mA, of which 1.64 mA went to the amplifiers (power bench with each block on its own supply, scratch copy). Waking only the amplifiers of reading ports, the smaller MSP and MSN, one delay cell less in the read end, and the centred bias brought it to 2.05 mA. A reference current lowered by 23% (52 um reference resistor), which the wider clamp MCL allows without raising the ss_cold swing, gives 1.97 mA (power, tt, schematic). The aim of 1.8 mA is not reached. The amplifiers still take about 1.1 mA, a third of it in the wake and park of every read, and the write drivers' restore pairs 0.25 mA.

- The held lines were 11.5 to 18.1 mV from VBL when a wordline rose (hazards, tt and ff_hot). A short bench that wakes and parks all 48 amplifiers every cycle (biasload) reads 22.7, 15.0 and 35.8 mV at tt, ss_cold and ff_hot, about twice the hazards figure, because every port reads in every cycle. It shows that the bias is only part of the cause. A parked line sits 63 mV above VBL in the operating point and drifts to about 100 mV below it on the weak holds once the amplifier parks, and the restore phase has not brought it back when SEN rises. VBP steps 17 mV down at the first wake, coupled through the PMOS wells on the lines, and the loop's few microamperes need about 200 ns to return it from 40 pF. Two bias-side attempts were made (biasload, tt, schematic). A doubled VBN tail left the boost threshold unscaled, so the boost stayed on and SN sat 56 mV above VBL (27.8 mV on the lines). About 19 pF more MOS decoupling per line (250/5 um MCN and MCP) gave 20.8 mV at a cost of about 2,500 um2. Neither was kept. The lines must park near VBL.
- The bias loop holds SN 7.9 mV (tt) to 14 mV (ss_cold) below VBL even in the operating point, because its transconductance of about 110 uS also supplies the reservoir's gate leakage (about 27 nA per 50/5 um device at tt, 150 nA at ff_hot), on top of the mirror's systematic offset (scratch operating point, schematic). A second gain stage would be needed.

- At rest, with the reservoir, SN sat 7.9 mV (tt), 13.5 mV (ss_cold) and 8.7 mV (ff_hot) below VBL and SP up to 11.2 mV above it (operating point of the bias and reservoir, scratch deck). NMOS cascodes on the VBN pair's drains, gates on AP, and 20/4 um VBP loads brought SN to -4.3 and -7.2 mV at tt and ss_cold and the held lines from 22.7 to 20.9 mV at tt and from 15.0 to 12.0 mV at ss_cold (biasload). At ff_hot SN went from -8.7 to -12.1 mV, because the pair's offset had partly cancelled the error from the reservoir's gate leakage (about 1.3 uA on VBN), and the held lines stayed at 36.2 mV. The startup slowed by about 30 ns at tt and ss_cold. PMOS cascodes on the VBP pair moved SP by less than 0.4 mV, because its error comes from the NMOS loads' diode node sitting 0.24 V above the output. A doubled VBN tail with its boost threshold scaled cut SN at ff_hot to -7.4 mV for 10 uA more. None was kept. A single stage gains only 10 to 30 with its output load at the edge of triode, and a Miller-compensated second stage needs about 50 pF against the 40 pF line, so the leakage error calls for a slow trim of limited range beside the present amplifier.
- Hold devices of 0.3/0.2 um in place of 0.15/2 um on BL and REF kept parked lines nearer VBL and brought the held lines from 22.7 to 17.6 mV at tt, and the replicas' error under load from 8.2 to 4.6 mV (SN) and from 13.8 to 6.8 mV (SP), for 1 uA more supply current (biasload, tt, scratch copy). 1/0.2 um holds gave 17.3 mV for 52 uA more. Neither was kept, because a port-A bitline written to VSS turns the NMOS hold fully on, and at twenty times the present W/L it would draw over 100 uA per column through each write pulse (the present hold draws about 7 uA). In that run the worst lines were BLAB, which sags when the write driver's restore ends (write driver notes), and the B and C bitlines, which fell a little further from VBL with each cycle as the bias lines drifted.
- Three attempts at the stack headroom replaced the four load diodes by kit ``rppd`` resistors from SP to DN and DNR and from DP and DPR to SN, with the bias replicas' drain diodes replaced to match (senseop, schematic, scratch variants). With 10 kOhm loads MNB fell into triode with a stored 0 at tt (7.1 mV) and ff_hot (-65.2 mV), because the stored-0 current grows from 32.7 uA at ss_cold to 56.8 uA at tt while VDD - VBL grows far less. A PMOS diode across each load mended MNB but itself ran in weak inversion with a stored 1, at about 80 mV of VSD (-37.7 mV at tt, -48.7 mV at ff_hot). With 8 kOhm loads and no diode every stack device keeps at least 55 mV (219.3 mV at ss_cold, 204.4 at sf_cold, 110.3 at tt, 55.1 at ff_hot, MNB with a stored 0 the worst), and DN - DNR is -0.135 V for a stored 0 and +0.105 V for a stored 1 at ss_cold. That first stage needs a second one, and an NMOS pair with PMOS diode loads has no room at 1.08 V: VGS plus VSG is 1.07 V, the pair sits in triode, OUT drifts up for both data, and a stored 1 never crosses the latch threshold at ss_cold (senseread margin 0.116 V at tt, failing at ss_cold). The committed amplifier is kept. A second stage that does not stack an NMOS VGS on a PMOS VSG (resistor-loaded pair into a common-source output) is the next step.
- A fourth attempt kept the 8 kOhm first stage and tried three second stages (senseop and senseread, schematic, scratch variants). A PMOS pair on DP and DPR had almost no signal, because in a read the dummy current is about 1.8 times the standing current, MPB and MPR nearly turn off, and DP sits 9.8 mV above VSS at ss_cold with a stored 0 moving it by only 6.5 mV; both data were read wrongly at ss_cold and tt. A resistor-loaded NMOS pair on DN and DNR could not drive an inverter, whose switching point did not follow the pair's balance level across corners (OUT low at balance at ss_cold, high at tt). With 105 kOhm pair loads and a 4/0.3 um PMOS gate on XB, XB took about 1.4 ns to settle, so the loads went to rhigh 0.5/26 um and the next stage's gates to 1/0.5 um. The pair followed by a differential NMOS pair with a PMOS mirror into OUT works: the headroom is 217.5 / 107.9 / 52.2 / 202.7 / 113.7 mV and the senseread margin 0.344 / 0.321 / 0.251 / 0.358 / 0.229 V (ss_cold / tt / ff_hot / sf_cold / fs_hot). It was not taken. Its 3-sigma offset at ss_cold is -40.19 % (30 samples, with the dummy at 0.17 um), OUT is only 43 to 77 mV past the latch threshold when the latch opens (49 to 208 mV now), a stored 0 crosses about twice as late, and the restore-phase current is 13 to 34 % higher and the parked amplifier's 5 uA higher, which the 2.0 mA supply row cannot absorb.
- The dummy's lowest device at 0.17 um left the dummy 3.8 % above the window centre (I0 - I1)/2 at tt and 5.8 % below it at ss_cold, where the 3-sigma offset was the worst of all corners (-35.3 %). At 0.13 um it sits +6.5 % (tt), -3.7 % (ss_cold) and -1.8 % (sf_cold) from the centre (offset, nominal, schematic), which evens out the 3-sigma extremes (-33.9 / +32.4 % at ss_cold, against -35.3 / +29.6 % before, offset, 30 samples, schematic).

- With EN low the bias drew 28 uA at ff_hot and 4.2 uA at tt (standby, CI run of b2ac78e, and scratch operating point). The VBP pair's n-well (TP) floated, and MAP2's drain at VBPA, tied to the parked VBP, forward-biased it. The well then fed MAP1 and MBP1, whose gates were on VBL at VSS. TP, SP, VBL and the new foot node FN now go to VDD in standby, and every other internal node to a rail.
- With every node at a rail the bias still leaked 0.78 uA at ff_hot (scratch operating point). Long-channel NMOS leak more per micrometre than minimum-length ones in this kit (15 nA/um at 16/1 um, 11 nA/um at 20/2 um, 2.6 nA/um at 4/0.13 um, ff_hot, 1.32 V across), and the VBN pair, the VBP load MMN2 and the replica MNRP carried the full supply. A 16/0.13 um PMOS header on the VBN amplifier's loads, MBNC and MRDN, and a 16/0.13 um NMOS foot on the VBP loads leave only minimum-length switches across the supply, and the bias draws 0.30 uA (scratch transient of the bias and reservoir, ff_hot).
- Parking XP low kept MBPS on from VBP, so the 48 um sink MBPI held VDD and leaked 0.71 uA at ff_hot. XP now parks high.
- VBL parked through RD1 alone took more than 300 ns to settle and sat 12 mV below VDD on the gate leakage of the VBN pair, so the bias still drew 0.52 uA 140 ns after entry. VBL now has its own PMOS park.
- The idle write driver loads BLA with far more than its n-well. With EQ low the restore pairs' diode nodes float, and the common-gate devices, which stay on, hang those nodes on BLA. A ramp on BLA drew about 62 fF at 0.5 V/ns and 65 fF at 0.1 V/ns (ss_cold, scratch deck, schematic), and a port-A stored 0 crosses the latch threshold 0.12 ns later than port B's at ss_cold (senseread, schematic, working tree after 7c74dbf). A MIM capacitor on REF to match that load lowered port A's margin at sf_cold from 0.353 to 0.342 V (about 15 fF) and 0.309 V (about 60 fF), and at ss_cold from 0.351 to 0.301 V (about 60 fF), because the slower reference side delays the amplifier's decision. REF therefore carries no extra load. Cutting the pairs from BLA in the read phase is the open fix.
- In the fresh-wake case of senseread the register model first delayed the enable by 1.43 ns at ss_cold instead of ``tlogic``, because the XSPICE ``d_dff`` adds its 1 ns default ``rise_delay`` and ``fall_delay`` to ``clk_delay``. Both are set to 1 ps, which gives the enable 0.85 ns after CLK, as the macro's co-simulation does.
- The senseread check first stopped with "OUT levels after SEN not found" once the fresh port started parked, because a parked OUT sits a few millivolts below VSS and the check treated a negative level as missing. It now looks only for its sentinel.
- With the old delay-cell CLKD in senseread (one ``dlygate4sd1`` in place of the macro's ``sd2``) and SEN through a single delay cell, the fresh port had only 0.21 ns from wake to SEN at ss_cold. senseread now takes CLKD from ``weiro_clkd`` and SEN from ``weiro_decoder``, which gives the macro's 0.95 ns.

- The offset bench's DC sweeps (1 mV steps for the latch threshold, 0.1 uA steps for each trip current) solved the whole deck, read-through columns included, at about 2,300 points and took 35 of its 58 s at tt. Each crossing is now found by a coarse sweep (10 mV, 1 uA) and resolved by a fine one around it (0.5 mV over 40 mV, 0.05 uA over 4 uA). The offsets agree with the single fine sweeps to 0.0004 points and the latch threshold to 0.01 mV (offset, tt, nominal, schematic, working tree after e24c574), and a run takes 60 s instead of 72 s on a loaded machine. A failed measure can leave 0 in its vector, so every crossing check now treats 0 as not found.

- With the port-A case beside the port-B case, ``offset_pct`` first took the worse of the two amplifiers in every sample. Both trip at the same current without mismatch, so that figure is the larger of two independent draws, and its 3-sigma spread at ss_cold was -40.5 / +34.7 % against -35.4 / +30.7 % for either amplifier alone (DC part of offset, 200 samples, schematic). The row now takes port A, the column to be drawn, and the bench prints port B beside it. The read-end margin, where the two ports differ by the driver's load, stays the worse of the two.

- The standby bench with every block on its own zero-volt branch from VDD did not finish within the sign-off's 35 minutes at tt or ff_hot on a loaded machine. The single-supply deck ran the first 60 ns (operating point and the three active cycles) in 363 s at tt, and the split deck had not done so after 13 minutes on the same netlists, side by side (scratch runs). The cause is not found. CI keeps the single-supply deck for the standby stretch row, the split deck runs outside CI, and the bias has its own short bench for ``bias_off_ua``.

- The bitline swing at ss_cold rose from 132.0 mV (CI run of b2ac78e) to 155.7 mV in the clean-clone CI run of 2a8bb91, against 150 mV. The worst lines are port B's stored-0 bitlines in the pattern's cycle 2, the first read of a parked port: it wakes at its registered enable and restores for only 0.95 ns, and with the 10 fF OUT wire loads that the column, array and benches now carry OUT rises later, so the clamp MCL takes the cell current later and BL falls from 0.541 to 0.386 V. ``senseread`` does not measure swing, so the fresh-wake case met its OUT row there. A clamp of 8 um instead of 4 um left the swing at 155.38 mV and slowed access from 3.86 to 3.97 ns (scratch pattern at ss_cold), and its gate load on OUT cut the senseread latch-open figure at ff_hot from 83 to 14 mV (senseread, five corners, scratch). So the clamp's timing is not the cause, and the 0.95 ns restore of a port that starts to read is the next suspect. The clamp stays at 4 um and the row is pending.

Write driver, wordline driver and decoder
-----------------------------------------

- An NMOS switch on EQ at the VDD side of the BLAB restore follower left the follower in triode, and the restore settled about 50 mV low. It is now a PMOS switch on the inverted EQ.
- Restore switches on the source side injected charge at the fall of EQ and pulled the floating BLAB down by about 0.28 V during the read phase. The switches moved to the drain side.
- A 24/0.5 um restore pair was slower than a 16/0.5 um one because of its own gate load on BLAB, and a 0.13 um pair rested 40 to 70 mV off VBL because its thresholds differ from the bias replica's. The restore pair now copies the replica's devices.
- 1.0 um write stacks did not flip the cell at ss_cold, because the idle sense amplifier pushed current into BLA during the write phase. The stacks went to 2.0 um. The cause in the sense amplifier is the OUT kick described below.
- The restore after a write settled 10 to 19 mV from VBL, and the late line was BLA, not BLAB. With EQ held for 3.6 ns BLA still ended 12 mV low at fs_hot, so most of it is a fixed offset: the amplifier's OUT park device stays on while MEQ ties OUT to BL and sinks 7 to 9 uA from BLA. The write driver now lends BLA its restore pair through a 2.0/0.13 um NMOS on EQ between BLA and BLAB (18.8 to 13.1 mV at fs_hot, write bench). A PMOS equalizer on the inverted EQ barely helped, because that signal is late and a PMOS conducts poorly near mid-supply, and a 4 um NMOS deepened the dip on BLA at the fall of EQ for little gain. The park device itself was fixed later (below).
- After the amplifier resize, writing a 0 kept only 94.8 mV of write margin at ss_cold and 58.7 mV at sf_cold (wnm, clean-clone CI run), against 200 and 146 mV before. The resize cost about 73 mV at sf_cold and the write driver's equalizer at most 3 mV (scratch copies of the wnm circuit with the earlier amplifier and driver). When the write pulls BLA down, MNB drags DN down and MPO dumps the charge of SP, which idles near VDD, onto OUT. With the larger SP, OUT rose to 1.05 V, turned on the clamp MCL and fed BLA from VDD through MNB, so BLA stayed above 0.1 V for 2.5 ns. A 0.5/0.13 um park device holds OUT harder, and the write stacks went to 4.0/2.0 um (167.7 mV at sf_cold with the park device on EQB and SEN, 195.6 mV with the present IDLE gate, wnm, schematic).
- The amplifier's OUT park device, gated by SENB with its source at VSS, stayed on while MEQ tied OUT to BL in the restore phase and sank 7 to 9 uA from BLA. Gating it by EQB alone cost 22 mV of headroom at ff_hot. With its gate on EQB and its source on SEN it was off in the restore phase, but it pulled OUT up in the read phase, and the senseread bench read a stored 1 wrongly at tt. The amplifier now has an IDLE input, made once per port in the macro, and MQN (0.5/0.13 um) is gated by it to VSS. As a NOR of SEN and EQ it parked OUT before the data-out latch had closed at ff_hot, and the second read after the standby reset lost 12 bits (hazards, ff_hot). The port's latch gate is now a third input of the NOR. The restore ends 3.8 to 7.7 mV from VBL (write, five corners, schematic) and the headroom is unchanged (55.6 mV at ss_cold, senseop).
- The read bitline swing was 177 to 302 mV over the corners, against 150 mV (pattern, clean-clone CI run). On a one-column slice of the pattern at tt the wordline reached the rail while SEN was still at 0.2 V, and a stored 0 pulled the bitline from 0.60 to 0.36 V before the amplifier took the cell current. SEN came from a row's driver, but it carries 16 amplifiers' enable gates, about ten times a row's load, and rose in 0.75 ns. SEN is now REN OR the replica row, from a NOR2 and a 24/12 um inverter, so it rises 19 to 76 ps before the slowest wordline (decoder bench), and the amplifier's own enable inverter went to 1 um to turn on the 32 um MSP. The swing is 114.5 mV at tt and 139.0 mV at ss_cold (pattern, schematic).
- With the park device off in the restore phase, OUT is equalized to BL itself, not pulled below it. A stored 1 then leaves OUT at 0.51 V at tt, 0.10 V below the latch threshold, where the park device used to leave 0.15 V (senseread, schematic). The latches still capture the right data at every corner that was run, but the margin is open.
- A measure named ``dwl`` in the decoder bench hid the node DWL, since ngspice names are case-insensitive. The measures were renamed.
- After a write, WTAIL falls two gates after CLKI while EQG rises three gates after it, so the OR that makes RSTA dipped for about one gate delay at the rising edge and the restore followers floated again. In a copy of the macro's phase logic with a lumped RSTA load the dip reached 0.96 V at sf_cold on the OR's output (scratch deck, five corners). WTAIL now also reaches an OR3 through one ``buf_1``, which holds the tail across the edge (1.076 V at worst, same deck).

- Port A's dummy wordline led its row by 0.31 ns at ss_cold, because the replica row took the read enable while the real rows took the read-or-write OR2. The replica row's enable now passes through an identical ``or2_2``, and the dummy trails the row by 0.02 to 0.03 ns (hazards, tt and ss_cold, schematic, committed amplifier).
- The read enables went through minimum AND and OR gates into 20 to 50 um of gate, and address to decoder enable took 1.41 ns at ss_cold. The read enables are now single ``and3_2`` gates with the self-timed read end as their third input. A three-port read after a write came back in 4.72 ns at ss_cold, against 5.25 ns before (hazards, ss_cold, schematic, committed amplifier).
- A write pulse of three ``sg13g2_dlygate4sd3_1`` cells was only 1.2 times the flip time at ss_cold, measured from the write enable. Four cells give 3.96 times (write, ss_cold, schematic).

- With the replicas on diode drains, the write driver's restore pair, whose drains were at the rails, rested 9 to 15 mV above VBL. Its drains now sit on copies of the amplifier's diodes too (0.9 to 2.5 mV below VBL, operating point, five corners).
- BLA was restored through a 2.0/0.13 um NMOS tie to BLAB's pair. Near mid-supply at ss_cold the tie has a few tens of millivolts of overdrive, and BLA ended the write tail 103 mV low (write, ss_cold). A port-A read leaves the floating BLAB discharged, and in the next restore phase the tie shared that charge with BLA, which fell from 0.53 to 0.43 V at ss_cold and was 20 to 30 mV low when the wordline rose. The read then started off balance, a stored 1 first moved OUT the wrong way, and 26 data-out pins of port A glitched at ss_cold (hazards, schematic). BLA now has its own restore pair and there is no tie.
- A half-size BLA restore pair (8/0.2 um) left BLA 10.2 mV from VBL at the end of the restore phase at ss_cold, because near balance its small current settles the line slowly in the write tail (write, ss_cold). BLA's pair is full size, and only BLAB's, which is not read, is half size.
- The first version of the two pairs shared their follower drains. In a write the followers conduct in reverse through the floating common drain, so BLA followed BLAB down, and a written 1 took 2.31 ns to flip at ss_cold instead of 0.94 ns (write). Each pair now has its own diodes. The restore then ends 2.4 to 5.7 mV from VBL at the five corners (write, schematic).

- The write drivers take 0.24 mA at tt, 12.0 uA each over a write cycle (write bench with the driver on its own supply, scratch copy): about 15 to 17 uA of standing current in each while RSTA is high, and about 100 fC a write to recharge the written line and the follower drains, which the write pulls to VSS through MNRA. Four attempts to shorten or gate RSTA failed (write, schematic, scratch copies). When RSTA falls, the followers' drains float and the PMOS followers charge them from their lines, so BLA and BLAB sag 20 to 30 mV within about 1 ns. A tail ended three delay cells after the pulse saved 0.7 uA per driver but left 10.9 mV at tt and 19.9 mV at ss_cold. Restoring in the restore phase only when port A reads gave 58.9 mV, because the read enable arrives late in that phase. Switches between each diode and its follower, with the diodes on the rails, left 469 mV at ss_cold, because the PMOS switch near mid-supply with its well on VDD hardly conducts. Only the PMOS side moved gave 24.7 mV. The RSTA on-time can shrink only once the followers' drains are kept near their levels while it is off.

- Switching the restore pairs by their gates stops the sag. When RSTA falls, two 1 um switches cut the follower gates off VBN and VBP, and equal 2.3 x 2.3 um ``cap_cmim`` capacitors then step each gate about a quarter volt toward its line, which cuts the follower current by three decades; the rising edge returns the same charge to the bias lines. The lines then move 1.0 mV (BLA) and 6.9 mV (BLAB) in the nanosecond after RSTA falls at tt, against 8.1 and 15.2 mV, and the restore ends 1.3 to 4.8 mV from VBL at five corners (write, schematic, scratch copy). It was not taken, for three reasons. The floating gates left the write bench's operating point without a solution at ss_cold (timestep too small). Junction leakage would pull the gates off their levels while the clock is stopped. And a shorter RSTA still saves no current: of the 120 fC a driver takes per cycle at tt, 86 fC falls in the write tail, about half of it to recharge the written line and the followers' drains, and each extra RSTA edge costs about as much charge as the standing current it saves (a tail of three delay cells drew 13.6 uA against 12.3 uA with the full tail). Switches at the followers' sources (29.3 mV at ss_cold), a PMOS switch at the NMOS follower's drain (423 mV at ss_cold, the diode and switch do not fit in 1.08 V) and isolating only the PMOS side (BLAB rose 16 to 28 mV) failed too. Gate capacitors of 1.8 um left BLAB drifting 4 to 8 mV at tt, and unequal ones (1.8 um on GN, 2.5 um on GP) 26 mV, so both are 2.3 um.

Control logic and clock
-----------------------

- A reset taken with STANDBY high reloaded the wake count, so READY rose at the first clock after reset while the bias needed up to 0.72 us. A latch now keeps the STANDBY pin while RST_N is low, and a reset released in standby restarts the count at the first clock (reset test, 2 failures on the old logic and 0 on the new).
- Three ``sg13g2_buf_2`` stood for the routed clock tree and gave 0.81 ns from the CLK pin to the registered address at ss_cold, against the flow's 0.94 ns. A fourth buffer and added load give 0.94 ns (clkd, ss_cold, schematic).
- With that tree the old CLKD chain (two ``dlygate4sd3`` and two ``dlygate4sd1``) left 26% over the latest address at sf_cold, too close to 25%. The third cell is now a ``dlygate4sd2``, which gives 31.7% (clkd, sf_cold, schematic).
- In the clkd bench a failed ``meas`` inside ``.control`` set its vector to 0, not to the preset -1, so the bench printed zeros. Every measure is now checked against zero. A vector named ``clkd`` also hid the node CLKD, so measure vectors are named ``d_*``.
- The clkd operating point ended in NaN at ss_cold whenever ``dlygate4sd1`` or ``dlygate4sd2`` cells were in the deck, while one cell alone converged. The bench uses ``noopiter``.

Whole macro
-----------

- With any XSPICE device in the circuit, ngspice lowers the transient truncation tolerance ``trtol`` from 7 to 1 for the whole circuit, which multiplies the time points of every analog edge. The macro benches set ``xtrtol`` back to 7 before the transient.
- In the first whole-macro run at tt, VBN fell from 0.96 V to 0.65 V and VBP went 0.13 V below VSS within three cycles, and the held bitlines followed them down. Every port-A bitline written to VSS turns on the wide common-gate and restore devices whose gates hang on VBN and VBP, and their gate charge kicked the bias lines by about 0.15 V a cycle, far faster than the bias loop recovers. About 35 pF of MOS capacitance on each line, placed in the macro, now holds VBN within 45 mV over three cycles.
- The first CLKD replica (two short delay cells and a buffer) left a restore phase so short that EQ never rose above 0.11 V, so written bitlines were not restored. The replica is now two ``sg13g2_dlygate4sd3_1`` and two ``sg13g2_dlygate4sd1_1`` (0.90 ns at tt, 1.19 ns at ss_cold, 0.75 ns at ff_hot in the ``clkd`` bench), and EQ now rises to the rail for about 0.9 ns at tt.
- With the bias lines held, every held bitline and reference line still drifted from about 0.65 V to 0.25 V within three cycles at tt, and no data-out bit toggled. We first blamed the amplifier's weak idle hold, but the cause was in the netlist. ngspice 45 turns a node spelt like a deck parameter (``vdd``) into a new, unconnected node once it stands beyond about the 99th node of an instance line, and the array's VDD stood 124th. Every cell, dummy and amplifier in the array ran from the charge left by the operating point. The array now takes its supplies first, and a test checks every instance line of our netlists and benches for a parameter-named node past the 90th.
- The 34-cycle pattern takes about 34 minutes of CPU at tt on a loaded machine, against 20 minutes. Evaluating the PSP devices takes 90% of it (26,856 Newton iterations over 4,836 time points). With ``method=gear`` the run at tt did not finish in 55 minutes, so the bench integrates trapezoidally. Looser ``abstol`` and ``vntol``, a 200 ps largest step, a looser ``chgtol`` and source stepping for the operating point were measured on the whole macro (macro notes). Only the looser ``chgtol`` cut the iterations by a third, and it moved every access by 200 ps, so the run time is open.
- Setting ``xtrtol`` to 7 made the pattern about twice as fast as the bridges' ``trtol`` of 1, but against a 20 ps step on a one-column slice it reads access about 125 ps late and bitline swing about 10 mV low. ``trtol`` of 1 agrees within 4 ps. The bench keeps 7 for its run time, and the figures carry that error.
- The control logic's outputs leave the co-simulation bridges at 0 V in the operating point, so an active-high bias enable would have started every run with the bias off and needed up to 1 us to settle. The control logic drives BIAS_OFF instead, and its bridge reads an unknown level as 0, so the operating point holds a settled bias.
- The single hazards run (1,300 ns, of which 1 us was in standby) started only after the locked runs and set the end of CI. It is now split into benches that run side by side: ``hazards`` holds the active cases (160 ns, 18.3 min at tt on a loaded machine) and ``wake`` writes its two words, holds them into standby with the clock stopped high, takes the 1 us reset in standby and reads after wake (1,175 ns, 10.2 min at tt). A test checks that together they cover every case of the former program exactly once.
- The active half still set the end of CI, so it was split again, into ``hazards`` (read-modify-write, three ports on one cell, repeated reads, 80 ns) and ``rwa`` (reads after writes of all ones and all zeros, read then idle, idle holds, 110 ns). At tt they took 9.8 and 11.9 min side by side on a loaded machine, against 18.3 min for the 160 ns bench (schematic). ``rwa`` starts by writing word 5 and reading it on every port, because a self-contained bench starts with nothing held on the outputs, and without that lead-in 8 idle-hold checks of the former program would vanish and 4 would hold other data.
- The operating point of the whole macro falls back to gmin stepping at every corner (519 to 853 iterations). A nodeset on every node of the tt solution converged in 18 iterations at tt, but not at ss_cold, even from ss_cold's own solution. It also needs the kit cells' internal node names, and ngspice stops on a nodeset that names a missing node, so any netlist edit breaks it. A nodeset on our own nets only (1,836 nodes) still needed gmin stepping (663 iterations instead of 853). The decks keep the nodeset on VBN, VBP and VBL only.
- The noise-margin benches took 140 s (rnm) and 148 s (wnm) a run at tt, 26 transients of 12 to 14 ns at a 10 ps step, and with 70 runs each they were the largest share of CI after the pattern. At a 50 ps step no margin moved by more than 1.5 mV at the five corners (wnm at ff_hot, 229.5 against 231.0 mV; rnm at most 0.3 mV, one search step), with identical netlists (rnm and wnm, schematic, working tree after b2ac78e). A run now takes about 60 % of the time, because about 1.4 s of every transient is parsing and operating point. A 100 ps step gave the same figures and no further saving, so the benches use 50 ps.
