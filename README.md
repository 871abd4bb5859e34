# Weiro

Weiro is a 16-word by 16-bit, three-port register-file SRAM macro on IHP SG13G2 for the baseband DSP of a low-power radio. Port A reads and writes, ports B and C only read, and any word is read within 5 ns at 100 MHz from 1.2 V. Reads are pseudo-static: each read bitline is held near mid-supply by a class-A push-pull current sense amplifier, which compares the cell current with a dummy cell on a reference line.

```
bash .ci/run          # installs the tools, builds everything, runs the tests and the sign-off
make test             # the tests alone
```

## Block diagram

```
 CLK, RST_N, STANDBY, ports A/B/C
        |
   weiro_ctrl (input registers, enables, BIAS_OFF, READY)
        |
   clock buffer, CLKD replica, phases ---- weiro_decoder x3 ---- wordlines, dummy wordlines, SEN
        |                                          |
   weiro_blbias (VBN, VBP) ---- weiro_array: 16 x weiro_column (16 weiro_bitcell,
                                port-A weiro_dummy and weiro_sense), port-B and port-C
                                weiro_dummy and weiro_sense, 16 weiro_wdrv
        |
   data-out latches (sg13g2_dlhq_1) ---- A_DOUT, B_DOUT, C_DOUT
```

| Block | View | File |
|---|---|---|
| weiro_bitcell, weiro_dummy, weiro_sense, weiro_blbias, weiro_wdrv, weiro_wldrv | xschem, sg13_lv devices | `xschem/` |
| weiro_decoder, weiro_column, weiro_array, weiro_macro, weiro_clkd | hand-written SPICE | `spice/` |
| weiro_ctrl | SystemVerilog, synthesized by Yosys to sg13g2_stdcell | `rtl/`, `synth/` |
| control logic harnesses (d_cosim with bridges, or the synthesized netlist as kit transistors) | SPICE | `spice/weiro_ctrl_*.spice` |

The interfaces, the cycle and the design of each block are described in `doc/` (`bitcell.rst`, `sense.rst`, `periphery.rst`, `macro.rst`), and the block benches at the crossings of the supply and temperature ranges, slow and hot included, in `crossings.rst`. Design failures are kept in `doc/design_notes.rst` and the plan's review in `doc/design_review.rst`.

## Status and results

Every leaf cell, the decoder, column, array and macro exist as transistors, and the 34-cycle pattern simulates all of them with the control logic co-simulated in Icarus through d_cosim. The pattern reads back all 1,056 bits at every corner. Each port's read phase ends on its own after a replica delay, the data-out latches open on a tap of that delay, and a self-timed write pulse leaves the rest of the write phase to restore port A's bitlines. The sense amplifier (third cut) ties its gain nodes to their reference twins until SEN rises and drives OUT for both data, and only the amplifiers of a port that reads wake in a cycle. Every row that is not met stands in `signoff/pending` with its reason, and CI prints that list.

All figures below are from the schematic (no layout exists yet), from the clean-clone CI run of 074abcc (`.ci/run`, 79.2 minutes on 8 cores), with the benches' converged step settings (`doc/macro.rst`).

| Row | Figure | Limit | Run | Status |
|---|---|---|---|---|
| pattern_typical | 0 bit errors at tt | 0 | pattern, tt | met |
| pattern | 0 bit errors at every corner | 0 at every corner | pattern, five corners | met |
| read_access | 2.71 ns tt, 3.89 ss_cold, 2.14 ff_hot, 3.19 sf_cold, 3.44 fs_hot | at most 5 ns | pattern, five corners | met |
| bitline_swing | 127.1 mV tt, 153.6 ss_cold, 122.3 ff_hot, 114.7 sf_cold, 132.3 fs_hot | at most 150 mV | pattern, five corners | missed at ss_cold |
| dummy_lead_a, _b, _c (own) | every port's dummy trails its row at every corner (largest lead -0.0017 ns, ports B and C) | at most 0.05 ns | pattern, five corners | met |
| hazards, rwa, wake (own) | 0 bit errors in each | 0 | hazards, rwa, wake, tt, ss_cold, ff_hot | met |
| hazards_access, rwa_access, wake_access (own) | 3.96, 3.94 and 3.87 ns at ss_cold, the worst corner | at most 5 ns | hazards, rwa, wake, three corners | met |
| dout_glitches, rwa_dout_glitches, wake_dout_glitches (own) | 0 at every corner run, and 0 in the pattern | 0 | hazards, rwa, wake, three corners | met |
| restore_at_wordline (own) | 11.3 mV tt, 8.3 ss_cold, 17.7 ff_hot | at most 10 mV | hazards, three corners | missed at tt and ff_hot |
| rwa_restore_at_wordline (own) | 11.8 mV tt, 10.0 ss_cold, 17.5 ff_hot | at most 10 mV | rwa, three corners | missed |
| wake_restore_at_wordline (own) | 8.2 mV tt, 7.0 ss_cold, 13.5 ff_hot | at most 10 mV | wake, three corners | missed at ff_hot |
| restore_all_ports (own) | 19.7 mV tt, 15.1 ss_cold, 29.4 ff_hot | at most 10 mV | biasload, three corners | missed |
| read_margin (RNM, worse stored value) | 254.9 mV tt, 281.8 ss_cold, 195.5 ff_hot, 290.0 sf_cold, 172.9 fs_hot | at least 150 mV | rnm, five corners | met |
| write_margin (WNM, worse data value) | 254.7 mV tt, 208.2 ss_cold, 241.6 ff_hot, 156.9 sf_cold, 209.9 fs_hot | at least 100 mV | wnm, five corners | met |
| sense_offset (port A, 3 sigma of 30 samples) | -13.9/+27.7% tt, -30.6/+31.7 ss_cold, -27.1/+32.2 sf_cold | within 40% | offset, three corners | met |
| read_end_margin (own, worse port, mean minus 3 sigma of 30 samples) | 0.20 ns tt, 0.21 ss_cold, 0.17 sf_cold | at least 0 | offset, three corners | met |
| sense_out_margin (own, worst of port A, port B and the fresh wake) | 0.507 V tt, 0.338 ss_cold, 0.569 ff_hot, 0.338 sf_cold, 0.474 fs_hot | at least 0.15 V | senseread, five corners | met |
| sense_headroom (own) | -124.2 mV tt, -120.9 ss_cold, -158.2 ff_hot, -106.8 sf_cold, -131.0 fs_hot | at least 50 mV | senseop, five corners | missed |
| bias_stability | 96.4 deg tt, 120.5 ss_cold, 95.5 ff_hot, 108.8 sf_cold, 95.8 fs_hot | at least 45 deg | stability, five corners | met |
| bias_startup | 826 ns tt, 824 ss_cold, 710 ff_hot, 734 sf_cold, 864 fs_hot | at most 1000 ns | startup, five corners | met |
| bias_off_ua (own) | 0.303 uA at ff_hot | at most 0.5 uA | biasoff, ff_hot | met |
| logic_reset, reset_wake (own) | 0 unknown outputs, 0 wake failures | 0 | logic (Icarus) | met |
| clkd_margin (own) | 54.9% tt, 38.9 ss_cold, 77.9 ff_hot, 31.7 sf_cold, 48.4 fs_hot | at least 25% | clkd, five corners | met |
| write_flip (own) | 1.02 ns ss_cold, worst of five corners | at most 2.5 ns | write, five corners | met |
| write_pulse (own) | 3.01 sf_cold, lowest of five corners | at least 2 | write, five corners | met |
| write_restore (own) | 5.2 mV tt, 6.2 ss_cold, 4.6 ff_hot, 3.9 sf_cold, 8.0 fs_hot | at most 10 mV | write, five corners | met |
| replica_skew (own) | 0.0089 ns ff_hot, least of five corners | at least 0 | decoder, five corners | met |
| supply_current | 1.991 mA at tt, with 20 fF on every data-out pin and the control logic as its synthesized netlist with a stand-in clock tree, before place and route | at most 2.0 mA | power, tt | met |
| standby_current (stretch) | 7.02 uA at ff_hot | at most 1 uA | standby, ff_hot | missed, gates nothing |

