Operating-range crossings
=========================

The five locked corners cover the supply range (1.08 to 1.32 V) and the temperature range
(-40 to 85 C) only in the pairings the specification chose. We ran the shortest bench of
each block at four pairings that the ranges allow and the corners leave out. The benches
were ``write``, ``decoder``, ``clkd``, ``startup``, ``stability``, ``rnm`` and ``wnm``, all
on schematic, with ``--samples 0``, so the mismatch rows were not run. Every bench
that contains the sense amplifier (``write``, ``startup``, ``stability``, ``rnm`` and
``wnm``) ran on the netlists of the cells as committed at 7ff2d9c, with the amplifier of
that commit, except ``rnm`` and ``wnm``, which ran again on the present bitcell (0.18 um access
devices, 1.1 um pull-downs) with the ``rnm`` bench's restore phase, outside CI. ``decoder`` and ``clkd`` contain no amplifier. The amplifier's own benches
(``senseop`` and ``senseread``) ran later on the netlists of 359d5b0 (below).

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Run as
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ff_hot at 1.08 V
     - ``--corner ff_hot --at vdd=1.08``
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - fs_hot at 1.32 V
     - ``--corner fs_hot --at vdd=1.32``
     - fs
     - 1.32 V
     - 85 C
     - typical
   * - sf_cold at 1.32 V
     - ``--corner sf_cold --at vdd=1.32``
     - sf
     - 1.32 V
     - -40 C
     - typical
   * - ff_wcs
     - ff_hot with wcs resistors and capacitors
     - ff
     - 1.32 V
     - 85 C
     - wcs

``--at`` sets only the supply, the temperature and deck parameters, so ff_wcs was run from
a scratch copy of the configuration with one added corner, ff_hot with ``res`` and ``cap``
set to wcs. ``signoff validate`` accepted the copy, and no row was changed. Every crossing
keeps its corner's ``tlogic``, which matters for ``clkd`` (below).

Results
-------

Every run finished without an operating-point, timestep or measurement failure. The
limits are those of the rows that read each figure.

