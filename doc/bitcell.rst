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

Measured in the ``rnm_cell_current`` bench on the final cell (schematic, every line held at VDD/2 by a
source, read wordlines at VDD). I0 is the current that a stored 0 sinks from port B's line, with port B
alone or with port A reading the same node. I1 is the current that a stored 1 sources into port B's line.

.. list-table::
   :header-rows: 1

   * - Corner
     - I0, one reader (uA)
     - I0, two readers (uA)
     - I1 (uA)
     - Half-window (uA)
     - 0 node, two readers (mV)
   * - tt
     - 63.6
     - 56.3
     - 1.96
     - 29.2
     - 89
   * - ss_cold
     - 37.1
     - 32.7
     - 0.02
     - 16.3
     - 62
   * - ff_hot
     - 87.3
     - 76.4
     - 10.3
     - 43.4
     - 124
   * - fs_hot
     - 50.9
     - 44.0
     - 2.33
     - 23.2
     - 91
   * - sf_cold
     - 42.7
     - 37.5
     - 0.09
     - 18.8
     - 68

The half-window is (I0 + I1)/2 with two readers on the 0 node, and it is smallest at ss_cold. A second
reader lowers I0 to 0.87 to 0.89 of its single-port value. I1 is small because the access device of a
stored 1 sees only VDD/2 of gate drive with its source at VBL, so the window rests almost entirely on I0.
The wider pull-downs hold the 0 node lower than at r = 5.3 (89 mV against 109 mV at tt), which raised I0
with two readers by 7% at tt.

Dummy
-----

weiro_dummy is a stack of nine access-type devices with their gates at VDD, above one switch gated by
DWL. Every stack device has three 0.15 um fingers, so each finger has the cell's width and length and
the current follows the cell's narrow short devices, while the 27 fingers give the area for matching.
The lowest stack device is 0.17 um long, which splits the centring error evenly between tt and ss_cold.
The switch sits at the VSS end, deep in triode, so its own mismatch barely moves the current. It has two
fingers, which is the load of one port-A cell on the wordline, so DWL carries a row's load.

.. list-table::
   :header-rows: 1

   * - Device
     - W/L (um), fingers
     - Reason
   * - MDA1 to MDA8
     - 0.45/0.13, 3
     - cell-size fingers for tracking, area for matching
   * - MDA9
     - 0.45/0.17, 3
     - centres the current between tt and ss_cold
   * - MDS
     - 0.30/0.13, 2
     - switch in triode, a port-A row load on DWL

