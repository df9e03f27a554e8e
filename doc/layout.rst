Tile layout
===========

desfuse_tile holds two bits (cells A and B, each a desfuse_cell with its desfuse_restore) in one
strip of two device rows around a routing channel. Every device is a single-finger IHP PCell at the
schematic's W and L, so the drawn tile has the 206 devices of spice/desfuse_tile.spice, four
shorted dummies and four substrate taps among the devices. The script reads every size from the
netlists, so a resized device needs only ``make layout`` again. It stops if a device of the
netlists is not placed, is placed twice, or is placed among devices of the other type.

.. image:: desfuse_tile_layout.png

The picture is drawn by ``make doc/desfuse_tile_layout.png`` from the layout with the doubled
last inverter of the equalizer.

Placement
---------

The layout is mirror-symmetric about its vertical centre line. Every device pair of a cell
(neuron 1 and neuron 2, or the TP and TN halves of the tilt gating and of the tilt path) has its
first device in the left half and its partner at the mirrored place in the right half, so each
pair is in common centroid about the centre line. A device that a cell has only once is placed as
cell A's in the left half and cell B's at the mirrored place in the right half. Within a half the
pairs of the two cells usually alternate (A outside B). The input devices of the bottom row and
the followers are grouped by cell instead, so that the input straps of cell A meet those of cell B
only once in each half.

The top row is one PMOS segment under one NWell, with a 1 um ntap1 strip on VDDA along its top.
NMOS that belong in the top row sit in notches of the NWell, each with its own 0.78 um substrate
tap. The bottom row is NMOS, with a 1 um ptap1 strip on VSS under it.

.. list-table::
   :header-rows: 1

   * - Row
     - Contents, from the outer ends to the centre
   * - Top
     - dummy, the local inverter's PMOS, the tilt gating, the input equalizer (its NMOS in a
       notch), the restore PMOS, the booster switches and loads, the tilt sources and switches,
       the mirror pair, the cascode-gate switches, the mirror cascodes, the comparator PMOS, a
       notch with the tail switch, the followers, the resets of VC and VG, the level shift and
       M1, then the level-shift loads and switch, and at the centre the stack of both cells' PMOS
       transmission gates
   * - Bottom
     - dummy, the restore NMOS, the tilt gating NMOS, the local inverter's NMOS, the comparator
       sinks, the output resets, the cascode-gate switch, the nine tail units, then for cell A and
       for cell B in turn the booster reset, M3, the input reset, M4 and the input capacitor, and
       at the centre the stack of both cells' NMOS transmission gates

The notch at the centre keeps every terminal of VC, VG and the follower drains (X1, X2) in the top
row, near the centre line, so these nets run over the row and not across the channel. The tail
units sit in the bottom row just outside the input devices, so T crosses the channel once, at the
tail switch. The cascode-gate switches sit next to the mirror cascodes, which keeps PC short,
because PC's whole wiring charge moves into VBPC when a row turns on.

The dummies (PMOS of the mirror pair's size at the ends of the top row, NMOS of M1's size at the
ends of the bottom row) have gate, source and drain on their rail, so LVS drops them. The tilt
switches (xtpst and xtpdp) have 1 um of free space on either side, because their gates switch with
TP and TN during a read (doc/design_notes.rst).

Input equalizer
---------------

The transmission gate of each cell (xeqtn and xeqtp) joins IN1 and IN2, so it is placed on the
centre line, where its IN1 strip is the mirror image of its IN2 strip. Each row holds a stack of
two gates of one type. In the bottom row cell A's xeqtn is next to the channel and cell B's beyond
it. In the top row cell B's xeqtp is next to the channel and cell A's beyond it. Each gate contact
has a strap on both sides, and the outer gate's strips are jogged out past the inner gate's
straps, so every strap of a stack has its mirror image.

The rest of each cell's equalizer sits near the outer end of the top row, cell A's on the left.
From the outside in, the PMOS xeqp, xeqip and xeqjp are followed by a notch with xeqjn, xeqin,
xeqn, xeqc, xeqs, a tap and xeqkn, and by xeqkp. xeqjn, xeqin and xeqs are turned with their gates
towards the centre. The long first inverter (xeqip, xeqin) is thus next to the inverter it drives
(xeqjp, xeqjn), and DLY and EQN stay within about 12 and 5 um. EQ and EQB run from the short
inverters to the transmission gates on the centre line.

Routing
-------

Each device gets a gate contact on the channel side of its diffusion, and a via on each source
and drain strip. A gate long enough to keep the strap pitch from both strips (0.5 um and more) has
its strap at the contact, the others beside the diffusion. Every terminal then runs straight up or
down on its own column.

- The top row's PMOS terminals on VDDA go up in Metal2 to the ntap strip, and the bottom row's
  terminals on VSS go down in Metal2 to the ptap strip. The two bottom VSS terminals nearest the
  ends of the top row's VSS terminals also reach the channel, which joins the notches' VSS to the
  ptap strip. VDDA and VSS are labelled on Metal2 at the tap strips.
