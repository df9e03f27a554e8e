Winner-take-all cell
====================

Each bit of desfuse is one desfuse_cell with its desfuse_restore stage. The cell is a Sekerkiran
regulated-cascode two-neuron winner-take-all (A Low Bit Instability CMOS PUF Based on Current
Mirrors and WTA Cells, Section 2) fed by a pair of wide-swing cascode PMOS mirrors of 1 uA each
(Section 3). Mismatch between the two mirror outputs, and between the two input devices M1, decides
which neuron wins. The mirror devices are 0.2 um by 0.2 um and the M1 devices 0.3 um by 0.3 um,
both at W/L 1 and a short length. Velocity saturation then flattens the gm/ID of both against
temperature alike, so the two mismatch terms of the threshold scale nearly together from -20 C
to 105 C and a cell's sign does not turn over as their weights move. M1 carries about 70% of the
variance, and a scratch sensitivity run (not one of the benches) gives a threshold sigma of about
316 nA at fast. The design notes give the unstable bench's figures.

Read
----

While ON is low the cell draws only leakage. Both input nodes, the common node, the level-shift node,
the comparator outputs and both booster outputs are held at VSS, and a transmission gate shorts the
two input nodes, so every read starts from the same state. When ON rises, the mirror cascode gates
are switched from VDDA to VBPC and the tail, booster loads and level-shift source are switched on at
their drains. The input nodes charge together through the closed gate while the boosters and the
common-node loop start. About 20 ns after ON the gate opens (19.2, 20.7 and 22.1 ns at slow, tt
and fast for the schematic tile in the offset bench of the fresh-clone CI run of commit 254b892,
and 21.8 to 25.7 ns for the extracted tile in the same run). From then on the difference of the
two input currents is integrated on the input nodes until the two followers M2 steer the tail
towards the winner. The tail has 9 units (4.5 uA), 1 uA of which feeds
the level shift, so each follower carries 1.75 uA at balance. The winner's follower current,
mirrored, beats a sink of 4 units (2 uA) and its comparator output O rises; the loser's stays low.
A cell that is not decided leaves both outputs low. Because the sink sits only 0.25 uA above the
balance share, a read decides at a small input difference.

The equalizer is what makes a read follow its DC threshold. Without it the start-up left the
input nodes of a cell with mismatch up to 100 mV apart, because the mirror currents charge them
before the neuron devices draw their share, and a read then had to integrate that difference away
within the cycle (design notes, "Tilted reads undecided beyond the band with mismatch"). Its
release is timed by one tail unit discharging about 10 fF, so it follows the reference rather
than the supply. The deadzone bench reads an isolated schematic cell with mismatch off every
100 ns and samples it 46 ns after ON. It decides beyond 20 nA at tt, 15 nA at slow and 20 nA at
fast (``signoff sim signoff/desfuse.toml deadzone --corner CORNER``, or ``make deadzone CORNER=...``,
commit 37363be), against 8, 9 and 6 nA before the equalizer.

The restore stage buffers O1 and O2 separately and, while ON is high, pulls COLN low when neuron 1
wins and COLP low when neuron 2 wins. The columns are pulled up on VDD in the header, so a column
pair reads (1,0) for a 1, (0,1) for a 0 and (1,1) when the cell is undecided.

Tilt
----

Each neuron has its own tilt source, a PMOS of 0.3 um by 2 um on VTP whose source sits on VDDA.
A switch at its drain turns it on with the row, and a pair of small switches then steers the
current into the neuron's input node (neuron 1 when TP is high, neuron 2 when TN is high) or into a
dump. Plus tilt therefore adds TMAG x 60 nA to neuron 1 and minus tilt adds the same to neuron 2,
so both tilts come from matched devices on one converter line. The PMOS dump holds the idle drain
near \|Vtp\|, close to the input node, and no node of the tilt path floats between reads.

