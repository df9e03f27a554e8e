Array model
===========

``model/desfuse_model.sv`` is a real-number SystemVerilog model of the 8 x 8 cell array. It takes
PWR_ON, ROW_ON[7:0], TP, TN and TMAG_A[2:0] from the sequencer and drives COLP[7:0], COLN[7:0] and
BIAS_OK, so that ``rtl/desfuse_seq.sv`` can read whole keys in Icarus. Each cell is described by its
imbalance toward neuron 1, which is minus the threshold that the unstable bench nulls:

.. math::

   \Delta_i(V, T) = A_i\,g(V, T) + B_i + \mu(V, T)

g is the common scale of the mismatch over supply and temperature, normalised to 1 at 1.2 V and
42.5 C. mu is the systematic imbalance, that of a cell without mismatch. A_i and B_i are the scaled
and the fixed part of cell i's own mismatch. A read adds the tilt (+TMAG_A x I_lsb with TP, minus
with TN) and, when noise is on, a normal draw of the noise term. It decides 1 above +I_dz, 0 below
-I_dz and neither in between. A decided 1 pulls COLN low, a decided 0 pulls COLP low, as the restore
stage does.

Terms
-----

The model reads one terms file a corner, with one ``name value ...`` line a term. g, mu and lsb
hold 9 grid values, supply-major: (1.08 V, -20 C), (1.08 V, 42.5 C), ... (1.32 V, 105 C). The model
interpolates bilinearly between them and holds them at the grid's edges.

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - Term
     - Unit
     - Source in the model bench
   * - g
     - 1
     - Fit of the population's thresholds (below)
   * - mu
     - nA
     - Mean imbalance of the population at each grid point
   * - lsb
     - nA
     - Threshold shift of one group of 10 cells with TP high at TMAG code 1, mean of the group
   * - dead_zone
     - nA
     - ``benches/deadzone.sp`` on an isolated cell, mismatch off
   * - sigma_a, sigma_b
     - nA
     - Standard deviation of the fitted A and B over the population
   * - noise
     - nA rms
     - Estimate from ngspice ``.noise`` of a nulled cell, mismatch off
   * - wake_ns
     - ns
     - BIAS_OK from a VDDA step, bias block and tilt converter with the gate load of 64 cells
   * - read_ns
     - ns
     - Read at the dead zone's edges in the deadzone bench, ON to the column at half supply

The model has these tasks:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Task
     - Action
   * - ``load_terms(path)``
     - Reads a terms file; a missing, unknown or unreadable term stops the simulation
   * - ``draw_cells(seed)``
     - Draws A and B of the 64 cells from sigma_a and sigma_b, independently, from the seed mixed
       by ``scramble``
   * - ``load_cells(path)``
     - Loads ``site A B`` lines, exactly one for each of the 64 sites
   * - ``set_point(v, t)``
     - Sets the supply and temperature of the following reads
   * - ``noise_on``, ``noise_seed``
     - Turn the read noise on and seed it (the testbench seeds it with ``scramble`` of the
       negated instance seed)
   * - ``scramble(seed)``
     - Mixes a seed with the 32-bit finaliser of MurmurHash3. ``$dist_normal`` steps a linear
       congruential generator, so consecutive seeds unmixed give nearly equal first draws

The model bench
---------------

``benches/model.py`` (bench ``model`` in ``signoff/desfuse.toml``) builds the terms at one corner
and sample, and then reads keys through the model and the sequencer. Run it with::

   signoff sim signoff/desfuse.toml model --corner tt --samples 2 -j 2 --out build/m_tt

Each ngspice deck of the bench runs on its own, one after another, with ``num_threads=1``. The
steps are:

1. The population of 50 cells is simulated with the functions and the deck of the unstable bench
   (``benches/unstable_group.sp``, 5 groups of 10 cells, the same header). The cells therefore draw
   the same mismatch as in the unstable bench, and give their nulled thresholds at the 9 grid
   points.
2. The first group is simulated again with TP tied high and the grid sweep alone. The deck is
   generated from the population deck with the same seed and the same devices in the same order,
   so it draws the same mismatch. I_lsb at each point is the mean threshold shift of the 10
   cells. The bench stops if a shift is not positive or the shifts spread by more than 30% of their
   mean, because either means that the tilted deck drew another mismatch.
3. The deadzone bench runs at the corner with the kit's mismatch sections swapped for their nominal
   ones, as that bench intends. A second control block times the reads at the dead zone's edges
   for read_ns.
4. ``benches/model_wake.sp`` times BIAS_OK from a VDDA step. The header is not a cell of this
   bench, so VDDA's own ramp is not in wake_ns. The sequencer samples BIAS_OK once after 8 clock
   cycles (400 ns).
5. ``benches/model_noise.sp`` runs ``.noise`` on one nulled cell at the corner and integrates the
   input-referred current noise from 100 kHz to 20 MHz. The noise term is an estimate from this
   small-signal analysis, because ngspice devices are silent in a transient.
6. mu: the first group's deck runs again with the kit's mismatch sections swapped for their
   nominal ones, and mu at each point is minus the threshold of its ten identical cells. The
   bench stops if those cells differ by more than 0.5 nA, because then the mismatch was not off.
   The population mean is not taken for mu: with a threshold sigma of about 340 nA the mean of 50
   cells is uncertain by about 48 nA, and that error shifted every drawn macro alike (design
   notes, "Model keys biased toward ones").