- A net whose terminals all lie in one row runs over that row on a Metal3 level: above the top
  row's vias, with Metal2 straps up to it, or under the bottom row's Metal3 pads, with Metal4
  straps down to it. Levels are 0.42 um apart. The lowest level of the top row is 1.2 um above the
  channel's last track.
- Every other net has one horizontal Metal3 track in the channel, reached by Metal2 straps down
  from the top row and Metal4 straps up from the bottom row. Nets with more terminals in the bottom
  row are packed from the bottom of the channel upwards, the others from its top downwards, and the
  two sides are joined with as few free tracks between them as the spacing rules allow.

Tracks and levels are packed by left edge in this order, the first nearest the row's terminals:
the equalizer's local nets (DLY, EQS, EQN), the nets with a free track on either side (VC, VG, T,
PC), the other nets by their count of terminals on that side, and last the rails and bias lines.
The two nets of a mirrored pair (IN1 and IN2, S1 and S2, O1 and O2, TP and TN, ...) and the copies
of a net in cells A and B share a track or level as mirror images, where their halves keep the
Metal3 space. A net alone on its track that is not mirror-symmetric itself gets its mirror image
added where the neuron pairs run, so both halves of a pair see the same neighbour. Every port other
than VDDA and VSS is labelled on its Metal3 track or level.

The spacing between tracks, and between levels, is set by the nets on either side:

.. list-table::
   :header-rows: 1

   * - Net
     - Kept away from
     - Tracks between
     - Reason
   * - IN1, IN2
     - TP, TN, the tilt gating nets, the tilt drains, the equalizer's nets, the other bit's nets
     - 2
     - the tilt nets kick the input in a tilted read, the equalizer's nets step in every read, and
       the others make the threshold depend on the last read
   * - VC, VG, T, PC
     - every net
     - 1
     - the common-node loop needs VC, VG and T under about 12 fF each
   * - A pair's nets
     - the other bit's pairs
     - 1
     - the other bit's decision would reach this bit's balance
   * - Bias lines (VBP, VBPC, VBN, VBNC, VBST, VTP)
     - every net that is not a rail or a bias line
     - 1
     - a switching neighbour kicks the line in every tile of the row at once
   * - Comparator outputs
     - every net but the rails, the bias lines and the output's mirror partner
     - 1
     - the comparator slews its output with at most 1.5 uA
   * - ON
     - ONB of either cell
     - 1
     - the two swing against each other, which doubles the charge between them
   * - EQ, EQB
     - EQ and EQB of the other cell
     - 1
     - both equalizers switch together
   * - DLY, EQN, EQ, EQB
     - the next stage of the own equalizer; DLY also every net of its own cell
     - 1
     - an inverter's output beside its input slows it by its gain

The layout of commit cf0075e has 46 nets on 29 tracks in the channel, and 54 nets over the rows on
16 levels above the top row and 5 below the bottom row (``make layout``). The script writes the
tracks and levels, with their extents, to build/layout/tracks.txt.

Wiring
------

