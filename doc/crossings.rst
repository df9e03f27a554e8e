Range crossings
===============

The signed-off corners pair a slow process with low supply and cold, and a fast process with high
supply and hot, because those pairs set the headroom and the leakage. The specification's ranges
also allow the other pairings. Before the corners count as closed, the shortest bench of each block
runs once at each of these crossings, outside CI:

.. list-table:: Crossings
   :header-rows: 1

   * - Crossing
     - Process
     - VDD
     - Temperature
     - Resistors, capacitors, HBT
   * - slow_cold_high
     - ss
     - 1.32 V
     - -20 C
     - wcs
   * - fast_hot_low
     - ff
     - 1.08 V
     - 105 C
     - bcs
   * - slow_passives_fast
     - ss
     - 1.08 V
     - -20 C
     - bcs
   * - fast_passives_slow
     - ff
     - 1.32 V
     - 105 C
     - wcs

The corners live in ``benches/crossings.toml``, a configuration with the same cells and
benches as ``signoff/desfuse.toml`` and no rows, so it judges nothing. The figures on this page are
judged by hand against the locked limit where the specification names one, and otherwise against
the block's own target in doc/blocks_periphery.rst. A locked row that the specification names at one corner only
is shown for information at the crossings.

Running the crossings
---------------------

You run every block at every crossing with:

.. code-block:: sh

   make crossings                       # header, bias, tiltdac, cell and row
   make crossings BLOCK=bias            # one block
   make crossings BLOCK=row SAMPLES=2   # two fixed-seed mismatch samples of the row

Each block is one ``signoff sim benches/crossings.toml BENCH --corner slow_cold_high,...``
with ``-j 3`` (``JOBS=...``), so at most three ngspice runs go at a time, each on one thread. The
row bench needs ``make seq``, which the target runs first. The runs are in
``build/crossings/BENCH/spec/BENCH/CROSSING``, or in
``build/crossings/BENCH_mismatch/spec/BENCH/CROSSING_sample_N`` for sampled runs, and
``build/crossings/summary.md`` tabulates every figure that the runs of the last call printed. The target fails when
a run fails or prints no figure. On a shared machine the four short benches took about 15 minutes
together with two runs at a time, and the row bench 20 minutes with mismatch off and about 40
minutes for two samples, with three runs at a time.

Every figure on this page is a schematic figure. The header and read-path figures come from runs
of the circuits of commit 576f439, the converter and cell figures from commit 7ef24e7 and the bias
figures from commit 0ec9628. Between the first two, minus tilt moved from an NMOS sink on VTN to a
second PMOS source into neuron 2 (design notes, "Tilted reads fell short of their DC tilt"), and
commit 0ec9628 gave BIAS_OK a new detector. The read path has not been run at the crossings since
either change.

desfuse_header
--------------

``make crossings BLOCK=header``, ``benches/blk_header.sp``, commit 576f439, run folders
``build/crossings/blk_header/spec/blk_header/CROSSING``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Target
     - slow_cold_high
     - fast_hot_low
     - slow_passives_fast
     - fast_passives_slow
     - Status
   * - drop_mv
     - part of 30 mV
     - 6.2
     - 9.1
     - 8.0
     - 7.7
     - pass
   * - drop_low_mv
     - part of 36 mV at 0.98 V
     - 6.8
     - 10.0
     - 9.4
     - 8.1
     - pass
   * - drop_peak_mv
     - part of 30 mV
     - 10.4
     - 14.1
     - 13.0
     - 12.3
     - pass
   * - wake_ns
     - at most 100 ns
     - 7.2
     - 10.1
     - 9.9
     - 8.3
     - pass
   * - leak_na
     - at most 400 nA
     - 0.05
     - 35.3
     - 0.02
     - 37.1
     - pass
   * - i_vdd_na
     - part of 500 nA
     - 0.09
     - 40.2
     - 0.03
     - 43.3
     - pass
   * - pullup_ua_min
     - none
     - 10.9
     - 6.4
     - 6.2
     - 10.0
     -
   * - col_low_mv
     - below 0.2 VDD
     - 12.9
     - 11.7
     - 10.7
     - 14.6
     - pass
   * - col_rise_ns
     - none
     - 8.7
     - 13.0
     - 12.1
     - 10.5
     -
   * - bias_ok_off_mv
     - held low
     - 0.27
     - 0.33
     - 0.34
     - 0.32
     - pass

The header works at every crossing. Its worst figures come with the fast process at 1.08 V, as
the first cut's crossing runs found.

desfuse_bias
------------