.. list-table::
   :header-rows: 1
   :widths: 10 14 46 30

   * - Bench
     - Crossing
     - Figures (schematic)
     - Rows
   * - write
     - ff_hot at 1.08 V
     - write_flip_ns = 0.603, write_pulse_ns = 1.477, write_pulse_ratio = 5.81, restore_mv = 3.63
     - write_flip met (at most 2.5 ns), write_pulse met (at least 2), write_restore met (at most 10 mV)
   * - write
     - fs_hot at 1.32 V
     - write_flip_ns = 0.523, write_pulse_ns = 1.242, write_pulse_ratio = 6.04, restore_mv = 2.27
     - all three met
   * - write
     - sf_cold at 1.32 V
     - write_flip_ns = 0.500, write_pulse_ns = 1.017, write_pulse_ratio = 4.54, restore_mv = 2.83
     - all three met
   * - write
     - ff_wcs
     - write_flip_ns = 0.448, write_pulse_ns = 1.149, write_pulse_ratio = 5.92, restore_mv = 2.27
     - all three met
   * - decoder
     - ff_hot at 1.08 V
     - dec_wl_ns = 0.222, dec_skew_ns = 0.0111, dec_sen_skew_ns = -0.0330, dec_drv_ns = 0.0593, dec_glitch_mv = 1.02
     - replica_skew met (at least 0 ns)
   * - decoder
     - fs_hot at 1.32 V
     - dec_wl_ns = 0.197, dec_skew_ns = 0.0096, dec_sen_skew_ns = -0.0331, dec_drv_ns = 0.0587, dec_glitch_mv = 1.22
     - replica_skew met
   * - decoder
     - sf_cold at 1.32 V
     - dec_wl_ns = 0.171, dec_skew_ns = 0.0086, dec_sen_skew_ns = -0.0202, dec_drv_ns = 0.0441, dec_glitch_mv = 1.08
     - replica_skew met
   * - decoder
     - ff_wcs
     - dec_wl_ns = 0.163, dec_skew_ns = 0.0090, dec_sen_skew_ns = -0.0241, dec_drv_ns = 0.0461, dec_glitch_mv = 1.17
     - replica_skew met
   * - clkd
     - ff_hot at 1.08 V
     - tree_ns = 0.267, address_ns = 0.593, clkd_ns = 1.146, clkd_margin_pct = 93.3
     - clkd_margin met (at least 25%)
   * - clkd
     - fs_hot at 1.32 V
     - tree_ns = 0.233, address_ns = 0.764, clkd_ns = 0.979, clkd_margin_pct = 28.2
     - clkd_margin met
   * - clkd
     - sf_cold at 1.32 V
     - tree_ns = 0.212, address_ns = 0.739, clkd_ns = 0.825, clkd_margin_pct = 11.7
     - clkd_margin **missed**
   * - clkd
     - ff_wcs
     - tree_ns = 0.194, address_ns = 0.489, clkd_ns = 0.869, clkd_margin_pct = 77.7
     - clkd_margin met
   * - startup
     - ff_hot at 1.08 V
     - settle_ramp_ns = 344, settle_wake_ns = 706, settle_ns = 706, bl_final_mv = 609
     - bias_startup met (at most 1000 ns)
   * - startup
     - fs_hot at 1.32 V
     - settle_ramp_ns = 264, settle_wake_ns = 679, settle_ns = 679, bl_final_mv = 724
     - bias_startup met
   * - startup
     - sf_cold at 1.32 V
     - settle_ramp_ns = 548, settle_wake_ns = 609, settle_ns = 609, bl_final_mv = 700
     - bias_startup met
   * - startup
     - ff_wcs
     - settle_ramp_ns = 276, settle_wake_ns = 779, settle_ns = 779, bl_final_mv = 724
     - bias_startup met
   * - stability
     - ff_hot at 1.08 V
     - pm_n_sense_deg = 94.4, pm_p_sense_deg = 103.9, unity_n_sense_mhz = 0.49, unity_p_sense_mhz = 0.54, phase_margin_deg = 94.4
     - bias_stability met (at least 45 deg)
   * - stability
     - fs_hot at 1.32 V
     - pm_n_sense_deg = 94.0, pm_p_sense_deg = 122.2, unity_n_sense_mhz = 0.55, unity_p_sense_mhz = 0.61, phase_margin_deg = 93.9
     - bias_stability met
   * - stability
     - sf_cold at 1.32 V
     - pm_n_sense_deg = 100.3, pm_p_sense_deg = 111.6, unity_n_sense_mhz = 0.77, unity_p_sense_mhz = 0.74, phase_margin_deg = 100.3
     - bias_stability met
   * - stability
     - ff_wcs
     - pm_n_sense_deg = 94.8, pm_p_sense_deg = 98.9, unity_n_sense_mhz = 0.52, unity_p_sense_mhz = 0.62, phase_margin_deg = 94.7
     - bias_stability met
   * - rnm
     - ff_hot at 1.08 V
     - rnm_data0_mv = 185.4, rnm_data1_mv = 199.8, rnm_mv = 185.4
     - read_margin met (at least 150 mV)
   * - rnm
     - fs_hot at 1.32 V
     - rnm_data0_mv = 188.1, rnm_data1_mv = 204.1, rnm_mv = 188.1
     - read_margin met
   * - rnm
     - sf_cold at 1.32 V
     - rnm_data0_mv = 330.3, rnm_data1_mv = 342.4, rnm_mv = 330.3
     - read_margin met
   * - rnm
     - ff_wcs
     - rnm_data0_mv = 198.2, rnm_data1_mv = 207.2, rnm_mv = 198.2
     - read_margin met
   * - wnm
     - ff_hot at 1.08 V
     - wnm_data0_mv = 207.3, wnm_data1_mv = 230.7, wnm_mv = 207.3
     - write_margin met (at least 100 mV)
   * - wnm
     - fs_hot at 1.32 V
     - wnm_data0_mv = 243.9, wnm_data1_mv = 253.3, wnm_mv = 243.9
     - write_margin met
   * - wnm
     - sf_cold at 1.32 V
     - wnm_data0_mv = 253.6, wnm_data1_mv = 300.4, wnm_mv = 253.6
     - write_margin met
   * - wnm
     - ff_wcs
     - wnm_data0_mv = 243.3, wnm_data1_mv = 258.5, wnm_mv = 243.3
     - write_margin met

The stability figures are the sense state of each loop and the worst of all six loop
states. The idle and restore states agree with the sense state within 0.1 deg.

Sense amplifier at the crossings
--------------------------------

``senseop`` and ``senseread`` ran at the same four crossings on the cells as committed at
359d5b0, with ``--samples 0`` (schematic).

.. list-table::
   :header-rows: 1

   * - Crossing
     - senseop_min_margin_mv (worst device)
     - senseread_margin_v
     - senseread_zero_ns, senseread_one_ns
     - sense_swing_mv
   * - ff_hot at 1.08 V
     - -137.8 (MLPB, stored 1)
     - 0.464
     - 0.363, 0.219
     - 92.2
   * - fs_hot at 1.32 V
     - -154.2 (MLPB, stored 1)
     - 0.584
     - 0.300, 0
     - 113.1
   * - sf_cold at 1.32 V
     - -112.2 (MLPB, stored 1)
     - 0.484
     - 0.262, 0.341
     - 96.2
   * - ff_wcs
     - -162.2 (MLPB, stored 1)
     - 0.577
     - 0.293, 0
     - 108.7

