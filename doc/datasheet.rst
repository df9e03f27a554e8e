desfuse datasheet
=================

desfuse is a 64-bit identity key for IHP SG13G2 chips, built as a physical unclonable function
(PUF) in place of eFuse ID bits. Each power-up, you raise EN and the macro wakes its analog array,
reads its 8 x 8 winner-take-all cells row by row at zero, plus and minus tilt, and keeps a bit only
where the three reads decide and agree. It hands you each masked row as it is read and the whole
masked key at KEY_VALID, then powers its analog part down. You drop EN when you have taken the key.

Each cell is a Sekerkiran regulated-cascode two-neuron winner-take-all fed by a wide-swing cascode
PMOS mirror pair (A Low Bit Instability CMOS PUF Based on Current Mirrors and WTA Cells, Sections 2
and 3). Mismatch of the mirror pair and of the input devices sets a threshold current for each
cell, and the cell reads 1 or 0 by the sign of that threshold. A tilt current DAC adds plus or
minus TMAG times I_lsb to one neuron for the screening reads, so a bit whose threshold lies inside
the tilt window is masked rather than kept.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V. The macro's own header switch makes VDDA from VDD while PWR_ON is high.
   * - IREF
     - input
     - 2 uA reference current that you source into the pin while EN is high. The pin is an NMOS
       diode, so its voltage does not follow VDD. IREF must stop when EN falls, because its
       current otherwise flows into the pin to VSS.
   * - CLK
     - input
     - 20 MHz clock of the sequencer
   * - RST_N
     - input
     - Asynchronous reset, active low
   * - EN
     - input
     - Enable. Rising EN starts a read. Low EN clears the sequencer asynchronously, the key
       included, and keeps the analog part off, with CLK running or stopped.
   * - TMAG[2:0]
     - input
     - Tilt magnitude in I_lsb steps, 1 to 7, taken when the read starts. 0 runs as 1, because
       three reads at the same tilt would keep unstable bits.
   * - ROW_DATA[7:0], ROW_MASK[7:0], ROW_ADDR[2:0]
     - output
     - The row just read. A ROW_MASK bit of 1 marks a masked bit, whose ROW_DATA bit is 0.
   * - ROW_VALID
     - output
     - One-clock pulse when ROW_DATA, ROW_MASK and ROW_ADDR hold a new row
   * - KEY[63:0], KEY_MASK[63:0]
     - output
     - The whole key, row r in bits 8r to 8r+7. A KEY_MASK bit of 1 marks a masked bit, whose KEY
       bit is 0. Both hold until EN falls.
   * - KEY_VALID
     - output
     - High from the end of the last read until EN falls
   * - KEY_ERR
     - output
     - High until EN falls if BIAS_OK was low at the end of the wake time, which means the
       reference current is missing or too low. No key is read then. The threshold is 0.675,
       0.675 and 0.755 uA at tt, slow and fast (schematic, mismatch off, commit 0ec9628). With
       mismatch it spreads from 0.53 to 1.04 uA (scratch runs of 20 seeds a corner, design
       notes, "BIAS_OK threshold spread by mismatch").

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply VDD
     - 1.08 to 1.32 V
   * - Temperature
     - -20 to 105 C
   * - Clock
     - 20 MHz
   * - Reference current IREF
     - 2 uA while EN is high (the benches model the source as 2 uA with 10 Mohm and 0.5 pF)
   * - Process
     - typical, slow and fast corners of the kit's low-voltage devices

Read protocol
-------------

1. Hold RST_N high, set TMAG (1 is the normal setting) and raise EN with IREF flowing.
2. EN passes a two-flop synchroniser. The sequencer then raises PWR_ON, which closes the header,
   starts the bias block and sets the tilt DAC to TMAG.
3. After 8 clock cycles (400 ns) the sequencer samples BIAS_OK once. If it is low, it opens the
   header and raises KEY_ERR.
4. The rows are read in pairs (0 and 1, 2 and 3, ...). Each pair takes six reads of one clock
   each: zero tilt of both rows, plus tilt of both, minus tilt of both. A bit is kept when all
   three of its reads decide and give the same value.