``make crossings BLOCK=bias``, ``benches/blk_bias.sp``, commit 0ec9628, run folders
``build/crossings/blk_bias/spec/blk_bias/CROSSING``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Target
     - slow_cold_high
     - fast_hot_low
     - slow_passives_fast
     - fast_passives_slow
     - Status
   * - settle_ns
     - at most 300 ns at a slow process
     - 293
     - 340
     - 244
     - 351
     - pass (fast 343 at the fast corner)
   * - vbias_settle_ns
     - none
     - 509
     - 736
     - 310
     - 764
     -
   * - i_bias_ua
     - at most 20 uA
     - 18.4
     - 18.9
     - 18.0
     - 19.4
     - pass
   * - iref_threshold_ua
     - at most 1 uA
     - 0.675
     - 0.745
     - 0.835
     - 0.615
     - pass
   * - bias_ok_on, bias_ok_open
     - 1, 0
     - 1, 0
     - 1, 0
     - 1, 0
     - 1, 0
     - pass
   * - bias_ok_ns
     - inside the 400 ns wake
     - 24.7
     - 28.2
     - 35.6
     - 22.3
     - pass
   * - ibn_ua
     - none
     - 0.490
     - 0.526
     - 0.486
     - 0.537
     -
   * - ibp_ua
     - none
     - 0.979
     - 1.009
     - 0.970
     - 1.033
     -
   * - ibst_ua
     - none
     - 0.483
     - 0.504
     - 0.479
     - 0.513
     -
   * - vx_mv
     - none
     - 194
     - 145
     - 139
     - 196
     -
   * - vsd_margin_mv
     - above 0
     - 90
     - 114
     - 62
     - 144
     - pass
   * - hr_dev_pct
     - 1% not reached within 100 mV
     - 0.58
     - 2.58
     - 0.25
     - 1.04
     - **fail** at fast_hot_low (1% at 91 mV)
   * - kick_vbpc_mv
     - none
     - 11.1
     - 10.0
     - 11.1
     - 12.8
     -
   * - kick_margin_mv
     - above 0
     - 72
     - 102
     - 45
     - 108
     - pass