``python3 layout/wiring.py`` lists every net's wiring capacitance from
build/extracted/desfuse_tile.spice, which ``signoff extract signoff/desfuse_tile.toml
desfuse_tile`` writes in seconds (``--net xcella_vc`` lists that net's largest couplings). The
table gives the nets with a target, from that extraction at commit cf0075e. IN1 and IN2 differ
by 0.02 fF in cell A and by less than 0.01 fF in cell B.

.. list-table::
   :header-rows: 1

   * - Net
     - Cell A (fF)
     - Cell B (fF)
     - Target (fF)
   * - IN1
     - 16.06
     - 18.35
     - 27, IN1 and IN2 within 0.1
   * - IN2
     - 16.08
     - 18.35
     - 27
   * - VC
     - 8.51
     - 9.06
     - 12
   * - VG
     - 6.40
     - 7.79
     - 12
   * - T
     - 9.01
     - 9.00
     - 12
   * - O1 (OA1, OB1)
     - 14.79
     - 15.70
     - 20
   * - O2 (OA2, OB2)
     - 14.85
     - 15.70
     - 20
   * - PC
     - 14.40
     - 17.28
     - 25
   * - DLY
     - 3.31
     - 3.31
     - 2, missed
   * - EQN
     - 1.93
     - 1.93
     - 2
   * - L1
     - 7.68
     - 4.50
     -
   * - EQ
     - 93.26
     - 94.01
     -
   * - EQB
     - 23.05
     - 26.35
     -

The tile carries 876.5 fF of wiring in all (947 fF at commit ad3b6b9, before the equalizer). DLY
misses its target. About 2 fF of it belongs to the terminals of the four 1 um long devices on it
(xeqp, xeqc, xeqip, xeqin), and its level is 12 um long because those devices are each 2.4 um
wide (doc/design_notes.rst). EQ crosses the channel from the equalizer to the NMOS stack, between
ON and ONB of its cell for most of the tile's width. It is driven by a minimum-length inverter,
and the transmission gates release 22.6 ns after ON at tt, 22.0 ns at slow and 25.2 ns at fast,
against 17.4, 16.4 and 19.6 ns for the schematic tile (doc/design_notes.rst).

Rebuilding
----------

The script needs gdstk for the Python that runs it (``python3 -m pip install gdstk``). It also
needs a Python with the klayout module as PYTHON_EXE, which generates each PCell in its own process
(layout/pcell.py) into build/layout/pcells.

.. list-table::
   :header-rows: 1

   * - Command
     - Result
   * - ``make layout``
     - build/gds/desfuse_tile.gds and build/layout/tracks.txt
   * - ``make doc/desfuse_tile_layout.png``
     - the picture above, drawn by KLayout with the kit's layer colours
   * - ``make tile``
     - ``signoff run signoff/desfuse_tile.toml``: DRC, LVS, extraction, the offset row and the
       planted faults
   * - ``signoff extract signoff/desfuse_tile.toml desfuse_tile``
     - the LVS match and build/extracted/desfuse_tile.spice, in seconds
   * - ``python3 layout/wiring.py``
     - each net's wiring capacitance from that extraction

Status
------

All figures are from ``signoff run signoff/desfuse_tile.toml -j 2`` on commit cf0075e, run folder
build/signoff/desfuse_tile, which ended in SIGNOFF FAIL because the planted fault was not caught.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - Size
     - 229.47 um by 24.91 um (``make layout``)
   * - Area (desfuse_tile.area_um2)
     - 5716.1 um2 (6494 um2 at commit 826662d)
   * - DRC, KLayout deck of the kit, one thread
     - passed, no violation
   * - LVS, Magic and netgen
     - passed, 4 shorted dummies dropped
   * - Extraction, capacitance only
     - passed
   * - Offset over sigma, extracted tile alone
     - 0.0020 at tt, 0.0013 at slow and 0.0072 at fast (0.68, 0.49 and 2.05 nA, sigma 335, 368
       and 284 nA); limit 0.1
   * - Planted fault input_routed_longer
     - not caught: 0.0119 at tt, 0.0114 at slow and 0.0455 at fast (doc/design_notes.rst)

The tile whose equalizer drives EQ with the doubled last inverter (0.6 um PMOS, 0.3 um NMOS) is
229.35 um by 24.91 um, 5713.1 um2. On it the same command passes DRC, LVS and extraction, gives
an offset over sigma of 0.0021, 0.0013 and 0.0073 at tt, slow and fast, catches
input_beside_equalizer (0.46 to 0.69) and does not catch input_routed_longer (0.0492 at worst),
so it ends in SIGNOFF OPEN with that fault's row in signoff/pending (run folder
build/eqd2/tile of a worktree of the commit that doubled the inverter).

The offset no longer depends on the prior read: both searches balance at 0.68 nA at tt and at
2.05 nA at fast, and at 0.29 and 0.49 nA at slow. The equalizer release times above are from
scratch copies of the offset bench's deck, second read at zero tilt, on the extraction of commit
cf0075e and on spice/desfuse_tile.spice.

Planted faults
--------------

signoff/desfuse_tile.toml lists two layout faults under tests/faults/. For each one, signoff
applies the patch to a copy of the project, runs ``make layout`` and expects the offset row to
fail.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Offset over sigma at tt, slow and fast
   * - input_routed_longer
     - Cell A's IN1 track is 60 um longer towards the tile's left end than IN2's.
     - 0.0119, 0.0114 and 0.0455, not caught
   * - input_beside_equalizer
     - Cell A's IN1 leaves the track it shares with IN2 for a track of its own, one free track
       above EQ of cell A, where the spacing rules keep two free tracks.
     - 0.4524, 0.3788 and 0.5591, caught at every corner

The figures are from ``signoff run signoff/desfuse_tile.toml -j 2`` on commit 34d982d, run folder
build/signoff/desfuse_tile, which ended in SIGNOFF FAIL because input_routed_longer was not caught.
In that run the tile without a fault had the offsets listed under Status (0.0020, 0.0013 and
0.0072).

With input_beside_equalizer the channel has 31 tracks and the tile is 25.75 um high. IN1 of cell A
couples 4.87 fF to EQ of its cell, against 1.10 fF from IN2, and 10.58 fF to ONB of its cell, its
other neighbour (``signoff extract`` and ``python3 layout/wiring.py --net xcella_in1`` on a copy
of commit 34d982d with the patch applied). Without the patch, both inputs couple 1.08 fF to EQ at
that commit. EQ falls by the full supply when the equalizer lets go of the inputs, so the extra
charge lands on IN1 alone after the inputs are free. The offset is -182.5 nA at tt, -167.5 nA at
slow and -189.2 nA at fast, against sigmas of 403, 442 and 338 nA, the same within 0.2 nA after
either prior read. The equalizer still lets go 22.4 to 25.8 ns after ON.

The free track is part of the fault. With IN1 directly beside EQ, it took 11.57 fF from EQ, and at
fast the zero-tilt difference was still -32 mV at the bench's 400 nA tilt limit, so the search had
no balance to find and the bench could give no figure (``signoff sim signoff/desfuse_tile.toml
offset --corner fast`` on a copy of commit 28ec646 with that variant).