The dummy is centred on (I0 - I1)/2 with two readers on the 0 node. The currents come from the
``rnm_cell_current`` bench (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Dummy current (uA)
     - Centre (uA)
     - Error, % of half-window
   * - tt
     - 28.9
     - 27.2
     - 5.8
   * - ss_cold
     - 15.4
     - 16.3
     - -5.5
   * - ff_hot
     - 39.1
     - 33.1
     - 14.0
   * - fs_hot
     - 21.5
     - 20.9
     - 2.9
   * - sf_cold
     - 18.0
     - 18.7
     - -3.5

A stack of NMOS devices cannot follow I1, which reaches 10 uA at ff_hot, so the error is largest there.
The half-window is also largest there, and the error stays within the offset budget. From ss_cold to tt the
stack's current rises by about 11% of the half-window more than the centre does, and the length of MDA9
only sets where that spread sits.

The dummy's own mismatch counts against the sense offset. Thirty mismatch samples of the dummy alone
(operating point, REF at VDD/2, DWL at VDD, schematic) give a sigma of 0.42 uA at tt and 0.33 uA at
ss_cold. The earlier three-device dummy gave 0.99 uA at tt. Against an amplifier trip sigma of 1.1 uA
the dummy raises the combined sigma by 7% at tt and 4% at ss_cold, so at ss_cold three sigma of
amplifier and dummy is about 21% of the half-window, and the centring error of -5.5% brings the worst side to about 27%,
within the 40% of the specification. The ``offset`` bench checks this with the real amplifier.

Note that the stack's inner nodes rise toward VBL while DWL is low and are discharged through REF when
it rises, which adds a short current pulse toward a read of 1 at the start of the read phase. The
``offset`` and ``pattern`` benches cover it.

Noise margins
-------------

The ``rnm`` and ``wnm`` benches (``benches/noise_margin.py``) follow the static noise source method of
the same memorandum (section 3.2.3.1). The script takes weiro_bitcell from ``$SIGNOFF_NETLIST`` and
writes a copy with a voltage source between each storage node and the two gates that it drives, so
every size tracks the real cell. It bisects the noise voltage with one transient per step, in ten steps
between 0.05 V and 0.45 V for ``rnm`` (0.4 mV resolution, 12 ns transients) and in eleven steps between
-0.15 V and 0.45 V for ``wnm`` (0.3 mV, 14 ns). It exits non-zero when a run aborts, stops before its
end time, leaves the cell unsettled, or when the range does not bracket the margin.

- For ``rnm`` the cell sits in its column and is read as the macro reads it. EQ and RSTA are high until
  0.4 ns, so the amplifiers and the write driver's restore pairs bring every line to VBL. RDA rises at
  0.4 ns and floats BLAB, SEN and DWL rise at 0.45 ns, and the three read wordlines rise at 0.6 ns. The
  other 15 cells hold the opposite data with their wordlines low, so their leakage moves the floating
  BLAB toward the read cell's weaker side. The noise pushes toward the other state, and the margin is
  the largest noise that leaves the data in place.
- For ``wnm`` the cell starts with the old data, the port-A wordline is high from 0.5 ns to 10 ns with
  the write driver pulling one line to VSS, and the noise opposes the write. The margin is the largest
  noise at which the cell still holds the new data after its wordline has fallen.

Both print the margin of each data value and the worse one (``rnm_mv``, ``wnm_mv``). Around the cell
both benches place weiro_sense on BLA, RBLB and RBLC (each reference line with a weiro_dummy and each OUT
with an inverter, in ``rnm`` also with 10 fF of wire), weiro_blbias, weiro_wdrv and weiro_wldrv, driven from PWL sources with
50 ps edges through kit buffers. The first table comes from the ``rnm`` and
``wnm`` benches with those blocks on the final cell (schematic, r = 6.7), one run at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - RNM, stored 0 (mV)
     - RNM, stored 1 (mV)
     - WNM, data 0 (mV)
     - WNM, data 1 (mV)
   * - tt
     - 249.2
     - 295.8
     - 209.6
     - 284.3
   * - ss_cold
     - 279.1
     - 321.2
     - 200.0
     - 259.7
   * - ff_hot
     - 183.0
     - 231.6
     - 234.2
     - 241.3
   * - fs_hot
     - 163.3
     - 190.0
     - 191.2
     - 192.0
   * - sf_cold
     - 283.2
     - 327.7
     - 145.8
     - 204.3

The read margin is worst at fs_hot (163.3 mV, stored 0), 13 mV above the 150 mV limit, and the write
margin is worst at sf_cold (145.8 mV, data 0), where slow NMOS access and write devices meet fast
pull-ups. A stored 0 on Q is the worse read case at every corner, because Q carries ports A and B while
QB carries only port C (BLAB floats).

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

The hot corners are the weakest for reading in both tables.

Closed form against simulation
------------------------------

.. image:: img/butterfly_tt.png

The butterfly at tt (``noise_margin_butterfly`` bench, schematic) shows the read condition: Q forced
with port C reading QB and BLAB at QB, and QB forced with ports A and B reading Q. The eye with Q low
is the smaller one.

- RNM. At r = 6.7 the closed form gives 288 mV (RNM_L) and 318 mV (RNM_H) at tt, against 249 mV and
  296 mV from the ``rnm`` bench at tt (schematic). The closed form ignores the readers on the second
  node and the body effect of a stored 1's access device, and it assumes square-law devices. It ranks
  sizes correctly but reads 20 to 40 mV high at tt, and more at the hot corners.
- WNM. The closed form gives 131 mV at tt, against 210 mV from the ``wnm`` bench at tt (schematic). It
  assumes the old 0 node stays at VSS, while in the cell the port-A device on that side is held at VBL
  and helps the write.
- The first cut (r = 2, every line held at VDD/2) read 140 mV at tt, below the limit, while the closed
  form promised 207 mV. Only the simulated margins set r.
