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
| weiro_decoder, weiro_column, weiro_array, weiro_macro | hand-written SPICE | `spice/` |
| weiro_ctrl | SystemVerilog, synthesized by Yosys to sg13g2_stdcell | `rtl/`, `synth/` |
| control logic harnesses (d_cosim with bridges, or the synthesized netlist as kit transistors) | SPICE | `spice/weiro_ctrl_*.spice` |

The interfaces, the cycle and the design of each block are described in `doc/` (`bitcell.rst`, `sense.rst`, `periphery.rst`, `macro.rst`). Design failures are kept in `doc/design_notes.rst` and the plan's review in `doc/design_review.rst`.

## Status and results

Every leaf cell, the decoder, column, array and macro exist as transistors, and the 34-cycle pattern bench simulates all of them with the control logic co-simulated in Icarus through d_cosim. The pattern reads back all 1,056 bits at every corner. It takes about 34 minutes on one thread against the plan's 20, and its 100 ps step with ``trtol`` 7 reads access about 0.12 ns late and bitline swing about 10 mV low against a 20 ps step (one-column slice, tt, `doc/macro.rst`). Every row that is not met stands in `signoff/pending` with its reason, and CI prints that list.

All figures below are from the schematic (no layout exists yet), from `signoff sim signoff/weiro.toml BENCH --corner CORNER` runs made while designing, unless the run column says otherwise. The pattern figures come from the runs before the latch gate joined the park NOR; the clean-clone CI run of the final design gives 4.96 ns access and 138.3 mV swing at ss_cold.

| Row | Figure | Limit | Run | View |
|---|---|---|---|---|
| pattern_typical | 0 bit errors at tt | 0 | pattern, tt | schematic |
| pattern | 0 bit errors at every corner | 0 at every corner | pattern, five corners | schematic |
| read_access | 3.09 ns tt, 4.96 ss_cold, 2.22 ff_hot, 3.88 sf_cold, 3.90 fs_hot | at most 5 ns | pattern, five corners | schematic |
| bitline_swing | 114.5 mV tt, 139.0 ss_cold, 113.6 ff_hot, 128.1 sf_cold, 108.8 fs_hot | at most 150 mV | pattern, five corners | schematic |
| hazards (own) | 0 bit errors at every corner | 0 | hazards, five corners (ff_hot with the latch gate in the park NOR) | schematic |
| read_margin (RNM, worse stored value) | 252.4 mV tt, 278.2 ss_cold, 189.4 ff_hot, 175.3 fs_hot, 282.3 sf_cold | at least 150 mV | rnm, five corners | schematic |
| write_margin (WNM, worse data value) | 273.2 mV tt, 248.6 ss_cold, 230.7 ff_hot, 187.9 fs_hot, 195.6 sf_cold | at least 100 mV | wnm, five corners | schematic |
| sense_offset (mean minus and plus 3 sigma of 30 samples) | -19.1/+16.5% tt, -33.6/+14.1% ss_cold, -31.7/+13.7% sf_cold | within 40% | offset | schematic |
| sense_headroom (own) | 138.7 mV tt, 55.6 ss_cold, 64.0 ff_hot, 77.7 sf_cold, 91.3 fs_hot | at least 50 mV | senseop, five corners | schematic |
| bias_stability | 97 deg tt, 123 ss_cold, 94 ff_hot, 110 sf_cold, 96 fs_hot | at least 45 deg | stability, with the macro's bias reservoir | schematic |
| bias_startup | 674 ns tt, 717 ss_cold, 697 ff_hot, 628 sf_cold, 628 fs_hot | at most 1000 ns | startup, with the macro's bias reservoir | schematic |
| logic_reset | 0 unknown outputs | 0 | logic (Icarus) | RTL |
| write_flip (own) | 0.45 ns ss_cold, worst of five corners | at most 2.5 ns | write, five corners | schematic |
| write_restore (own) | 5.4 mV tt, 3.8 ss_cold, 7.7 ff_hot, 5.4 sf_cold, 7.0 fs_hot | at most 10 mV | write, five corners | schematic |
| replica_skew (own) | 0.009 ns ff_hot, least of five corners | at least 0 | decoder, five corners | schematic |
| supply_current | 2.30 mA at tt, averaged over cycles 3 to 7 | at most 2.0 mA | power, tt, clean-clone CI run | schematic |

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
