Tile layout
===========

desfuse_tile holds two bits (cells A and B, each a desfuse_cell with its desfuse_restore) in one
strip of two device rows around a routing channel. Every device is a single-finger IHP PCell at the
schematic's W and L, so the drawn tile has the 202 devices of spice/desfuse_tile.spice, four
shorted dummies and two substrate taps among the devices. The script reads every size from the
netlists, so a resized device needs only ``make layout`` again. It stops if a device of the
netlists is not placed, is placed twice, or is placed among devices of the other type.

.. image:: desfuse_tile_layout.png

The picture is drawn by ``make doc/desfuse_tile_layout.png`` from the layout of commit 826662d.

Placement
---------

The layout is mirror-symmetric about its vertical centre line. Every device pair of a cell
(neuron 1 and neuron 2, or the TP and TN halves of the tilt gating and of the tilt path) has its
first device in the left half and its partner at the mirrored place in the right half. Within a
half the pairs of the two cells alternate (A, B, A, B from the outside in), so each pair of both
cells is in common centroid about the centre line. A cell's shared devices are cell A's in the
left half and cell B's at the mirrored place in the right half.

.. list-table::
   :header-rows: 1

   * - Row
     - Contents, from the outer ends to the centre
   * - Top, NMOS segments
     - the shared NMOS of cell A (left) and of cell B (right): tail switch, level shift, resets of
       the common nodes, cascode-gate switch, local inverter
   * - Top, PMOS segment
     - dummy, the shared PMOS of one cell, the tilt gating, the restore PMOS, the tilt sources and
       switches, the booster and level-shift loads, the comparator PMOS, the mirror cascodes, the
       mirror pair as A.xmp1 B.xmp1 | B.xmp2 A.xmp2, the input equalizer of each cell and at the
       centre the stack of both cells' PMOS transmission gates
   * - Bottom
     - dummy, the nine tail units of one cell, the restore NMOS, the tilt gating NMOS, the
       comparator sinks, the resets, M3, M1, M4, M2, the input capacitors and at the centre the
       stack of both cells' NMOS transmission gates

The tail units sit at the ends of the bottom row, which is shorter than the top row, so they add
nothing to the tile's width. The dummies (PMOS of the mirror pair's size at the ends of the PMOS
segment, NMOS of M1's size at the ends of the bottom row) have gate, source and drain on their
rail, so LVS drops them. The PMOS segment sits in one NWell with a 1 um ntap1 strip on VDDA along
its top. 1 um ptap1 strips on VSS run along the top NMOS segments and under the bottom row.

Each neuron has its own PMOS tilt source, row switch, steering switch and dump (xtps, xtpon,
xtpst, xtpdp), so the tilt path is a mirrored pair like the rest. The tilt switches (xtpst and
xtpdp) have 1 um of free space on either side, because their gates switch with TP and TN during a
read. Without the free space the tile is 16 um narrower and IN1 and IN2 still balance, but the
tracks pack differently. Cell B's outputs then run beside its own input tracks (5.5 fF from OB1
onto IN1 against 0.07 fF), and TN beside those of cell A (6.5 fF onto each input against 2.4 fF).
These figures are from ``signoff extract signoff/desfuse_tile.toml desfuse_tile`` at commit
d1cd0e4, once as drawn and once with TILT_SWITCHES emptied.

Input equalizer
---------------

The transmission gate of each cell (xeqtn and xeqtp) joins IN1 and IN2, so it is placed on the
centre line, where its IN1 strip is the mirror image of its IN2 strip. Two such places exist, one
in each row, and each holds a stack of two gates of one type. In the bottom row cell A's xeqtn is
next to the channel and cell B's beyond it. In the PMOS segment cell B's xeqtp is next to the
channel and cell A's beyond it. Each gate contact has a strap on both sides, and the outer gate's
strips are jogged out past the inner gate's straps, so every strap of a stack has its mirror
image.

The rest of each cell's equalizer (the delay stage xeqp, xeqn, xeqs and xeqc, and the inverters
xeqip, xeqin, xeqjp and xeqjn) sits beside the PMOS stack, cell A's on the left and cell B's at the
mirrored place. Its PMOS are next to the stack. Its NMOS are next to them in a notch of the NWell,
with their own 0.78 um substrate tap, because the nearest ptap strip is more than 20 um away
(LU.b). An NWell edge lies halfway across the 1.2 um between PMOS and NMOS diffusion.

DLY and EQB stay short in this way, which matters because their capacitance sets the release time.
With every equalizer device at the segment ends, DLY carried 77 fF of wiring against the 10 fF of
xeqc, and the gates had not opened by the end of the read (doc/design_notes.rst).

Routing
-------

Each device gets a gate contact on the channel side, and a via on each source and drain strip.
Each terminal then runs straight to the channel on its own column. The top row uses Metal2
straps and the bottom row Metal4 straps, so the straps of the two rows never meet. Each net has one
horizontal Metal3 track in the channel. Tracks are packed by left edge, with these rules:

