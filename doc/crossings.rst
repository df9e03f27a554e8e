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
   signoff sim benches/crossings.toml thresholds --corner fast_passives_slow   # read thresholds

Each block is one ``signoff sim benches/crossings.toml BENCH --corner slow_cold_high,...``
with ``-j 3`` (``JOBS=...``), so at most three ngspice runs go at a time, each on one thread. The
row bench needs ``make seq``, which the target runs first. The runs are in
``build/crossings/BENCH/spec/BENCH/CROSSING``, or in
``build/crossings/BENCH_mismatch/spec/BENCH/CROSSING_sample_N`` for sampled runs, and
``build/crossings/summary.md`` tabulates every figure that the runs of the last call printed. The target fails when
a run fails or prints no figure. With four runs at a time the four short benches took 6 minutes
together and the row bench with mismatch off 13 minutes.

Every figure on this page is a schematic figure from runs of commit 8436a17, whose circuits are
those of commit b4039d4, the commit of the datasheet's run T. ``make crossings JOBS=4`` ran every
block, ``make crossings BLOCK=row SAMPLES=2 JOBS=8`` the row with mismatch, and
``signoff sim benches/crossings.toml thresholds --corner fast_passives_slow`` the threshold run.
They replace runs of older circuits (commits 576f439, 7ef24e7 and 0ec9628); each section names the
figures that moved.

desfuse_header
--------------

``make crossings BLOCK=header``, ``benches/blk_header.sp``, commit 8436a17, run folders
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
     - 3.1
     - 4.7
     - 4.0
     - 4.2
     - pass
   * - drop_low_mv
     - part of 36 mV at 0.98 V
     - 3.4
     - 5.1
     - 4.7
     - 4.3
     - pass
   * - drop_peak_mv
     - part of 30 mV
     - 4.9
     - 6.6
     - 6.0
     - 6.1
     - pass
   * - wake_ns
     - at most 100 ns
     - 11.5
     - 16.0
     - 15.9
     - 13.0
     - pass
   * - leak_na
     - at most 400 nA
     - 0.09
     - 70.7
     - 0.04
     - 74.3
     - pass
   * - i_vdd_na
     - part of 500 nA
     - 0.14
     - 75.6
     - 0.05
     - 80.4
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
the first cut's crossing runs found. Against the runs of commit 576f439 the 240 um switch halves
the drop (9.1 mV at fast_hot_low then) and doubles the leakage at the fast process (35.3 and 37.1
nA then), and the switch's larger gate slows the wake from 7 to 10 ns to 12 to 16 ns.

desfuse_bias
------------

``make crossings BLOCK=bias``, ``benches/blk_bias.sp``, commit 8436a17, run folders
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
     - 9.7
     - 11.1
     - 12.8
     -
   * - kick_margin_mv
     - above 0
     - 72
     - 100
     - 45
     - 105
     - pass

Every figure equals that of the run of commit 0ec9628 to the digits shown, except the VBPC kick at
fast_hot_low (10.0 mV then) and the kick margins with the fast process (102 and 108 mV then).

