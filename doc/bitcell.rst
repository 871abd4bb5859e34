Bitcell and dummy
=================

The bitcell is an 8T cell. A cross-coupled pair holds Q and QB, port A reaches both nodes through an
access pair, port B reads Q and port C reads QB through one device each. Every read bitline is held
near VBL (about VDD/2) by its sense amplifier, so a stored 0 sinks current from the line and a stored 1
sources a little into it. Both nodes therefore carry two readers when all three ports read one word.

Sizes
-----

All devices are sg13_lv at L = 0.13 um, and all but the pull-downs are at minimum width.

.. list-table::
   :header-rows: 1

   * - Device
     - W/L (um)
     - Reason
   * - MPU, MPUB
     - 0.15/0.13
     - weakest pull-up, so pull-up over access is 0.46 and a write through one access device wins
   * - MPD, MPDB
     - 1.0/0.13
     - r = 6.7, needed by the simulated read margin at fs_hot
   * - MAA, MAAB
     - 0.15/0.13
     - minimum, sets r and the stored-0 current I0
   * - MRB, MRC
     - 0.15/0.13
     - as the port-A devices, the second reader on Q and QB

Beta ratios
-----------

We size r (pull-down over access) and p (pull-up over pull-down) with the closed-form RNM_L, RNM_H and
WNM_L of *Multiport Memory Design Considerations for Parallel Execution CPU Architectures* (section
3.2.2.2, appendix 2), with N = 2 readers per node and the read bitline at VBL instead of VDD. Our cell
is symmetric, so the memorandum's q (pull-up over pull-down of the second inverter) equals p.
``scripts/beta_ratio.py`` evaluates them and prints a sweep of r at fixed pull-up over access (rp).
Its RNM_H follows the current balance of appendix 2 (A2.10, A2.12) directly, because the printed
A2.16 to A2.18 carry sign and index errors. At the memorandum's own triple-port example it returns
0.51 V for RNM_H and 0.57 V for WNM_L, against about 0.52 V quoted there.

The square-law parameters come from the ``noise_margin_devices`` bench (tt, 1.2 V, 27 C, W/L = 1/0.13
um, gate at 0.8 V and 1.1 V, drain at the far rail).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Vt, NMOS
     - 0.409 V
   * - abs(Vt), PMOS
     - 0.360 V
   * - k', NMOS
     - 171 uA/V2
   * - k', PMOS
     - 79.4 uA/V2

The closed form takes one threshold, so we use the mean (0.384 V). The write margin depends almost only
on rp, and the read margins grow slowly with r. We keep rp at 0.46 with minimum pull-up and access
devices, and set r from simulation. For r = 6.7 and p = 0.070 the closed form gives RNM_L = 288 mV,
RNM_H = 318 mV and WNM_L = 131 mV at 1.2 V.

Read currents
-------------

Measured in the ``rnm_cell_current`` bench with r = 5.3 (schematic, every line held at VDD/2 by a source, read
wordlines at VDD). I0 is the current that a stored 0 sinks from port B's line, with port B alone or
with port A reading the same node. I1 is the current that a stored 1 sources into port B's line.

.. list-table::
   :header-rows: 1

   * - Corner
     - I0, one reader (uA)
     - I0, two readers (uA)
     - I1 (uA)
     - Half-window (uA)
     - 0 node, two readers (mV)
   * - tt
     - 61.6
     - 52.8
     - 1.96
     - 27.4
     - 109
   * - ss_cold
     - 35.7
     - 30.4
     - 0.02
     - 15.2
     - 77
   * - ff_hot
     - 84.6
     - 71.5
     - 10.3
     - 40.9
     - 151
   * - fs_hot
     - 49.0
     - 40.9
     - 2.33
     - 21.6
     - 111
   * - sf_cold
     - 41.2
     - 34.9
     - 0.09
     - 17.5
     - 84

The half-window is (I0 + I1)/2 with two readers on the 0 node. A second reader lowers I0 to 0.85 of
its single-port value. I1 is small because the access device of a stored 1 sees only VDD/2 of gate
drive with its source at VBL, so the window rests almost entirely on I0.

Dummy
-----

weiro_dummy is two access-type devices in series, gated by DWL, above one pull-down-type device whose
gate is tied to VDD. All three are 0.15 um wide like the cell's devices, because wide long-channel
devices did not track the cell over corners (a 0.6/1.0 um pair drew 38 uA at tt and 33 uA at ss_cold,
against a centre of 15 and 9 uA). The pull-down-type device is 0.26 um long to bring the current to the
centre (I0 - I1)/2.

