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

The interfaces, the cycle and the design of each block are described in `doc/` (`bitcell.rst`, `sense.rst`, `periphery.rst`, `macro.rst`), and the block benches at the crossings of the supply and temperature ranges in `crossings.rst`. Design failures are kept in `doc/design_notes.rst` and the plan's review in `doc/design_review.rst`.

## Status and results

Every leaf cell, the decoder, column, array and macro exist as transistors, and the 34-cycle pattern simulates all of them with the control logic co-simulated in Icarus through d_cosim. The pattern reads back all 1,056 bits at every corner. Each port's read phase ends on its own after a replica delay, the data-out latches open on a tap of that delay, and a self-timed write pulse leaves the rest of the write phase to restore port A's bitlines. The sense amplifier (third cut) ties its gain nodes to their reference twins until SEN rises and drives OUT for both data. Every row that is not met stands in `signoff/pending` with its reason, and CI prints that list.

All figures below are from the schematic (no layout exists yet), from `signoff sim signoff/weiro.toml BENCH --corner CORNER` runs of commit a42a68c, with the benches' converged step settings (`doc/macro.rst`).

| Row | Figure | Limit | Run | Status |
|---|---|---|---|---|
| pattern_typical | 0 bit errors at tt | 0 | pattern, tt | met |
| pattern | 0 bit errors at every corner | 0 at every corner | pattern, five corners | met |
| read_access | 2.70 ns tt, 4.21 ss_cold, 2.14 ff_hot, 3.25 sf_cold, 3.44 fs_hot | at most 5 ns | pattern, five corners | met |
| bitline_swing | 113.9 mV tt, 143.1 ss_cold, 117.4 ff_hot, 131.9 sf_cold, 111.2 fs_hot | at most 150 mV | pattern, five corners | met |
| dummy_lead_a, _b, _c (own) | largest lead 0.0001 ns (ss_cold, ports B and C); port A's dummy trails its row at every corner | at most 0.05 ns | pattern, five corners | met |
| hazards (own) | 0 bit errors | 0 | hazards, tt, ss_cold, ff_hot | met |
| hazards_access (own) | 2.69 ns tt, 4.26 ss_cold, 2.11 ff_hot | at most 5 ns | hazards, three corners | met |
| dout_glitches (own) | 0 tt, 26 ss_cold, 0 ff_hot; 0 in the pattern at every corner | 0 | hazards, three corners | missed at ss_cold |
| restore_at_wordline (own) | 25.2 mV tt, 22.5 ss_cold, 29.4 ff_hot | at most 10 mV | hazards, three corners | missed |
| read_margin (RNM, worse stored value) | 249.8 mV tt, 278.5 ss_cold, 183.5 ff_hot, 282.6 sf_cold, 168.3 fs_hot | at least 150 mV | rnm, five corners | met |
| write_margin (WNM, worse data value) | 253.9 mV tt, 229.8 ss_cold, 234.2 ff_hot, 186.5 sf_cold, 190.0 fs_hot | at least 100 mV | wnm, five corners | met |
| sense_offset (3 sigma of 30 samples) | -15.7/+22.8% tt, -31.7/+19.9 ss_cold, -28.8/+21.2 sf_cold | within 40% | offset, three corners | met |
| read_end_margin (own, mean minus 3 sigma of 30 samples) | 1.10 ns tt, 1.46 ss_cold, 1.22 sf_cold | at least 0 | offset, three corners | met |
| sense_out_margin (own) | 0.552 V tt, 0.513 ss_cold, 0.603 ff_hot, 0.479 sf_cold, 0.514 fs_hot | at least 0.15 V | senseread, five corners | met |
| sense_headroom (own) | -128.5 mV tt, -119.9 ss_cold, -160.5 ff_hot, -111.2 sf_cold, -136.3 fs_hot | at least 50 mV | senseop, five corners | missed |
| bias_stability | 96.7 deg tt, 123.3 ss_cold, at least 94 at the other corners | at least 45 deg | stability, five corners | met |
| bias_startup | 716 ns tt, 740 ss_cold, 636 ff_hot, 645 sf_cold, 749 fs_hot | at most 1000 ns | startup, five corners | met |
| logic_reset, reset_wake (own) | 0 unknown outputs, 0 wake failures | 0 | logic (Icarus) | met |
| clkd_margin (own) | 54.9% tt, 38.9 ss_cold, 77.9 ff_hot, 31.7 sf_cold, 48.4 fs_hot | at least 25% | clkd, five corners | met |
| write_flip (own) | 0.94 ns ss_cold, worst of five corners | at most 2.5 ns | write, five corners | met |
| write_pulse (own) | 3.96 ss_cold, lowest of five corners | at least 2 | write, five corners | met |
| write_restore (own) | 12.8 mV tt, 37.9 ss_cold, 8.7 ff_hot, 18.6 sf_cold, 17.6 fs_hot | at most 10 mV | write, five corners | missed |
| replica_skew (own) | 0.009 ns ff_hot, least of five corners | at least 0 | decoder, five corners | met |
| supply_current | 2.67 mA at tt | at most 2.0 mA | power, tt | missed |
| standby_current (stretch) | 64.3 uA at ff_hot | at most 1 uA | standby, ff_hot | missed, gates nothing |

The mismatch rows of rnm and wnm (30 samples at tt) were not rerun on the third cut outside CI. The third-cut amplifier reads with margin everywhere but has three open faults, all in `signoff/pending`. Its stack has no headroom at the three operating points, it holds its lines up to 38 mV from VBL once preconditioned, and it draws about 119 uA in the restore phase, where all 48 amplifiers precondition. The second cut with the same periphery drew 2.17 mA (power, tt) and restored within 2.5 mV (write, ss_cold), but data out glitched on up to 125 pins in a run (hazards, ss_cold; 16 in the pattern at ss_cold), all schematic runs of the second cut at 9e258df to 6f9fb20. In earlier senseread runs it left a stored 1 only 0.10 V from the latch threshold.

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