5. ROW_VALID pulses after each row's minus read, so row 0 is valid about 0.8 us after EN (765.59 ns
   at worst in run T, schematic) and the rows follow in pairs every 300 ns.
6. After row 7 the sequencer opens the header and raises KEY_VALID. Take KEY and KEY_MASK, then
   drop EN and stop IREF. The analog part draws only its standby current while EN is low.

A larger TMAG masks more bits and keeps fewer that could flip over supply and temperature. The
plot below gives both against TMAG.

.. image:: datasheet_timing.png

The picture is the read of one model instance through the sequencer at 1.2 V and 42.5 C, TMAG 1,
drawn by ``make plots`` from tt sample 1 of run T (model). The model takes its wake time and read
time from the transistor benches of the same corner.

Characteristics
---------------

Every figure below is from one run, called run T here: ``bash .ci/run`` on a fresh clone of commit
b4039d4 with an empty HOME. It ended with exit 0 after 5693 s, with ``SIGNOFF PASS desfuse`` and
``SIGNOFF OPEN desfuse_tile``. The tile's configuration is open only on the planted fault
input_routed_longer, which its offset row does not catch and which stands in signoff/pending.
Run V, the same command on a fresh clone of commit 254b892, ended with exit 0 after 4102 s and gave
the same figure in every row and for every planted fault. Worst is the worst value over the corners and mismatch samples that the row names. Margin is its
distance from the limit. Schematic means the transistor netlists of every block, with the
cells of rows 2 to 7 as lumped loads and estimated wiring. Extracted means the drawn tile with
its extracted capacitance. Model means the real-number model fed by the transistor benches of the
same corner (doc/model.rst).

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 18 12

   * - Row
     - Limit
     - Worst
     - Margin
     - Where
     - Source
   * - Kept bits of row 0 that differ from their cells' DC thresholds, typical
     - at most 0
     - 0
     - 0
     - tt, 2 samples
     - schematic
   * - The same at every corner
     - at most 0
     - 0
     - 0
     - tt, slow, fast, 2 samples each
     - schematic
   * - Enable to masked row 0 valid
     - at most 1000 ns
     - 765.59 ns
     - 234.41 ns
     - tt sample 1
     - schematic
   * - Start-up energy per key bit, enable to row 0 valid
     - at most 25 pJ
     - 16.14 pJ
     - 8.86 pJ
     - tt sample 1
     - schematic
   * - VDD current in standby, EN low, IREF on
     - at most 500 nA
     - 79.10 nA
     - 420.90 nA
     - fast, 1.32 V, 105 C
     - schematic
   * - Systematic offset over the threshold sigma
     - at most 0.1
     - 0.0003
     - 0.0997
     - tt and fast
     - schematic
   * - Systematic offset over the threshold sigma, drawn tile alone
     - at most 0.1
     - 0.0073
     - 0.0927
     - fast
     - extracted
   * - Native unstable bits, mean of 4 samples of 50 cells
     - at most 5%
     - 3.0%
     - 2.0%
     - slow (tt 1.5%, fast 2.0%)
     - schematic
   * - Kept-bit error, 2,000 instances
     - at most 1%
     - 0%
     - 1%
     - every corner, 4 samples each
     - model
   * - Agreement of the model with the transistor reads
     - at least 95%
     - 99%
     - 4%
     - slow, mean of 4 samples (tt and fast 100%)
     - model
   * - Enable to full key valid
     - at most 3000 ns
     - 1737 ns
     - 1263 ns
     - every corner and sample
     - model and sequencer
   * - Headroom of the header, mirror and neuron stack (the winner state keeps less, which
       this bench does not give)
     - at least 100 mV
     - 334.02 mV
     - 234.02 mV
     - slow, 1.08 V, -20 C, balance state
     - schematic
   * - Header drop in the decision window of each read
     - at most 30 mV
     - 9.76 mV
     - 20.24 mV
     - fast sample 1
     - schematic
   * - Phase margin of every feedback loop
     - at least 45 deg
     - 51.02 deg
     - 6.02 deg
     - tt (slow 51.57, fast 52.28)
     - schematic
   * - Sequencer bench around the model, failed checks
     - at most 0
     - 0
     - 0
     -
     - Icarus
   * - Outputs unknown or floating after reset
     - at most 0
     - 0
     - 0
     -
     - Icarus
   * - Sequencer routing violations
     - at most 0
     - 0
     - 0
     -
     - OpenROAD flow
   * - Sequencer slack at the slow Liberty corner, 5% derate
     - at least 0 ns
     - 0.365 ns
     - 0.365 ns
     - slow Liberty
     - OpenROAD flow
   * - Sequencer slack at the fast Liberty corner, 5% derate
     - at least 0 ns
     - 0.123 ns
     - 0.123 ns
     - fast Liberty
     - OpenROAD flow
   * - Mean inter-instance Hamming distance (stretch)
     - 45 to 55%
     - 49.99%
     - 4.99%
     - slow sample 1
     - model
   * - Masked fraction of the key (stretch)
     - at most 10%
     - 21.59%
     - missed by 11.59%
     - fast sample 4
     - model