The row switch is at the drain because the 128 source gates of the array share VTP. Switched at
their sources, the sources of a row stepped VTP through their gates when the row turned on, and an
NMOS sink on VTN, used before for minus tilt, held its idle drain 0.29 V above the input node at tt.
A tilted read then saw 9 to 24% less tilt than its DC threshold predicts. With the switch at the drain, a tilted read's transient threshold
stays within 0.2 nA (slow), 1.1 nA (tt) and 4.2 nA (fast) of its DC threshold (design notes).

Read thresholds
---------------

``make thresholds CORNER=...`` runs ``benches/thresholds.py`` on one schematic tile with the bias
block and the converter at code 1. For each read position it bisects the current into IN1 of cell A
at which a read 45 ns after ON starts to decide 1, and the current below which it decides 0, and
compares both with the DC threshold of that tilt. I_dz is the largest distance of either edge from
its DC threshold, and the history is the largest shift of a tilted read's midpoint between a read
after zero and a read after the other tilt. The bisection resolution is 0.5 nA.

.. list-table:: Thresholds of a schematic tile cell, mismatch off, signoff sim of the thresholds bench, commit cc6efcf (M1 of 0.3 um by 1 um)
   :header-rows: 1

   * - Figure
     - tt
     - slow
   * - i_lsb_na (DC tilt step at code 1)
     - 58.87
     - 56.16
   * - i_dz_na
     - 8.28
     - 8.28
   * - dz_over_lsb (at most 0.5)
     - 0.141
     - 0.147
   * - history_na
     - 0.16
     - 0.16
   * - history_over_lsb (under 0.25)
     - 0.003
     - 0.003

Every read position (zero after wake, plus after zero, minus after plus, minus after zero, plus
after minus) decides within 8.3 nA of its DC threshold at both corners. On the equalized cell the
same run gives the schematic tile's I_dz as 17.97 nA at tt (0.305 I_lsb, the plus reads' low edge)
and no history shift at the 0.5 nA resolution (signoff sim of the thresholds bench at tt, commit
0221148). With the three-inverter equalizer it gives the schematic tile's I_dz as 17.66 nA
(0.300 I_lsb of 58.87 nA) at tt and 16.09 nA (0.287 I_lsb of 56.16 nA) at slow, with no history
shift at either corner (signoff sim of the thresholds bench, commit 7b2e08d), and 18.91 nA
(0.284 I_lsb of 66.57 nA) at fast, again with no history shift (``make thresholds CORNER=fast``,
commit 11f698c, before the equalizer's last inverter was doubled). On the final cell, with that
inverter doubled, it gives the schematic tile's I_dz as 17.97 nA (0.305 I_lsb) at tt, 16.41 nA
(0.292 I_lsb) at slow and 19.22 nA (0.289 I_lsb of 66.57 nA) at fast, with no history shift at any
corner (``signoff sim signoff/desfuse.toml thresholds --corner tt,slow -j 2`` and ``--corner
fast``, commit 8436a17, whose circuits are those of b4039d4). At the crossing of the fast process
with wcs passives the schematic tile's I_dz is 28.28 nA (0.441 I_lsb, doc/crossings.rst). The run
covers one tile, not the eight cells of a row with the other row read between them, and it has not
been run with mismatch.

The extracted tile misses the 0.5 I_lsb target at tt. A tile-alone deck of the extracted tile of
commit a8c42b3 left its cell B undecided with 64 nA (1.09 I_lsb of 58.87 nA) into IN1 of each cell
(design notes, "Extracted tile in the row bench").

Supply stack
------------

The plain Sekerkiran neuron puts its input node at Vgs(M1) + Vgs(M2), which does not leave the mirror
enough headroom at 1.08 V and -20 C on the slow corner. In desfuse, M1 runs in strong inversion and
its gates sit one NMOS diode (1 uA) above the common node, so the common node stays near 0.15 V
and the winner's input node near 0.57 V at ss, -20 C and VDDA = 0.944 V. The headroom bench
measures the result.

Current
-------

An enabled cell draws about 9 uA at tt: 2 uA in the mirrors, 4.5 uA in the tail (3.5 uA through
the followers and 1 uA through the level-shift diode), 1 uA in the two boosters, up to 2 uA in the
winning comparator and TMAG x 120 nA in the two tilt sources. Only the row being read is on.