hr_dev_pct is the largest change of the cell mirror copy (output at 0.575 V) over the whole 165 mV
fall of VDDA. At fast_hot_low a scratch run of the same sweep puts the 1% change at a fall of 91 mV
(VDDA 0.974 V), against the 100 mV that the headroom row asks at slow. At fast_passives_slow the 1%
comes only near the end of the sweep. The headroom bench, which judges the whole stack by a neuron
input current, stopped at fast_hot_low with a time step too small on commit 2d9b50f. On commit
8436a17 it ran through and gives 147.90 mV, against the 100 mV that the row asks at slow (``signoff
sim signoff/desfuse.toml headroom --corner fast --at vdd=1.08``, run folder
``build/hr_fhl/spec/headroom/fast_vdd_1.08``). The copy's 1% move at 91 mV is therefore a miss of
the bias block's own target, not of the stack's headroom at this crossing. A VBPC generator that
gave the copy's cascode 52 mV more at this crossing moved the 1% point only to 101 mV and cost
margin at slow, so VBPC was kept (design notes, "Mirror copy cascode squeezed at fast, hot
and 1.08 V").

BIAS_OK now trips at 0.615 to 0.835 uA whatever the supply. The lowest trip comes with wcs
resistors and the highest with bcs resistors, and at the same resistor corner the fast, hot
crossing trips about 10% lower than the slow, cold one. The commit 576f439 detector followed VDDA
and tripped at 1.065 uA at slow_cold_high.

desfuse_tiltdac
---------------

``make crossings BLOCK=tiltdac``, ``benches/blk_tiltdac.sp``, commit 8436a17, run folders
``build/crossings/blk_tiltdac/spec/blk_tiltdac/CROSSING``.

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
272 ns (bcs passives) at code 1, inside its 450 ns target. The run of commit 7ef24e7 gave the same
figures, and the runs of commit 576f439, before minus tilt moved to a second source, gave 439 and
406 ns there.

desfuse_cell
------------

``make crossings BLOCK=cell``, ``benches/deadzone.sp``, commit 8436a17, run folders
``build/crossings/deadzone/spec/deadzone/CROSSING``. The target is I_dz <= 0.5 I_lsb, with I_lsb
the cell tilt source current at code 1 from the converter's run at the same crossing. The bench
steps the injection by 4 nA between 16 and 24 nA and by 8 nA above, so a figure of 32 nA means
undecided at 24 nA and decided at 32 nA.

.. list-table::
   :header-rows: 1

   * - Figure
     - Target
     - slow_cold_high
     - fast_hot_low
     - slow_passives_fast
     - fast_passives_slow
     - Status
   * - dead_zone_na (0.5 I_lsb)
     - at most 0.5 I_lsb
     - 20 (28.7)
     - 20 (32.2)
     - 12 (29.4)
     - 32 (31.9)
     - pass at three crossings; at fast_passives_slow the step is too coarse to judge
   * - dead_zone_high_na, dead_zone_low_na
     - none
     - 20, -20
     - 20, -20
     - 12, -12
     - 32, -32
     -

The input equalizer takes integration time from the read, so the isolated dead zone is larger
than the 6 to 8 nA of the runs of commit 7ef24e7, before the equalizer; the same bench gives 20 nA
at tt, slow and fast on this commit (``signoff sim signoff/desfuse.toml deadzone --corner
tt,slow,fast -j 2``). At fast_passives_slow the step of 24 to 32 nA straddles 0.5 I_lsb, so the
threshold bench, which bisects to 0.5 nA on a tile with the bias block and converter, ran there
too (``signoff sim benches/crossings.toml thresholds --corner fast_passives_slow``): I_dz 28.28 nA,
0.441 I_lsb of 64.18 nA, with no history shift. That passes, with 3.8 nA of margin, the least of
any corner or crossing run. This crossing differs from the fast corner only in its resistor,
capacitor and HBT models (wcs against bcs); which device widens the dead zone there was not
analysed. The threshold bench has not run at the other three crossings.

Read path
---------

``make crossings BLOCK=row``, ``benches/row.sp`` with mismatch off, commit 8436a17, run folders
``build/crossings/row/spec/row/CROSSING``. As in the signed-off corners, the mismatch-off run
injects +J into row 0 cells 0 to 3 and -J into cells 4 to 7 around their balancing currents, J =
0.75 I_lsb + I_dz, so every bit must come out masked and every zero read must decide.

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
   * - kept, kept7 (+J and -J injected)
     - at most 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - pass
   * - zero_decided (+J and -J injected)
     - at least 8
     - 8
     - 8
     - 8
     - 8
     - pass
   * - t_valid_ns
     - at most 1000 ns
     - 765.4
     - 765.3
     - 765.5
     - 765.3
     - pass
   * - header_drop_mv
     - at most 30 mV
     - 5.8
     - 8.1
     - 5.8
     - 9.3
     - pass
   * - energy_pj_per_bit
     - at most 25 pJ at tt
     - 14.6
     - 14.3
     - 9.5
     - 21.9
     - (under 25)
   * - vbpc_kick_mv, vbp_kick_mv
     - none
     - 10.2, 3.7
     - 11.1, 6.0
     - 9.6, 3.9
     - 13.2, 7.2
     -
   * - tilt at code 1 (plus, minus threshold shift)
     - none
     - 57.4, 57.4
     - 64.7, 64.7
     - 58.7, 58.7
     - 64.1, 64.1
     -

The row wakes, reads and delivers its masked rows in time at every crossing, keeps no injected bit
and decides every zero read. The injection uses the bench's I_dz of 20 nA at every crossing; at
fast_passives_slow the tile's I_dz is 28.28 nA (desfuse_cell above), with which J would be 8.3 nA
larger, and that case was not run. The energy of 21.9 pJ a bit with the fast process and wcs
passives at 1.32 V is for information, as the specification names the typical corner for that row;
it was 14.9 pJ there on the circuits of commit 576f439. Most of the rise is the 30 pF that the
header's decoupling has gained since (45 pF against 15 pF), which takes about 30 pF x VDD^2 = 52 pJ
more from VDD at each wake at 1.32 V, 6.5 pJ a bit of row 0. The header drop is at most 9.3 mV,
against 23.8 mV on those circuits.

With two fixed-seed mismatch samples (``make crossings BLOCK=row SAMPLES=2 JOBS=8``, commit
8436a17, run folders ``build/crossings/row_mismatch/spec/row/CROSSING_sample_N``), sample N is the
same draw at every crossing. Every run decided all eight zero reads.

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
     - 8, 1
     - 765.6
     - 6.1
     - 18.3
     - pass
   * - slow_cold_high, 2
     - 0
     - 7, 3
     - 765.5
     - 5.9
     - 17.8
     - pass
   * - fast_hot_low, 1
     - 0
     - 7, 1
     - 765.3
     - 8.5
     - 15.1
     - pass
   * - fast_hot_low, 2
     - 0
     - 7, 1
     - 765.2
     - 8.3
     - 14.8
     - pass
   * - slow_passives_fast, 1
     - 0
     - 8, 1
     - 765.3
     - 6.1
     - 12.4
     - pass
   * - slow_passives_fast, 2
     - 0
     - 7, 3
     - 765.6
     - 5.9
     - 12.0
     - pass
   * - fast_passives_slow, 1
     - 0
     - 7, 1
     - 765.3
     - 9.7
     - 23.3
     - pass
   * - fast_passives_slow, 2
     - 0
     - 7, 2
     - 765.4
     - 9.4
     - 22.7
     - pass

Every kept bit follows the sign of its cell's DC threshold at every crossing, at TMAG 1 and 7.
The worst header drop, 9.7 mV, and the largest VBPC kick, 16.2 mV, come with the fast process and
wcs passives at 1.32 V, where the energy is also highest (23.3 pJ a bit, for information, as the
specification names the typical corner for that row). On the circuits of commit 576f439 the
threshold transient of sample 2 at slow_cold_high stopped with a time step too small (design
notes); on this commit it ran through.