7. The fit: the thresholds are centred on mu. g is the leading component of the centred
   thresholds once each cell's mean is taken out, with its offset chosen so that A and B are
   uncorrelated over the population (``draw_cells`` draws them independently). Each cell's A and B
   are then fitted by least squares to its 7 grid points other than 1.2 V at -20 C and 105 C, so
   each transistor cell's B takes the population's own mean offset from mu. g uses all 9 points of
   the population, so each agreement point sees 1/50 of its own cell through it.
8. The terms file is written into the run folder (``desfuse_model.terms``). The model and the
   sequencer are compiled with ``iverilog -g2012`` and run with ``model/desfuse_model_tb.sv``.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Count
   * - agree_pct
     - The 50 cells are loaded into sites 0 to 49 with their fitted A and B (sites 50 to 63 repeat
       cells 0 to 13), with noise off. The sequencer reads a key at 1.2 V, -20 C and at 1.2 V, 105 C.
       A cell's model outcome at a point is masked if its KEY_MASK bit is set, else its KEY bit.
       Its transistor outcome is taken from its own threshold T at the point, with delta = -T:
       1 if delta > I_lsb + I_dz, 0 if delta < -(I_lsb + I_dz), else masked. A cell agrees when
       both outcomes are equal at both points. agree_pct is the share of agreeing cells.
   * - kept_error_pct
     - 2,000 instances are drawn (2,000 consecutive seeds, each mixed, noise on), and each reads a
       key at the 9 grid points. A bit of an instance is counted if it is kept at one point or
       more. It is an error if any kept read of it differs from the sign of its imbalance at 1.2 V
       and 42.5 C, where the dead zone plays no part.
   * - t_key_ns
     - EN high to KEY_VALID, worst over every key read by the bench
   * - inter_hd_pct, masked_pct
     - ``metrics.inter_hd`` and ``metrics.masked_fraction`` of the 2,000 keys at 1.2 V and 42.5 C
   * - lsb_na, dead_zone_na, noise_na, sigma_a_na, sigma_b_na
     - Terms of the run, lsb at 1.2 V and 42.5 C
   * - fit_rms_na, agreement_rms_na
     - RMS of the fit's residual at the cells' own 7 points and at the 2 agreement points

Any ngspice error, missing or unreadable line, failed key (KEY_ERR or no KEY_VALID within 200
clock cycles) or Icarus error stops the bench with a non-zero exit, and no figure is printed.

``tests/test_model_bench.py`` checks the fit on a synthetic population with known terms, that a
terms file with g or mu flattened agrees less on a case, and that the bench's parsers fail on a
missing, garbled or repeated line and on a crashed run. It runs Icarus, not ngspice.

Results
-------

Each run below is ``signoff sim signoff/desfuse.toml model --corner CORNER --samples 2`` (the tool
takes 0 or at least 2 samples), with two mismatch samples (seeds 1 and 2). Commit afa3625 drew the
macros from seeds 1 to 2000 in both samples, so its two samples share their draws and differ only
in their terms. Later commits start each sample's draws at 1 + 2000 x its mismatch seed. Every
run in the table took mu as the population mean and drew from unmixed seeds, which biased its keys
(design notes, "Model keys biased toward ones"). The figures of the present model are in the
README and the datasheet.

.. list-table:: Figures of the model rows, worst of the two samples
   :header-rows: 1
   :widths: 10 12 14 12 12 10 10 10 10

   * - Run
     - Corner
     - Commit, jobs
     - kept_error_pct
     - agree_pct
     - t_key_ns
     - inter_hd_pct
     - masked_pct
     - Wall time
   * - M1
     - tt
     - afa3625, -j 2
     - 0
     - 100
     - 1737
     - 49.89
     - 19.59
     - 14 min
   * - M2
     - slow
     - 0975753, -j 2
     - 0
     - 100
     - 1737
     - 49.67
     - 19.10
     - 30 min
   * - M3
     - fast
     - 4a3a083, -j 1
     - 0
     - 100
     - 1737
     - 49.73
     - 19.42
     - 18 min
.. list-table:: Terms of the same runs, samples 1 and 2
   :header-rows: 1
   :widths: 10 15 15 10 10 15 15 10 10

   * - Run
     - lsb_na at 1.2 V, 42.5 C
     - dead_zone_na
     - noise_na
     - wake_ns
     - read_ns
     - sigma_a_na
     - sigma_b_na
     - fit_rms_na
   * - M1
     - 61.7, 62.9
     - 20
     - 6.80
     - 36.5
     - 43.2
     - 322, 332
     - 87.7, 82.3
     - 1.12
   * - M2
     - 60.6, 62.6
     - 20
     - 6.72
     - 62.6
     - 41.4
     - 322, 331
     - 82.8, 77.8
     - 1.29
   * - M3
     - 63.3, 63.2
     - 20
     - 6.99
     - 30.0
     - 44.5
     - 322, 333
     - 98.8, 91.9
     - 1.23

Every run meets kept_error, agreement and key_time at its corner, and inter_hd. The masked fraction
misses its stretch bar of 10% at every corner (design notes). t_key_ns is set by the sequencer's
clock count alone (50 ns clock in the testbench), because every wake_ns and read_ns is shorter
than the cycles that wait for it. The dead zone sits at 20 nA
at every corner, which is the deadzone bench's step between 16 and 20 nA.

A run of the unstable bench at tt (``signoff sim signoff/desfuse.toml unstable --corner tt
--samples 2 -j 1``, commit 619f2b4) took 7.5 and 8.8 min a sample. The model bench adds the tilted
group, the dead zone, wake and noise decks and the Icarus runs, about 2.6 min at tt when run apart
from its population. The second slow sample took 30 min, 21 min of it in the first population
group, whose DC sweep stepped gmin at most points. That group is the unstable bench's own deck
at the same seed. Its minutes are set to 60, as the unstable bench's are.