.. list-table::
   :header-rows: 1

   * - Corner
     - Dummy current (uA)
     - Centre (uA)
     - Error, % of half-window
   * - tt
     - 24.8
     - 25.4
     - -2.4
   * - ss_cold
     - 14.4
     - 15.2
     - -5.2
   * - ff_hot
     - 32.9
     - 30.6
     - 5.8
   * - fs_hot
     - 18.7
     - 19.3
     - -2.7
   * - sf_cold
     - 16.8
     - 17.4
     - -3.4

These are from the ``rnm_cell_current`` bench (schematic) with r = 5.3, before the pull-downs went to
1.0 um. The currents of the final cell are still to be measured, and the dummy recentred on them. The dummy's devices are small, so its own
mismatch is not small against the amplifier's. It must be checked in the offset bench, and it may need
more devices in series and in parallel there.

Noise margins
-------------

The ``rnm`` and ``wnm`` benches (``benches/noise_margin.py``) follow the static noise source method of
the same memorandum (section 3.2.3.1). The script takes weiro_bitcell from ``$SIGNOFF_NETLIST`` and
writes a copy with a voltage source between each storage node and the two gates that it drives, so
every size tracks the real cell. It bisects the noise voltage in twelve steps between -0.3 V and
0.6 V, one transient of 20 ns per step, and exits non-zero when a run fails or the range does not
bracket the margin.

- For ``rnm`` the cell starts in its stored state, the three read wordlines rise at 0.5 ns, and the
  noise pushes toward the other state. The margin is the largest noise that leaves the data in place.
- For ``wnm`` the cell starts with the old data, the port-A wordline is high from 0.5 ns to 10 ns with
  the write driver pulling one line to VSS, and the noise opposes the write. The margin is the largest
  noise at which the cell still holds the new data after its wordline has fallen.

Both print the margin of each data value and the worse one (``rnm_mv``, ``wnm_mv``). Around the cell
the committed bench places weiro_sense on BLA, RBLB and RBLC (SEN high, each reference line with a
weiro_dummy), weiro_blbias, weiro_wdrv (RDA high for rnm, WEN high for wnm) and weiro_wldrv, driven
from PWL sources with 50 ps edges through kit buffers. The first table comes from the committed bench with those blocks (schematic, r = 6.7).

.. list-table::
   :header-rows: 1

   * - Corner
     - RNM, stored 0 (mV)
     - RNM, stored 1 (mV)
     - WNM, data 0 (mV)
     - WNM, data 1 (mV)
   * - tt
     - 248.8
     - 306.8
     - 179.1
     - 310.3
   * - ss_cold
     - not run
     - not run
     - not run
     - not run
   * - ff_hot
     - 179.1
     - 237.1
     - not run
     - not run
   * - fs_hot
     - 159.8
     - 202.4
     - not run
     - not run

The second table was taken earlier with r = 5.3 and the periphery replaced by sources at VDD/2 on BLA,
RBLB and RBLC, BLAB released with 8.3 fF from VDD/2 during the read, and the written line at VSS for
wnm (schematic). With the real blocks at r = 5.3, rnm read 232 mV at tt and 142 mV at fs_hot, and wnm
read 200 mV (data 0) and 301 mV (data 1) at tt, which is why r went to 6.7.

.. list-table::
   :header-rows: 1

   * - Corner
     - RNM, stored 0 (mV)
     - RNM, stored 1 (mV)
     - WNM (mV)
   * - tt
     - 231
     - 277
     - 297
   * - ss_cold
     - 262
     - 302
     - 304
   * - ff_hot
     - 170
     - 199
     - 254
   * - fs_hot
     - 154
     - 182
     - 217
   * - sf_cold
     - 268
     - 307
     - 278

A stored 0 on Q is the worse read case, because Q carries ports A and B while QB carries only port C
(BLAB floats). The hot corners are the weakest, and fs_hot sits within 10 mV of the 150 mV limit.

Closed form against simulation
------------------------------

.. image:: img/butterfly_tt.png

The butterfly at tt (``noise_margin_butterfly`` bench, schematic) shows the read condition: Q forced
with port C reading QB and BLAB at QB, and QB forced with ports A and B reading Q. The eye with Q low
is the smaller one.

- RNM. The closed form gives 273 mV (RNM_L) and 312 mV (RNM_H) at tt, against 231 mV and 277 mV
  simulated. The closed form ignores the readers on the second node and the body effect of a stored
  1's access device, and it assumes square-law devices. It ranks sizes correctly but reads 40 to 100 mV
  high, most at the hot corners.
- WNM. The closed form gives 137 mV at tt, against 297 mV simulated. It assumes the old 0 node stays at
  VSS, while in the cell the port-A device on that side is held at VBL and helps the write.
- The first cut (r = 2, every line held at VDD/2) read 140 mV at tt, below the limit, while the closed
  form promised 207 mV. Only the simulated margins set r.
