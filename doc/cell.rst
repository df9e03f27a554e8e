Winner-take-all cell
====================

Each bit of desfuse is one desfuse_cell with its desfuse_restore stage. The cell is a Sekerkiran
regulated-cascode two-neuron winner-take-all (A Low Bit Instability CMOS PUF Based on Current
Mirrors and WTA Cells, Section 2) fed by a pair of wide-swing cascode PMOS mirrors of 1 uA each
(Section 3). Mismatch between the two mirror outputs, and between the two input devices M1, decides
which neuron wins.

Read
----

While ON is low the cell draws only leakage. Both input nodes, the common node, the level-shift node
and the comparator outputs are held at VSS and both booster outputs at VDDA, so every read starts
from the same state. When ON rises, the mirror cascode gates are switched from VDDA to VBPC and the
tail, booster loads and level-shift source are switched on at their drains. The two input nodes
charge together, the common-node loop settles in a few nanoseconds, and the difference of the two
input currents is integrated on the input nodes until the two followers M2 steer the tail towards
the winner. The winner's follower current, mirrored, beats a sink of 4 units (2 uA) and its
comparator output O rises; the loser's stays low. A cell that is not decided leaves both outputs
low.

The restore stage buffers O1 and O2 separately and, while ON is high, pulls COLN low when neuron 1
wins and COLP low when neuron 2 wins. The columns are pulled up on VDD in the header, so a column
pair reads (1,0) for a 1, (0,1) for a 0 and (1,1) when the cell is undecided.

Tilt
----

With ON and TP high, a PMOS from VTP sources TMAG x 50 nA into neuron 1; with ON and TN high, an
NMOS from VTN sinks the same. The switches sit at the tilt devices' sources, so that their charge
goes to the rails. Neuron 2 carries the same devices with their switches held off.

Supply stack
------------

The plain Sekerkiran neuron puts its input node at Vgs(M1) + Vgs(M2), which does not leave the mirror
enough headroom at 1.08 V and -20 C on the slow corner. In desfuse, M1 runs in strong inversion and
its gates sit one NMOS diode (1 uA) above the common node, so the common node stays near 0.13 V
and the winner's input node near 0.57 V at ss, -20 C and VDDA = 0.944 V. The headroom bench
measures the result.

Current
-------

An enabled cell draws about 8 uA at tt: 2 uA in the mirrors, 4 uA in the tail (3 uA through the
followers and 1 uA through the level-shift diode), 1 uA in the two boosters and up to 2 uA in the
winning comparator. Only the row being read is on.
