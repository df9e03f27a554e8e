Tile layout
===========

desfuse_tile holds two bits (cells A and B, each a desfuse_cell with its desfuse_restore) in one
strip of two device rows around a routing channel. Every device is a single-finger IHP PCell at the
schematic's W and L, so the drawn tile has the 198 devices of spice/desfuse_tile.spice and four
shorted dummies.

.. image:: desfuse_tile_layout.png

Placement
---------

The layout is mirror-symmetric about its vertical centre line. Every device pair of a cell
(neuron 1 and neuron 2, or the TP and TN halves of the tilt gating) has its first device in the
left half and its partner at the mirrored place in the right half. Within a half the pairs of the
two cells alternate (A, B, A, B from the outside in), so each pair of both cells is in common
centroid about the centre line.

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
     - dummy, the restore NMOS, the tilt gating and sinks, the comparator sinks, the resets, M3, M1,
       M4, M2 and the input capacitors at the centre

The dummies (W = L = 0.2 um PMOS at the ends of the PMOS segment, W = 0.3 um L = 1 um NMOS at the
ends of the bottom row) have gate, source and drain on their rail, so LVS drops them. The PMOS
segment sits in one NWell with a 1 um ntap1 strip on VDDA along its top. 1 um ptap1 strips on VSS
run along the top NMOS segments and under the bottom row.

The tilt switches (xtpst, xtpdp, xtnst, xtndp) have 1 um of free space on either side. Their
gates are tilt nets in neuron 1 but rails in neuron 2, so a strap beside them would load the two
input nodes differently.

Routing
-------

Each device gets a gate contact on the channel side, and a via on each source and drain strip.
Each terminal then runs straight to the channel on its own column. The top row uses Metal2
straps and the bottom row Metal4 straps, so the straps of the two rows never meet. Each net has one
horizontal Metal3 track in the channel. Tracks are packed by left edge, with three rules:

- The two nets of a mirrored pair (IN1 and IN2, S1 and S2, D1 and D2, O1 and O2, ...) share a track
  and are laid as mirror images, with the same layers and lengths. A pair whose halves overlap
  (the tilt nets TPB and TNB, TPA and TNA) is routed as two nets.
- A track beside a pair carries only pairs and nets whose terminals are themselves
  mirror-symmetric (the rails and bias lines, ON, TP, TN).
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
     - 219.30 um by 29.10 um
     - ``make layout``, commit fa594ac
   * - Area (desfuse_tile.area_um2)
     - 6381.6 um2
     - ``signoff run signoff/desfuse_tile.toml -j 2``, commit fa594ac, run folder build/signoff/desfuse_tile
   * - DRC, KLayout deck of the kit, one thread
     - passed, no violation
     - ``signoff run signoff/desfuse_tile.toml -j 2``, commit fa594ac, run folder build/signoff/desfuse_tile
   * - LVS, Magic and netgen
     - passed, 198 devices and 4 shorted dummies
     - ``signoff run signoff/desfuse_tile.toml -j 2``, commit fa594ac, run folder build/signoff/desfuse_tile
   * - Extraction, capacitance only
     - passed, 1583 fF of wiring
     - ``signoff run signoff/desfuse_tile.toml -j 2``, commit fa594ac, run folder build/signoff/desfuse_tile
   * - Offset over sigma, extracted tile
     - 0.0426 at tt, 0.0624 at slow, 0.0359 at fast (limit 0.1); the row is not yet signed off, see below
     - ``signoff run signoff/desfuse_tile.toml -j 2``, commit fa594ac, run folder build/signoff/desfuse_tile

In the configuration the tile is the only drawn cell. desfuse_cell, desfuse_restore, desfuse_bias
and desfuse_tiltdac are listed with ``layout = ""``, so the offset bench simulates the extracted
tile around their schematics. benches/offset.py takes the tile from $SIGNOFF_NETLIST when that
netlist defines desfuse_tile, and then injects the tilt into the flat net x1.xcella_in1.

The offset row stands open in signoff/pending. Its figures are from the extracted tile, but the
bench also holds desfuse_cell and desfuse_restore (the isolated cell of the 64 mismatch draws),
desfuse_bias and desfuse_tiltdac. None of these has a layout of its own, and signoff judges a row of
kind analog only when every cell of its bench is laid out. The run therefore ends in FAIL on spec
without the pending row, and in OPEN with it.