The slowest condition of the specification's ranges is slow devices at 1.08 V and 85 C. There the pattern reads every bit in 4.111 ns with 129 mV of swing (pattern, `--corner ss_cold --at temp=85`, schematic, working tree after e95d8bc, outside CI). The bias startup (1189 ns), the write restore (10.48 mV) and the senseread park check miss there (`doc/crossings.rst`).

The bitline swing at ss_cold is 153.6 mV, against 132.0 mV at b2ac78e. The worst lines are port B's stored-0 bitlines in the pattern's cycle 2, the first read of a parked port, where the 10 fF OUT wire loads that the benches carry slow OUT and so the clamp. The row is pending with its cause. The mismatch rows of rnm and wnm give 225.7 mV and 159.3 mV for the mean minus three sigma at tt (30 samples each, same CI run). The rnm bench reads the cell in its column after the macro's restore phase, with every line at VBL when the wordlines rise, and the margin moves by about 1 mV for every mV by which the lines sit off VBL (`doc/bitcell.rst`). With 200 samples of the port-A amplifier outside CI, before the bitcell's access devices went from 0.15 to 0.18 um, the 3-sigma offset was -35.4/+30.7% at ss_cold and -31.8/+30.9% at sf_cold, against the design aim of 34% (`doc/sense.rst`). In standby the whole macro draws 7.02 uA at ff_hot, against 62.4 uA before the bias was parked to its rails.

The held lines sit 7 to 18 mV from VBL when a wordline rises and 15 to 29 mV when every port reads in every cycle (hazards, rwa, wake and biasload, same CI run), because the bias replicas sit below VBL under the macro's activity and parked lines drift on their weak holds. The stack still has no headroom at the three operating points. The supply current meets its row with 0.5% to spare, not the aim of 1.8 mA. That figure holds with 20 fF on every data-out pin and with the control logic as its synthesized netlist and a stand-in clock tree, before place and route. Every attempt at these aims is recorded in `doc/design_notes.rst`.

The first whole-macro runs read nothing back, because ngspice had left the whole array unpowered: a node spelt like a deck parameter (`vdd`) past about the 99th node of an instance line becomes a new, unconnected node. The array now takes its supplies first, and a test guards every instance line (see `doc/design_notes.rst` and `doc/macro.rst`, which also records the run times).

## Sign-off

The project needs the `signoff` command, which is installed on the development machines. CI runs `signoff run` on every configuration in `signoff/`. Only a run whose last line is SIGNOFF PASS is signed off. Today the run ends in SIGNOFF OPEN at best, because rows are pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf-cell schematics |
| `spice/` | SPICE levels above the leaves and the control-logic harnesses |
| `rtl/`, `synth/` | control logic, its reset test and its Yosys script |
| `benches/` | ngspice decks and command benches, with their measurement scripts |
| `scripts/` | stimulus generator, raw-file reader, read checker, netlist converter, beta-ratio calculation |
| `signoff/` | sign-off configuration, the locked limits (copied unchanged) and the pending list |
| `tests/` | tests of our own scripts and netlists; `tests/faults/` holds the planted faults |
| `doc/` | design notes, review table, block notes |