hr_dev_pct is the largest change of the cell mirror copy (output at 0.575 V) over the whole
165 mV fall of VDDA. At fast_hot_low a scratch run of the same sweep puts the 1% change at a fall
of 91 mV (VDDA 0.974 V), against the 100 mV that the headroom row asks at slow. At
fast_passives_slow the 1% comes only near the end of the sweep. The headroom bench, which judges
the whole stack, stopped at fast_hot_low with a time step too small and gave no value
(``signoff sim signoff/desfuse.toml headroom --corner fast --at vdd=1.08``, commit 2d9b50f, run
folder ``build/crossings/headroom_fast_1v08/spec/headroom/fast_vdd_1.08``). A VBPC generator that
gave the copy's cascode 52 mV more at this crossing moved the 1% point only to 101 mV and cost
margin at slow, so VBPC was kept (design notes, "Mirror copy cascode squeezed at fast, hot and
1.08 V").

BIAS_OK now trips at 0.615 to 0.835 uA whatever the supply. The lowest trip comes with wcs
resistors and the highest with bcs resistors, and at the same resistor corner the fast, hot
crossing trips about 10% lower than the slow, cold one. The commit 576f439 detector followed VDDA
and tripped at 1.065 uA at slow_cold_high.

desfuse_tiltdac
---------------

``make crossings BLOCK="tiltdac cell"``, ``benches/blk_tiltdac.sp``, commit 7ef24e7 (the converter
with the sink half removed), run folders ``build/crossings/blk_tiltdac/spec/blk_tiltdac/CROSSING``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Target
     - slow_cold_high
     - fast_hot_low
     - slow_passives_fast
     - fast_passives_slow
     - Status
   * - i_tilt_src_1_na
     - k x 60 nA
     - 57.4
     - 64.3
     - 58.7
     - 63.9
     - 
   * - i_tilt_src_7_na
     - k x 60 nA
     - 415.6
     - 461.0
     - 429.1
     - 454.5
     - 
   * - settle_max_ns
     - at most 450 ns with the slow process
     - 329
     - 462
     - 272
     - 470
     - pass
   * - i_vdda_7_ua
     - none
     - 3.23
     - 3.62
     - 3.34
     - 3.59
     - 
   * - i_unit_na
     - none
     - 485
     - 539
     - 480
     - 545
     - 
   * - lin_err_pct
     - none
     - 4.4
     - 11.3
     - 2.5
     - 9.6
     - 
   * - dac_err_pct
     - none
     - 2.4
     - 3.3
     - 6.8
     - 2.4
     - 
   * - monotonic
     - 1
     - 1
     - 1
     - 1
     - 1
     - pass

The converter works at every crossing. With the slow process it settles in 329 ns (1.32 V) and
272 ns (bcs passives) at code 1, inside its 450 ns target. The runs of commit 576f439, before minus
tilt moved to a second source, gave 439 and 406 ns there.

desfuse_cell
------------

``make crossings BLOCK="tiltdac cell"``, ``benches/deadzone.sp``, commit 7ef24e7, run folders
``build/crossings/deadzone/spec/deadzone/CROSSING``. The target is I_dz <= 0.5 I_lsb, with I_lsb
the cell tilt source current at code 1 from the converter's run at the same crossing. The runs of
commit 576f439 gave the same figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Target
     - slow_cold_high
     - fast_hot_low
     - slow_passives_fast
     - fast_passives_slow
     - Status
   * - dead_zone_na
     - at most 0.5 I_lsb
     - 8 (28.7)
     - 6 (32.2)
     - 6 (29.4)
     - 8 (31.9)
     - pass
   * - dead_zone_high_na, dead_zone_low_na
     - none
     - 8, -8
     - 6, -6
     - 6, -6
     - 8, -8
     -

This is the isolated cell with mismatch off. ``make thresholds`` measures the dead zone of a tile
cell at every read position (doc/cell.rst); it has not been run at the crossings.

Read path
---------

``make crossings BLOCK=row``, ``benches/row.sp`` with mismatch off, commit 576f439, run folders
``build/crossings/row/spec/row/CROSSING``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow_cold_high
     - fast_hot_low
     - slow_passives_fast
     - fast_passives_slow
     - Status
   * - kept_wrong
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - pass
   * - kept, kept7
     - at most 0 (every cell at balance)
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - pass, but cannot fail yet
   * - t_valid_ns
     - at most 1000 ns
     - 765.5
     - 765.6
     - 765.2
     - 765.4
     - pass
   * - header_drop_mv
     - at most 30 mV
     - 15.2
     - 20.3
     - 13.9
     - 23.8
     - pass
   * - energy_pj_per_bit
     - at most 25 pJ at tt
     - 11.8
     - 10.1
     - 8.0
     - 14.9
     - (under 25)
   * - vbpc_kick_mv, vbp_kick_mv
     - none
     - 10.4, 5.7
     - 9.2, 8.3
     - 10.0, 7.4
     - 15.0, 11.2
     -
   * - tilt at code 1 (plus, minus threshold shift)
     - none
     - 57.0, 56.4
     - 64.5, 64.1
     - 58.1, 57.2
     - 63.9, 62.7
     -

With mismatch off every cell sits at balance, so the zero read never decides and every bit is
masked. These runs show that the row wakes, reads and delivers its masked rows in time at every
crossing, and no more.

With two fixed-seed mismatch samples (``make crossings BLOCK=row SAMPLES=2``, commit 576f439, run
folders ``build/crossings/row_mismatch/spec/row/CROSSING_sample_N``), sample N is the same draw at
every crossing.

.. list-table::
   :header-rows: 1

   * - Crossing, sample
     - kept_wrong (at most 0)
     - kept, kept7
     - t_valid_ns (at most 1000)
     - header_drop_mv (at most 30)
     - energy_pj_per_bit
     - Status
   * - slow_cold_high, 1
     - 0
     - 5, 1
     - 765.4
     - 14.4
     - 12.4
     - pass
   * - slow_cold_high, 2
     - not judged
     - 5, 0 (reads only)
     - 765.5
     - 15.2
     - 13.3
     - **fail**: the threshold transient stopped
   * - fast_hot_low, 1
     - 0
     - 5, 0
     - 765.2
     - 19.4
     - 10.2
     - pass
   * - fast_hot_low, 2
     - 0
     - 3, 0
     - 765.5
     - 20.6
     - 10.9
     - pass
   * - slow_passives_fast, 1
     - 0
     - 5, 1
     - 765.5
     - 13.4
     - 8.1
     - pass
   * - slow_passives_fast, 2
     - 0
     - 5, 0
     - 765.5
     - 14.3
     - 8.8
     - pass
   * - fast_passives_slow, 1
     - 0
     - 5, 0
     - 765.5
     - 22.9
     - 15.5
     - pass
   * - fast_passives_slow, 2
     - 0
     - 3, 0
     - 765.2
     - 24.1
     - 16.5
     - pass

Every kept bit that could be judged follows the sign of its cell's DC threshold. The worst header
drop, 24.1 mV, comes with the fast process and wcs passives at 1.32 V. In sample 2 at
slow_cold_high the transient that nulls the row for its DC thresholds stopped with a time step too
small 0.4 ns into the turn-on of row 0 (at 400.4 ns), so the run has no thresholds and signoff voids
it. Its read transient ran to the end and kept 1, 0, 0, 0 and 1 in cells 0, 2, 3, 5 and 7, the
signs that the same draw's thresholds have at slow_passives_fast. A scratch run of the threshold
transient alone, with the nulling loop ramped in after the row turned on, gave thresholds at this
crossing, and against them the run's reads have kept_wrong = 0. The design notes give the cause.
