Tile layout
===========

desfuse_tile holds two bits (cells A and B, each a desfuse_cell with its desfuse_restore) in one
strip of two device rows around a routing channel. Every device is a single-finger IHP PCell at the
schematic's W and L, so the drawn tile has the 182 devices of spice/desfuse_tile.spice and four
shorted dummies. The script reads every size from the netlists, so a resized device needs only
``make layout`` again.

.. image:: desfuse_tile_layout.png

Placement
---------

The layout is mirror-symmetric about its vertical centre line. Every device pair of a cell
(neuron 1 and neuron 2, or the TP and TN halves of the tilt gating and of the tilt path) has its
first device in the left half and its partner at the mirrored place in the right half. Within a
half the pairs of the two cells alternate (A, B, A, B from the outside in), so each pair of both
cells is in common centroid about the centre line.

.. list-table::
   :header-rows: 1

   * - Row
     - Contents, from the outer ends to the centre
   * - Top, NMOS segments
     - the shared NMOS of cell A (left) and of cell B (right): tail units, tail switch, level shift,
       local inverter, cascode-gate switch, resets of the common nodes
   * - Top, PMOS segment
     - dummy, the shared PMOS of one cell, the tilt gating, the restore PMOS, the tilt sources and
       switches, the booster and level-shift loads, the comparator PMOS, the mirror cascodes, and at
       the centre the mirror pair as A.xmp1 B.xmp1 | B.xmp2 A.xmp2
   * - Bottom
     - dummy, the restore NMOS, the tilt gating NMOS, the comparator sinks, the resets, M3, M1,
       M4, M2 and the input capacitors at the centre

The dummies (PMOS of the mirror pair's size at the ends of the PMOS segment, NMOS of M1's size at
the ends of the bottom row) have gate, source and drain on their rail, so LVS drops them. The PMOS
segment sits in one NWell with a 1 um ntap1 strip on VDDA along its top. 1 um ptap1 strips on VSS
run along the top NMOS segments and under the bottom row.

Each neuron has its own PMOS tilt source, row switch, steering switch and dump (xtps, xtpon,
xtpst, xtpdp), so the tilt path is a mirrored pair like the rest. The tilt switches (xtpst and
xtpdp) have 1 um of free space on either side, because their gates switch with TP and TN during a
read. Without the free space the tile is 16 um narrower and IN1 and IN2 still balance, but the
tracks pack differently. Cell B's outputs then run beside its own input tracks (5.5 fF from OB1
onto IN1 against 0.07 fF), and TN beside those of cell A (6.5 fF onto each input against 2.4 fF).
These figures are from ``signoff extract signoff/desfuse_tile.toml desfuse_tile`` at commit
d1cd0e4, once as drawn and once with TILT_SWITCHES emptied.

Routing
-------

Each device gets a gate contact on the channel side, and a via on each source and drain strip.
Each terminal then runs straight to the channel on its own column. The top row uses Metal2
straps and the bottom row Metal4 straps, so the straps of the two rows never meet. Each net has one
horizontal Metal3 track in the channel. Tracks are packed by left edge, with these rules:

- The two nets of a mirrored pair (IN1 and IN2, S1 and S2, D1 and D2, O1 and O2, ...) share a track
  and are laid as mirror images, with the same layers and lengths. This includes the tilt nets
  (TPB with TNB, TPA with TNA, TS1 with TS2, TD1 with TD2). A pair whose halves overlap is routed
  as two nets.
- A net that is neither one of a pair nor mirror-symmetric itself (the nets of the shared devices,
  such as L1, VC and PC) gets a track that reaches as far right of the centre line as left of it,
  so both halves of a pair see the same neighbour beside them.
- No tilt drain (TD1, TD2) and no net of the other bit runs within two tracks of an input node's
  track. A tilt drain holds the level of the last read, and the other bit's nets swing with its
  decision, so either would make the threshold depend on the history.
- Every port is labelled on its Metal3 track in the top cell.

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
     - 219.30 um by 26.58 um
     - ``make layout``, commit e94f426 (M1 of 0.3 um by 0.3 um, 1.3 um input compensation)
   * - Area (desfuse_tile.area_um2)
     - 5829 um2
     - ``signoff run signoff/desfuse_tile.toml -j 3`` on the circuits and layout of commit e94f426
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
     - 0.0007 at tt and 0.0003 at fast (same run), 0.0002 at slow (``signoff sim
       signoff/desfuse_tile.toml offset --corner slow``, commit e94f426); limit 0.1
     - as given
   * - Planted fault input_routed_longer
     - 0.387 at tt (offset bench at tt on a copy with tests/faults/input_routed_longer.patch)
     - run by hand; CI runs it as the configuration's [[fault]]
