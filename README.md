# Weiro

Weiro is a 16-word by 16-bit, three-port register-file SRAM macro on IHP SG13G2 for the baseband DSP of a low-power radio. Port A reads and writes, ports B and C only read, and any word is read within 5 ns at 100 MHz from 1.2 V. Reads are pseudo-static: each read bitline is held near mid-supply by a class-A push-pull current sense amplifier, which compares the cell current with a dummy cell on a reference line.

```
bash .ci/run          # installs the tools, netlists the schematics, runs the tests and the sign-off
make test             # the tests alone
```

## Block diagram

```
 CLK, RST_N, STANDBY, ports A/B/C
        |
   weiro_ctrl (registers, enables, READY)
        |
   clock phases, CLKD replica ---- weiro_decoder x3 ---- wordlines
        |                                   |
   weiro_blbias (VBN, VBP) ---- weiro_array: 16 x weiro_column (16 weiro_bitcell,
                                port-A weiro_dummy and weiro_sense), port-B and port-C
                                weiro_dummy and weiro_sense, weiro_wdrv
        |
   data-out latches ---- A_DOUT, B_DOUT, C_DOUT
```

## Status and results

Only the bitcell exists, as a first-cut schematic (`xschem/weiro_bitcell.sch`) whose sizes are not yet checked by simulation. No figure of the specification has been measured yet, so the table of results is empty. Every row, cell and planted fault that is not built stands in `signoff/pending` with its reason, and CI prints that list.

| Row | Figure | Run | View |
|---|---|---|---|
| every row | not measured | none | none |

## Sign-off

The project needs the `signoff` command, which is installed on the development machines. CI runs `signoff run` on every configuration in `signoff/`. Only a run whose last line is SIGNOFF PASS is signed off; today the run ends in SIGNOFF OPEN because every row is pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf-cell schematics |
| `signoff/` | sign-off configuration, the locked limits (copied unchanged) and the pending list |
| `tests/` | tests of our own netlists and scripts |
| `doc/` | design notes |
