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

Every leaf cell, the decoder, column, array and macro exist as transistors, and the 34-cycle pattern simulates all of them with the control logic co-simulated in Icarus through d_cosim. The pattern reads back all 1,056 bits at every corner. Each port's read phase ends on its own after a replica delay, the data-out latches open on a tap of that delay, and a self-timed write pulse leaves the rest of the write phase to restore port A's bitlines. The sense amplifier (third cut) ties its gain nodes to their reference twins until SEN rises and drives OUT for both data, and only the amplifiers of a port that reads wake in a cycle. Every row that is not met stands in `signoff/pending` with its reason, and CI prints that list.

All figures below are from the schematic (no layout exists yet), from the clean-clone CI run of commit b2ac78e (`signoff run`, 89 minutes on 8 cores), with the benches' converged step settings (`doc/macro.rst`).

| Row | Figure | Limit | Run | Status |
|---|---|---|---|---|
| pattern_typical | 0 bit errors at tt | 0 | pattern, tt | met |
| pattern | 0 bit errors at every corner | 0 at every corner | pattern, five corners | met |
| read_access | 2.71 ns tt, 3.85 ss_cold, 2.15 ff_hot, 3.19 sf_cold, 3.43 fs_hot | at most 5 ns | pattern, five corners | met |
| bitline_swing | 111.9 mV tt, 132.0 ss_cold, 113.7 ff_hot, 116.8 sf_cold, 117.2 fs_hot | at most 150 mV | pattern, five corners | met |
| dummy_lead_a, _b, _c (own) | every port's dummy trails its row at every corner (largest lead -0.0004 ns, fs_hot, ports B and C) | at most 0.05 ns | pattern, five corners | met |
| hazards (own) | 0 bit errors | 0 | hazards, tt, ss_cold, ff_hot | met |
| hazards_access (own) | 2.68 ns tt, 3.84 ss_cold, 2.11 ff_hot | at most 5 ns | hazards, three corners | met |
| dout_glitches (own) | 0 tt, 0 ss_cold, 0 ff_hot; 0 in the pattern at every corner | 0 | hazards, three corners | met |
| restore_at_wordline (own) | 11.5 mV tt, 8.5 ss_cold, 18.1 ff_hot | at most 10 mV | hazards, three corners | missed at tt and ff_hot |
| restore_all_ports (own) | 22.6 mV tt, 15.0 ss_cold, 35.9 ff_hot | at most 10 mV | biasload, three corners | missed |
| read_margin (RNM, worse stored value) | 257.7 mV tt, 278.8 ss_cold, 192.0 ff_hot, 282.6 sf_cold, 178.3 fs_hot | at least 150 mV | rnm, five corners | met |
| write_margin (WNM, worse data value) | 261.5 mV tt, 218.1 ss_cold, 230.1 ff_hot, 171.8 sf_cold, 181.5 fs_hot | at least 100 mV | wnm, five corners | met |
| sense_offset (3 sigma of 30 samples) | -15.5/+32.1% tt, -33.9/+32.4 ss_cold, -30.8/+32.8 sf_cold | within 40% | offset, three corners | met |
| read_end_margin (own, mean minus 3 sigma of 30 samples) | 0.40 ns tt, 0.55 ss_cold, 0.45 sf_cold | at least 0 | offset, three corners | met |
| sense_out_margin (own) | 0.501 V tt, 0.335 ss_cold, 0.572 ff_hot, 0.322 sf_cold, 0.473 fs_hot | at least 0.15 V | senseread, five corners | met |
| sense_headroom (own) | -125.3 mV tt, -120.8 ss_cold, -160.3 ff_hot, -106.9 sf_cold, -132.5 fs_hot | at least 50 mV | senseop, five corners | missed |
| bias_stability | 96.5 deg tt, 120.7 ss_cold, 95.4 ff_hot, 108.9 sf_cold, 95.9 fs_hot | at least 45 deg | stability, five corners | met |
| bias_startup | 852 ns tt, 859 ss_cold, 752 ff_hot, 756 sf_cold, 899 fs_hot | at most 1000 ns | startup, five corners | met |
| logic_reset, reset_wake (own) | 0 unknown outputs, 0 wake failures | 0 | logic (Icarus) | met |
| clkd_margin (own) | 54.9% tt, 38.9 ss_cold, 77.9 ff_hot, 31.7 sf_cold, 48.4 fs_hot | at least 25% | clkd, five corners | met |
| write_flip (own) | 0.97 ns ss_cold, worst of five corners | at most 2.5 ns | write, five corners | met |
| write_pulse (own) | 3.42 sf_cold, lowest of five corners | at least 2 | write, five corners | met |
| write_restore (own) | 5.0 mV tt, 5.1 ss_cold, 4.5 ff_hot, 3.5 sf_cold, 7.6 fs_hot | at most 10 mV | write, five corners | met |
| replica_skew (own) | 0.0089 ns ff_hot, least of five corners | at least 0 | decoder, five corners | met |
| supply_current | 1.975 mA at tt | at most 2.0 mA | power, tt | met |
| standby_current (stretch) | 62.4 uA at ff_hot | at most 1 uA | standby, ff_hot | missed, gates nothing |

The bias replicas sit on copies of the amplifier's diodes and the write driver has a restore pair on each line, so the amplifiers and restore pairs hold their lines within about 2 mV of VBL in an operating point without the reservoir (scratch deck, schematic). With the reservoir's gate leakage the replicas sit 8 to 14 mV below VBL at rest (scratch operating point, schematic), a parked line drifts on its weak holds, and the write driver's restore followers float when RSTA falls, so the held lines are 11.5 mV (tt) and 18.1 mV (ff_hot) from VBL when a wordline rises (hazards, schematic, CI run of b2ac78e) and 15 to 36 mV when every port reads in every cycle (biasload, same run). The stack still has no headroom at the three operating points. A resistor-loaded first stage has it, but no second stage tried so far meets the offset and current rows as well (senseop, senseread and offset on scratch variants, schematic, `doc/sense.rst`). The supply current meets its row, but not the aim of 1.8 mA (amplifiers 0.96 mA, top-level control cells 0.27, write drivers 0.24, latches and control logic 0.12 each, scratch power run at tt with each block on its own supply, schematic). Every attempt at these aims is recorded in `doc/design_notes.rst`. The mismatch rows of rnm and wnm give 222.9 mV and 174.9 mV for the mean minus three sigma at tt (30 samples each, same CI run).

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
