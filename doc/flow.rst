Sequencer flow
==============

The start-up sequencer (rtl/desfuse_seq.sv) is placed and routed with the kit's stock
OpenROAD-flow-scripts on the ihp-sg13g2 platform, at 20 MHz and at the slow and fast Liberty
corners. You run it with::

   make flow

which runs the flow bench (benches/flow.py). The bench calls flow/run.sh, which empties
build/flow/ and runs ``make -f $FLOW_HOME/Makefile finish`` with flow/config.mk on two cores. The
flow goes through synthesis, floorplan, placement, clock tree, global and detailed routing and the
final report, and writes the GDS. The bench then reads the flow's reports and prints three figures,
which ``signoff`` holds to the specification (no corners of its own are handed to this bench,
because the flow runs its own slow and fast Liberty corners). A run takes 3 to 4 minutes here.

The flow's ``lvs`` target is not run. On ihp-sg13g2 it compares nothing (Design notes, "Flow's lvs
target compares nothing"), so the script stops at ``finish``.

Settings
--------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Why
   * - ``CORNERS``
     - slow fast
     - The stock flow repairs only the corners it is given.
   * - ``SLOW_LIB_FILES``, ``FAST_LIB_FILES``
     - sg13g2_stdcell_slow_1p08V_125C, sg13g2_stdcell_fast_1p32V_m40C
     - The kit's extreme Liberty corners.
   * - ``HOLD_SLACK_MARGIN``, ``SETUP_SLACK_MARGIN``
     - 0.1 ns
     - Repair aims past zero, so the final slack keeps some margin after routing.
   * - ``SYNTH_HDL_FRONTEND``
     - slang
     - Yosys reads the SystemVerilog with its built-in read_slang.
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 40%, 0.60
     -
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 um
     - Liberty's fanout limit of 8 binds the clock tree too, at its leaves and its root.
   * - ``MAKE_TRACKS``
     - flow/make_tracks.tcl
     - Metal1 to Metal5 get a 0.48 um pitch in x and 0.42 um in y, on the cells' grid. The
       platform's own tracks miss the pins and slow detailed routing.
   * - ``FASTROUTE_TCL``
     - flow/fastroute.tcl
     - Layer adjustment 0.3 on Metal2 to Metal5.
   * - ``FILL_CELLS``
     - sg13g2_fill_1, _2, _4 and _8
     - No decap cells. They are placed before detailed routing (flow/fill_before_route.tcl).
   * - ``IO_CONSTRAINTS``
     - flow/io.tcl
     - The array's pins are on the north edge and the host's on the south edge.
   * - ``POST_FINAL_REPORT_TCL``
     - flow/corner_reports.tcl
     - Writes the worst setup and hold paths of each corner (6_finish_corners.rpt), because the
       stock final report gives the worst over both corners only.

Constraints
-----------

flow/constraint.sdc sets a 50 ns clock on CLK with 0.2 ns of setup and 0.05 ns of hold uncertainty,
and derates every cell and net delay by 5% (0.95 early, 1.05 late). Inputs are driven by
sg13g2_buf_1 (CLK by sg13g2_buf_4) and every output drives 10 fF.

.. list-table::
   :header-rows: 1

   * - Ports
     - Side
     - Delay (max, min)
   * - COLP, COLN, BIAS_OK
     - array
     - input 40 ns, 1 ns
   * - PWR_ON, ROW_ON, TP, TN, TMAG_A
     - array
     - output 40 ns, 0 ns
   * - TMAG
     - host
     - input 25 ns, 1 ns
   * - ROW_DATA, ROW_MASK, ROW_ADDR, ROW_VALID, KEY, KEY_MASK, KEY_VALID, KEY_ERR
     - host
     - output 25 ns, 0 ns
   * - RST_N, EN
     - host
     - asynchronous, 25 ns bound, no hold check

A read decides up to 10 ns before the edge that samples it, and its controls must settle within
10 ns of the edge that starts it, so the array's ports get 40 ns of the period. The columns follow
ROW_ON, TP and TN, so they never change within 1 ns of an edge.

RST_N and EN clear every register asynchronously. Their release is safe at any phase of CLK,
because every register then holds its cleared value until en_sync has carried EN through two
edges. The release is therefore bounded with ``set_max_delay -ignore_clock_latency`` and has no
hold check.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
     - Source
   * - route_violations
     - at most 0
     - 0
     - last ``Number of violations`` of 5_2_route.log, equal to the entries of 5_route_drc.rpt
   * - slack_slow_ns
     - at least 0
     - 0.3649 ns from hold (setup 8.3599 ns)
     - 6_finish_corners.rpt, slow
   * - slack_fast_ns
     - at least 0
     - 0.1232 ns from hold (setup 9.2557 ns)
     - 6_finish_corners.rpt, fast

The values are from ``signoff sim signoff/desfuse.toml flow`` on commit 94d6b5a, and commit 9f803c7
gave the same. Each slack is the worst of every path group at that corner. The maximum paths are
setup and the bounded release of RST_N and EN (22.32 ns at slow), and the minimum paths are hold.
The worst setup path runs from BIAS_OK to ROW_ON[1], and the worst hold path is the loop of KEY_ERR
back to its own D input. Detailed routing ended with no violations after six passes (333, 79, 64, 1,
1, 0).

The bench fails if the flow fails, if a report is missing, if a corner has no slack for setup or
hold, if a value does not parse, or if the routing log and its DRC report disagree.

Placed sequencer
----------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Die
     - 240.0 um x 240.0 um (57,607 um2)
   * - Core
     - 40,966 um2
   * - Standard cells
     - 20,454 um2 (50% of the core), 1,062 instances
   * - Flip-flops
     - 210 sg13g2_dfrbpq_1, 10,288 um2
   * - Clock tree
     - 53 buffers and 14 inverters, 2,430 um2
   * - Buffers from repair
     - 281, 2,048 um2
   * - Fill
     - 2,118 cells

These are from the final report of the run on commit 94d6b5a. The flip-flops are half of the cell
area, because the key and its mask are held in 128 of them.