The drawn tile is clean in the kit's KLayout DRC deck, matches its schematic in LVS and is
extracted with capacitance in the same run. Run T also catches the planted faults
compensation_on_rail (phase margin 33.63 deg at tt, schematic) and agree_without_decided (1206
failed checks, Icarus), and in the tile's configuration input_beside_equalizer (offset 0.46 to 0.69
of sigma, extracted).
input_routed_longer is not caught and stays in signoff/pending.

Key quality
-----------

The figures below are of the 2,000 instances that the model bench draws in tt sample 1 of run T,
at 1.2 V and 42.5 C, computed by ``make plots`` (tools/datasheet_plots.py) from that sample's
folder. A Low Bit Instability CMOS PUF Based on Current Mirrors and WTA Cells, Section 4.2,
defines the metrics for full responses, so masked bits are left out of every metric. Intra-instance
distance compares each instance's key at the other eight supply and temperature points with its
key at 1.2 V and 42.5 C, with read noise drawn in each read.

.. list-table::
   :header-rows: 1

   * - Metric
     - Value
   * - Inter-instance Hamming distance
     - 50.00%
   * - Intra-instance Hamming distance
     - 0%
   * - Uniformity
     - 49.98%
   * - Bit aliasing, lowest and highest position
     - 47.54% and 53.92%
   * - Masked fraction
     - 19.42%

The NIST SP 800-22 tests of the nistrng package ran on the 103,138 kept bits of those keys, taken
instance by instance. The last column is the score that nistrng 1.2.3 reports: the test's p value,
or the mean of its p values where it has several (serial, cumulative sums, the templates, the
random excursion states). For the random excursion variant it is the mean of the test statistics
of its states, not of p values (see below).

.. list-table::
   :header-rows: 1

   * - Test
     - Result
     - Score
   * - Monobit
     - pass
     - 0.8861
   * - Frequency within block
     - pass
     - 0.7176
   * - Runs
     - pass
     - 0.4437
   * - Longest run of ones in a block
     - pass
     - 0.4352
   * - Binary matrix rank
     - pass
     - 0.4256
   * - Discrete Fourier transform
     - pass
     - 0.1654
   * - Non-overlapping template matching
     - pass
     - 1.0000
   * - Overlapping template matching
     - not eligible
     -
   * - Maurer's universal
     - not eligible
     -
   * - Linear complexity
     - not eligible
     -
   * - Serial
     - pass
     - 0.6460
   * - Approximate entropy
     - pass
     - 0.5044
   * - Cumulative sums
     - pass
     - 0.3395
   * - Random excursion
     - fail
     - 0.0035
   * - Random excursion variant
     - fail
     - 0.3183

The two random excursion tests fail, and they fail on a reference stream too. In nistrng 1.2.3,
random excursion counts a cycle that visits a state five times or more in every one of the six
bins of that state, not in the last bin alone, and the variant compares its test statistic
with 0.01 where SP 800-22 compares the statistic's complementary error function, so it fails the
streams whose visits come closest to their expectation. The same two tests on 103,000 bits of
numpy's PCG64 generator, seeds 0 to 5, failed random excursion with every seed (scores 0.0002 to
0.0089) and the variant with seeds 0, 1 and 4, with a variant score as high as 1.3122 (the lines
that ran them are in doc/metrics.rst, section "Randomness tests"). Their verdicts therefore do not
judge the keys, and no corrected version of them was run.