senseread meets its row (at least 0.15 V) at every crossing. senseop misses the headroom
row there as it does at the five corners, with the same device (MLPB, which nothing clamps
upward with a stored 1), and the row stays in ``signoff/pending``. A zero in
senseread_one_ns means that OUT was past the level from SEN on.

CLKD margin at sf_cold and 1.32 V
---------------------------------

The ``clkd`` bench starts the registered address ``tlogic`` after the clock-tree output.
Each locked corner sets ``tlogic`` from the kit's Liberty at its own supply, and ``--at
vdd`` leaves it there. At sf_cold and 1.32 V the bench therefore times the register at
0.40 ns, the slow-Liberty figure for 1.08 V, while the CLKD replica and every other gate
run at 1.32 V. With ``tlogic`` at 0.18 ns, the fast-Liberty figure for 1.32 V and -40 C
(``clkd``, sf_cold, ``--at vdd=1.32 --at tlogic=0.18e-9``, schematic), the margin is
59.0% and the row is met. The address delay moves one for one with ``tlogic`` (0.739 ns
against 0.519 ns), so the row holds for any ``tlogic`` up to about 0.32 ns. The same
bench at the locked sf_cold corner gives 31.7% (``clkd``, sf_cold, schematic).

At ff_hot and 1.08 V the error runs the other way, because the bench keeps the fast
0.18 ns. With 0.40 ns (``clkd``, ff_hot, ``--at vdd=1.08 --at tlogic=0.40e-9``,
schematic) the margin is 41.0%, still met.

The miss comes from the register delay that the bench assumes, not from the CLKD
replica. It stands until ``tlogic`` follows the supply at a crossing, which needs a
``tlogic`` from the kit's Liberty at 1.32 V for a slow device mix.

Slow and hot
------------

The slowest condition of the specification's ranges is slow devices at 1.08 V and 85 C,
which no locked corner covers (ss_cold is cold, fs_hot has fast PMOS). We ran the pattern
and the block benches there once, with ``--corner ss_cold --at temp=85`` (ss devices,
1.08 V, 85 C, worst-case resistors and capacitors, ``tlogic`` at its 1.08 V figure of
0.40 ns), without samples, on the schematic of the working tree after e95d8bc. The
read_margin and write_margin figures come from a later run of ``rnm`` and ``wnm`` on the present
bitcell, outside CI.

.. list-table::
   :header-rows: 1

   * - Row
     - Slow and hot
     - Limit
     - Status
   * - pattern bit errors
     - 0
     - 0
     - met
   * - read_access
     - 4.111 ns
     - at most 5 ns
     - met
   * - bitline_swing
     - 129 mV
     - at most 150 mV
     - met
   * - dummy_lead_a, _b, _c
     - -0.024, -0.0004, -0.0004 ns
     - at most 0.05 ns
     - met
   * - read_margin
     - 244.3 mV
     - at least 150 mV
     - met
   * - write_margin
     - 232.8 mV
     - at least 100 mV
     - met
   * - bias_stability
     - 109.9 deg
     - at least 45 deg
     - met
   * - bias_startup
     - 1188.9 ns
     - at most 1000 ns
     - missed
   * - sense_headroom
     - -118.6 mV
     - at least 50 mV
     - missed, as at every corner
   * - sense_out_margin
     - no figure
     - at least 0.15 V
     - bench stopped
   * - read_end_margin (nominal)
     - 0.507 ns
     - at least 0
     - met
   * - write_flip
     - 0.964 ns
     - at most 2.5 ns
     - met
   * - write_pulse
     - 4.61
     - at least 2
     - met
   * - write_restore
     - 10.48 mV
     - at most 10 mV
     - missed
   * - replica_skew
     - 0.0128 ns
     - at least 0
     - met
   * - clkd_margin
     - 56.9 %
     - at least 25 %
     - met

Read access there is 4.111 ns, 0.26 ns over ss_cold, and it is the figure that the README
quotes as the slowest. Three rows miss. The bias takes 1189 ns to settle after a wake from
standby (1143 ns after the power-up ramp), because the hot slow devices leak more from
the reservoir while its lines slew. The write restore ends 0.48 mV over its limit.
``senseread`` stops on its own check, because one OUT is still 60 mV above VSS 6.7 ns
into the run, where the bench expects every OUT parked within 50 mV. The park device is
weakest there. These three stand in the pending list under ``crossing_ss_hot``.

Not run
-------

- ``senseop`` and ``senseread``, because the amplifier and its decks changed after
  7ff2d9c. The sense_headroom and sense_out_margin rows are therefore open at every
  crossing.
- The mismatch rows (read_margin_mismatch, write_margin_mismatch, sense_offset,
  read_end_margin), because the runs took no samples.
- The whole-macro benches (pattern, hazards, power, standby), which are outside this set
  of block benches.