- The two nets of a mirrored pair (IN1 and IN2, S1 and S2, D1 and D2, O1 and O2, ...) share a track
  and are laid as mirror images, with the same layers and lengths. This includes the tilt nets
  (TPB with TNB, TPA with TNA, TS1 with TS2, TD1 with TD2). A pair whose halves come closer than
  the Metal3 space is routed as two nets. IN1 and IN2 end 0.21 um apart at the centre line.
- A net that is neither one of a pair nor mirror-symmetric itself (the nets of the shared devices,
  such as L1, VC and PC) gets a track that reaches as far right of the centre line as left of it,
  so both halves of a pair see the same neighbour beside them.
- No tilt drain (TD1, TD2), no net of the equalizer (DLY, EQS, EQB, EQ) and no net of the other
  bit runs within two tracks of an input node's track. A tilt drain holds the level of the last
  read, the equalizer's nets step in every read, and the other bit's nets swing with its decision.
- The equalizer's nets get tracks above all others, from the top row down: DLY and EQS, a free
  track, EQB, a free track, EQ. DLY and EQB stay next to the devices that drive them, and EQ reaches
  the input tracks only through the transmission gates' own straps. The free tracks keep each
  stage's output away from its input, where the inverter's gain would multiply the coupling. Cell
  A's DLY and EQS and cell B's are mirror images and share a track.
- Every port is labelled on its Metal3 track in the top cell.

The table gives the wiring capacitance of the nets that the equalizer touches, from ``signoff
extract signoff/desfuse_tile.toml desfuse_tile`` at commit 826662d. IN1 and IN2 of each cell
differ by less than 0.1 fF. Cell A's EQ couples 0.09 fF more onto its IN1 than onto its IN2, and
cell B's EQ 0.11 fF more onto cell A's IN2, because each cell's EQ inverter sits on its own side of
the PMOS stack. Both EQ nets fall together, so the two inputs see the same charge.

.. list-table::
   :header-rows: 1

   * - Net
     - Cell A
     - Cell B
   * - IN1 and IN2, each
     - 37.5 fF (23.1 fF at commit c3fa903)
     - 52.3 fF (27.0 fF at commit c3fa903)
   * - DLY
     - 3.9 fF
     - 3.9 fF
   * - EQS
     - 0.9 fF
     - 0.9 fF
   * - EQB
     - 12.1 fF
     - 11.5 fF
   * - EQ
     - 20.8 fF
     - 23.9 fF

5.3 fF of each EQB is to the other cell's EQB, which rises at the same time. The inputs carry more
wiring than before, because the equalizers push the PMOS pairs outwards and each input track is
about 20 um longer. Cell B's input track also runs between its own L1 and PC tracks (11.6 fF to
each).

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
     - build/gds/desfuse_tile.gds
   * - ``make doc/desfuse_tile_layout.png``
     - the picture above, drawn by KLayout with the kit's layer colours
   * - ``make tile``
     - ``signoff run signoff/desfuse_tile.toml``: DRC, LVS, extraction and the offset row
   * - ``signoff extract signoff/desfuse_tile.toml desfuse_tile``
     - the LVS match and build/extracted/desfuse_tile.spice, in seconds

Status
------

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Run
   * - Size
     - 212.78 um by 30.52 um, 45 tracks
     - ``make layout``, commit 826662d
   * - Area (desfuse_tile.area_um2)
     - 6494 um2 (5829 um2 at commit e94f426)
     - ``signoff run signoff/desfuse_tile.toml -j 2`` on commit 826662d, run folder
       build/signoff/desfuse_tile, SIGNOFF PASS
   * - DRC, KLayout deck of the kit, one thread
     - passed, no violation
     - same run
   * - LVS, Magic and netgen
     - passed, 4 shorted dummies dropped
     - same run
   * - Extraction, capacitance only
     - passed
     - same run
   * - Offset over sigma, extracted tile alone
     - 0.0180 at tt, 0.0311 at slow and 0.0160 at fast (sigma 352, 386 and 299 nA); limit 0.1
     - same run
   * - Planted fault input_routed_longer
     - caught: 0.42 at tt, 0.304 at slow and 0.237 at fast
     - same run, as the configuration's [[fault]]
   * - Equalizer release (EQ at half supply), second read of the offset bench's deck
     - 30.8 ns after ON at tt and 32.8 ns at slow, against 16.5 ns and 15.6 ns on the schematic tile
     - scratch copies of the offset bench's deck at zero tilt on the extraction of commit 826662d
       and on spice/desfuse_tile.spice

With the 1 um long delay-node precharge and a minimum-size first inverter (commit f1bc22a), ``make
tile`` gave SIGNOFF PASS with an area of 6437 um2, an offset of 0.0063 sigma at its worst corner
and the planted fault caught at 0.511. The present cell has both of those devices 1 um long, and
its tile has run only in the CI run of commit 0e6c188.

The offset depends on the prior read (2.2 nA after a plus read and 6.3 nA after a minus read at
tt, -2.4 and 12.0 nA at slow, 0.5 and 4.8 nA at fast). The first tile, before the equalizer,
balanced within 0.1 nA after either read. The inputs now integrate for only about 13 ns between
the release and the bench's sample, so small charges left from the prior read weigh more
(doc/design_notes.rst).