The battery was also run on tt samples 2 to 4, slow sample 1 and fast sample 1 of run T. Besides
the two random excursion tests, binary matrix rank failed once (tt sample 4, 0.0019) and the
discrete Fourier transform once (slow sample 1, 0.0049); about 0.5 such failures are expected by
chance in those 50 runs of the ten other eligible tests at the 1% level. Over the six samples the
uniformity lay between 49.88 and 50.10% and the bit aliasing between 45.99 and 54.08%. The keys of
a fresh-clone CI run of commit e776616, before the model's fix, failed six tests (design notes,
"Model keys biased toward ones").

.. image:: datasheet_thresholds.png

.. image:: datasheet_tmag.png

The plots are made by ``make plots MODEL_RUN=folder`` from tt sample 1 of run T. The first gives
that sample's 50 simulated cells at 1.2 V and 42.5 C against the tilt windows of TMAG 1 and 7,
and the second the masked fraction and kept-bit error of 200 instances drawn from its terms at
each TMAG.

Area
----

The two-cell tile is drawn (doc/layout.rst). The array is 32 tiles. The header, bias block and
tilt DAC are not drawn yet, so their areas are estimates: each device's gate or body area times
the ratio of the drawn tile's area to its own device area (113.6), except that devices of 10 um2
or more (the header switch, decoupling and long resistors) take their own area plus 20%. The
sequencer's area is its die in the OpenROAD flow (doc/flow.rst). The tile's size is that of the
layout drawn in run T, and its area that of run T's extraction (5,713.1 um2).

.. list-table::
   :header-rows: 1

   * - Part
     - Area
     - Source
   * - Array, 32 tiles of 229.35 um x 24.91 um
     - 182,819 um2
     - drawn tile
   * - desfuse_header
     - 6,356 um2
     - estimated
   * - desfuse_bias
     - 20,443 um2
     - estimated
   * - desfuse_tiltdac
     - 5,548 um2
     - estimated
   * - desfuse_seq
     - 57,607 um2
     - placed and routed, commit 94d6b5a
   * - Total
     - 272,774 um2
     -

The table is printed by ``tools/area_estimate.py --tile-width 229.35 --tile-height 24.91
--sequencer 57607``. The drawn cell takes 2,857 um2, over seven times the 400 um2 a cell that the
architecture budgets, and the array takes 0.18 mm2 against its budget of 0.03 mm2. The tile's
devices take 50.3 um2 of its 5,713 um2, so the placement and wiring, not the devices, set its
area.

Known limits
------------

These are open. Those that the specification asks for stand in signoff/pending with their
reason.

- The masked fraction is 18.2 to 21.6% at TMAG 1 (run T, the model fed by the schematic tile's
  benches), against the specification's stretch bar of 10%. A bit is kept only when its imbalance
  exceeds I_lsb + I_dz, 82 nA at tt for the schematic tile, and that band is 0.25 of the
  threshold sigma wide on each side (the model bench's fit at tt, commit afa3625, design notes,
  "Masked fraction over its stretch bar").
- The main configuration simulates the schematic tile with estimated wire loads. The drawn tile
  is judged alone in its own configuration. In the row bench the extracted tile leaves most reads
  undecided whichever way the two bits of a tile decide, so it fails the function rows there
  (design notes, "Extracted tile in the row bench").
- The header, bias block and tilt DAC are not drawn, so their area is estimated.
- At the crossing ff, 1.08 V, 105 C the bias block's mirror copy (schematic) moves 1% at a 91 mV
  fall of VDDA, short of the block's own 100 mV target, while the headroom bench, which does not
  give the winner state, reads 147.90 mV for the whole stack there. The read path, with two mismatch samples, keeps
  every bit right at all four crossings of the supply and temperature ranges (doc/crossings.rst,
  commit 8436a17).
- The unstable-bit figure takes each cell's zero-tilt sign from its DC threshold, not from a
  transient read.
- ngspice's devices are silent in transient, so read noise enters only the model, as an estimate
  from ``.noise``.
