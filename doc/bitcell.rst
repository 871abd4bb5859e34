Bitcell and dummy
=================

The bitcell is an 8T cell. A cross-coupled pair holds Q and QB, port A reaches both nodes through an
access pair, port B reads Q and port C reads QB through one device each. Every read bitline is held
near VBL (about VDD/2) by its sense amplifier, so a stored 0 sinks current from the line and a stored 1
sources a little into it. Both nodes therefore carry two readers when all three ports read one word.

Sizes
-----

All devices are sg13_lv at L = 0.13 um, and the pull-ups are at minimum width.

.. list-table::
   :header-rows: 1

   * - Device
     - W/L (um)
     - Reason
   * - MPU, MPUB
     - 0.15/0.13
     - weakest pull-up, so a write through one access device wins
   * - MPD, MPDB
     - 1.1/0.13
     - r = 6.1, read margin at fs_hot with every line restored to VBL
   * - MAA, MAAB
     - 0.18/0.13
     - sets r and the stored-0 current I0; above minimum width for the read margin (see below)
   * - MRB, MRC
     - 0.18/0.13
     - as the port-A devices, the second reader on Q and QB

The read margin is set by two devices on opposite nodes. On the 0 node the access device runs at full
gate drive and, with its partner reader, lifts the node against the pull-down. On the 1 node the access
device sees only VDD - VBL of gate drive, near its threshold, and pulls the node toward the line. At the
minimum width of 0.15 um the kit's NMOS has a markedly lower threshold than at 0.18 um and above. At fs,
85 C and VDS = 0.05 V a 0.15 um device carries 12.9 uA at VGS = 1.08 V and 0.80 uA at 0.45 V, against
11.9 uA and 0.59 uA for a 0.2 um device (operating points of single devices on the kit's models, scratch deck). A wider access device
therefore leaves I0 almost where it was and lets the 1 node sit higher. In static butterflies at fs_hot
with every line 18 mV below VBL and 1.0 um pull-downs (scratch deck, schematic devices) the margin was
131.9 mV at 0.15 um, 154.3 mV at 0.18 um, 154.5 mV at 0.2 um and 119.6 mV at 0.3 um, where the stronger
device wins back the loss on the 0 node. Wider pull-downs lower the 0 node and raise I0, and the supply
current row leaves almost no room for more I0 (1.1 um pull-downs with 0.18 um access devices keep I0
within 0.6 % of the former cell at tt, ``rnm_cell_current``, schematic). A stronger pull-up keeps I0 as well, but 0.30 um cut the write
margin at sf_cold to 95.4 mV (``wnm``, schematic).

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
on rp, and the read margins grow slowly with r. We keep a minimum pull-up and set r from simulation. For
r = 6.1 and p = 0.063 the closed form gives RNM_L = 279 mV, RNM_H = 283 mV and WNM_L = 179 mV at 1.2 V.
With one threshold for every width it treats the 0.18 um access device only as a stronger one, so it
ranks this cell below the former one with 0.15 um access devices and r = 6.7 (288 mV and 318 mV),
against the simulation.

Read currents
-------------

Measured in the ``rnm_cell_current`` bench on the final cell (schematic, every line held at VDD/2 by a
source, read wordlines at VDD, each corner run once outside CI). I0 is the current that a stored 0 sinks from port B's line, with port B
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
     - 63.7
     - 56.7
     - 1.60
     - 29.1
     - 79
   * - ss_cold
     - 36.0
     - 32.0
     - 0.02
     - 16.0
     - 53
   * - ff_hot
     - 89.1
     - 78.3
     - 8.53
     - 43.4
     - 111
   * - fs_hot
     - 50.0
     - 43.7
     - 1.88
     - 22.8
     - 79
   * - sf_cold
     - 41.5
     - 36.7
     - 0.08
     - 18.4
     - 59

The half-window is (I0 + I1)/2 with two readers on the 0 node, and it is smallest at ss_cold. A second
reader lowers I0 to 0.88 to 0.89 of its single-port value. I1 is small because the access device of a
stored 1 sees only VDD/2 of gate drive with its source at VBL, so the window rests almost entirely on I0.
Against the former cell with 0.15 um access devices and 1.0 um pull-downs, I0 with two readers is 0.6 %
higher at tt, 2.5 % higher at ff_hot and 2.0 % lower at ss_cold, and I1 is 19 % lower at tt.

Dummy
-----

weiro_dummy is a stack of nine access-type devices with their gates at VDD, above one switch gated by
DWL. Every stack device has three 0.15 um fingers at minimum length, so the current follows narrow short
devices like the cell's, while the 27 fingers give the area for matching. Fingers of the cell's own
0.18 um width put the dummy 14.5 % below the window centre at ss_cold and 4.5 % above it at ff_hot
(``rnm_cell_current``, schematic), a spread of 19 points over the corners against 15 points with
0.15 um fingers, so the stack keeps the minimum width. The switch sits at the VSS end, deep in triode,
so its own mismatch barely moves the current. It has two 0.18 um fingers, the gate load of one port-A
cell on the wordline, so DWL carries a row's load.

.. list-table::
   :header-rows: 1

   * - Device
     - W/L (um), fingers
     - Reason
   * - MDA1 to MDA9
     - 0.45/0.13, 3
     - narrow short fingers for tracking, area for matching
   * - MDS
     - 0.36/0.13, 2
     - switch in triode, a port-A cell's gate load on DWL

The dummy is centred on (I0 - I1)/2 with two readers on the 0 node. The currents come from the
``rnm_cell_current`` bench (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Dummy current (uA)
     - Centre (uA)
     - Error, % of half-window
   * - tt
     - 29.3
     - 27.5
     - 6.1
   * - ss_cold
     - 15.5
     - 16.0
     - -3.3
   * - ff_hot
     - 40.0
     - 34.9
     - 11.7
   * - fs_hot
     - 21.9
     - 20.9
     - 4.2
   * - sf_cold
     - 18.1
     - 18.3
     - -1.1

A stack of NMOS devices cannot follow I1, which reaches 8.2 uA at ff_hot, so the error is largest there.
The half-window is also largest there, and the error stays within the offset budget. From ss_cold to tt the
stack's current rises by about 9 % of the half-window more than the centre does, and the stack's lengths
only set where that spread sits.

The dummy's own mismatch counts against the sense offset. Thirty mismatch samples of the dummy alone
(operating point, REF at VDD/2, DWL at VDD, schematic) give a sigma of 0.42 uA at tt and 0.33 uA at
ss_cold. The earlier three-device dummy gave 0.99 uA at tt. Against an amplifier trip sigma of 1.1 uA
the dummy raises the combined sigma by 7% at tt and 4% at ss_cold, so at ss_cold three sigma of
amplifier and dummy is about 21% of the half-window, and the centring error of -3.3% brings the worst side to about 24%,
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
with an inverter, in ``rnm`` also with 10 fF of wire), weiro_blbias, weiro_wdrv and weiro_wldrv, driven
from PWL sources with 50 ps edges through kit buffers. The table comes from the ``rnm`` and ``wnm``
benches on the final cell (schematic, r = 6.1, 0.18 um access devices), one run at each corner outside
CI, with the same figures in the clean-clone CI run of 074abcc.

.. list-table::
   :header-rows: 1

   * - Corner
     - RNM, stored 0 (mV)
     - RNM, stored 1 (mV)
     - WNM, data 0 (mV)
     - WNM, data 1 (mV)
   * - tt
     - 254.9
     - 270.9
     - 254.7
     - 301.3
   * - ss_cold
     - 281.8
     - 302.9
     - 208.2
     - 249.5
   * - ff_hot
     - 195.5
     - 207.2
     - 241.6
     - 259.4
   * - fs_hot
     - 172.9
     - 193.6
     - 209.9
     - 218.4
   * - sf_cold
     - 290.0
     - 300.6
     - 156.9
     - 194.1

The read margin is worst at fs_hot (172.9 mV, stored 0), 15 % above the 150 mV limit, and the write
margin is worst at sf_cold (156.9 mV, data 0), where slow NMOS access and write devices meet fast
pull-ups. A stored 0 on Q is the worse read case at every corner, because Q carries ports A and B while
QB carries only port C (BLAB floats). The margin moves by about 1 mV for every mV by which the lines sit
off VBL, higher lines giving more. Under the macro's activity the held lines sit 7 to 18 mV from VBL
when a wordline rises (``hazards``, ``rwa`` and ``wake``, clean-clone CI run of 074abcc, schematic), so the worst case keeps about 155 mV.

Closed form against simulation
------------------------------

.. image:: img/butterfly_tt.png

The butterfly at tt (``noise_margin_butterfly`` bench, schematic) shows the read condition: Q forced
with port C reading QB and BLAB at QB, and QB forced with ports A and B reading Q. The eye with Q low
is the smaller one.

- RNM. At r = 6.1 the closed form gives 279 mV (RNM_L) and 283 mV (RNM_H) at tt, against 255 mV and
  271 mV from the ``rnm`` bench at tt (schematic). The closed form ignores the readers on the second
  node, the body effect of a stored 1's access device and the narrow-width threshold, and it assumes
  square-law devices. It reads 10 to 30 mV high at tt, more at the hot corners, and it cannot rank
  access widths.
- WNM. The closed form gives 179 mV at tt, against 255 mV from the ``wnm`` bench at tt (schematic). It
  assumes the old 0 node stays at VSS, while in the cell the port-A device on that side is held at VBL
  and helps the write.
- The first cut (r = 2, every line held at VDD/2) read 140 mV at tt, below the limit, while the closed
  form promised 207 mV. Only the simulated margins set r.
