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

While ON is low the cell draws only leakage. Both input nodes, the common node, the level-shift node
and the comparator outputs are held at VSS and both booster outputs at VDDA, so every read starts
from the same state. When ON rises, the mirror cascode gates are switched from VDDA to VBPC and the
tail, booster loads and level-shift source are switched on at their drains. The two input nodes
charge together, the common-node loop settles in a few nanoseconds, and the difference of the two
input currents is integrated on the input nodes until the two followers M2 steer the tail towards
the winner. The tail has 9 units (4.5 uA), 1 uA of which feeds the level shift, so each follower
carries 1.75 uA at balance. The winner's follower current, mirrored, beats a sink of 4 units
(2 uA) and its comparator output O rises; the loser's stays low. A cell that is not decided leaves
both outputs low. Because the sink sits only 0.25 uA above the balance share, a read decides at a
small input difference. The deadzone bench reads an isolated cell with mismatch off every 100 ns
and samples it 46 ns after ON; it decides beyond 8 nA at tt, 9 nA at slow and 6 nA at fast
(``signoff sim signoff/desfuse.toml deadzone --corner CORNER``, or ``make deadzone CORNER=...``).

The restore stage buffers O1 and O2 separately and, while ON is high, pulls COLN low when neuron 1
wins and COLP low when neuron 2 wins. The columns are pulled up on VDD in the header, so a column
pair reads (1,0) for a 1, (0,1) for a 0 and (1,1) when the cell is undecided.

Tilt
----

The tilt source (PMOS on VTP, 0.3 um by 2 um) and the tilt sink (NMOS on VTN) of neuron 1 are
switched on at their sources with the row, so their currents flow through every read. A pair of
small switches at each drain steers the current into neuron 1 when TP (or TN) is high and into a
dump node otherwise. The PMOS dump holds the idle source drain near |Vtp| and the NMOS dump holds
the idle sink drain near VDDA - Vtn, both close to the input node. No node of the tilt path floats
between reads, so a read does not inherit charge from the read before it. Neuron 2 carries the
same devices and source switches, with its steering switches held off and its dumps on. Each tilt
device carries TMAG x 60 nA.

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
winning comparator and TMAG x 120 nA in the tilt source and sink. Only the row being read is on.
