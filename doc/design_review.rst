Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the
plan. The table keeps each finding that held, what was done about it, and the test or run that
covers it. The findings R1 to R10 come from the first review; S1 to S3 come from a second
reading of the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - The supply stack does not close: the neuron input node needs Vgs(M1) + Vgs(M2) with body
       effect, about 0.9 V at ss, -20 C, which leaves the mirror no headroom at 1.08 V.
     - blocker
     - The common node is level-shifted: M1 runs in strong inversion with its gates one NMOS
       diode above the common node, so the winner's input node sits at 0.57 V at ss, -20 C and
       VDDA = 0.944 V. See the design notes.
     - headroom row at slow, balance and winner states; gm/ID tables at ss, -20 C in
       doc/sizing_tables.rst
   * - R2
     - A cell switched off by its cascodes keeps its input nodes charged, so a weak cell repeats
       its zero-tilt result at both tilts and is kept.
     - blocker
     - While ON is low, matched devices pull both input nodes, the common node, the level-shift
       node and O1/O2 to VSS and both booster outputs to VDDA; tilt acts only with ON; rows are
       read in interleaved pairs.
     - rows balanced_masked and balanced_masked_minus_first (and their TMAG = 7 rows): the
       mismatch-off runs of the row bench and of its minus-first copy at every corner, where every
       row 0 cell must come out masked
   * - R3
     - A read below the dead zone looks decided through the restore stage's trip points.
     - major
     - Dual-rail restore stage: a column pair reads (1,0) or (0,1) only when one comparator has
       switched; the sequencer keeps a bit only when all three reads are decided and agree.
     - row bench: each read is predicted 0, 1 or undecided from the DC thresholds with a
       band of 0.5 I_lsb, and every differing outcome counts in kept_wrong (the function rows are
       missed and listed, see the design notes); offset bench
   * - R4
     - A dead reference gives a valid key shared by every die, and TMAG = 0 keeps the natively
       unstable bits.
     - major
     - BIAS_OK from the bias block; KEY_ERR and no KEY_VALID when it is low after wake-up;
       TMAG = 0 is read as 1.
     - sequencer bench cases BIAS_OK low and TMAG = 0 (tests/seq); the transistor run with
       IREF open is in the bias block's own bench
   * - R5
     - Column charge from VDDA breaks the 30 mV header drop.
     - major
     - Columns are pulled up on VDD in the header block and pulled down through NMOS devices
       only in the restore stage.
     - header_drop row on the row bench, from the first read after wake-up with every column
       switching
   * - R6
     - Model agreement fed the model its own answer.
     - major
     - Not built yet: the model takes each cell's A and B from its thresholds at 1.2 V, -20 C
       and 105 C.
     - agreement row, pending with the model
   * - R7
     - The loop bench missed the cell's common-node loop.
     - major
     - The loop bench breaks the common-node loop at the common node, in balance and winner
       states, and each booster loop.
     - stability row at every corner
   * - R8
     - The headroom figure moved with the bench's IREF source.
     - minor
     - IREF is sourced into an NMOS diode; every bench uses the same host source (2 uA with
       10 Mohm and 0.5 pF).
     - headroom bench
   * - R9
     - The header could not meet 30 mV at slow and its leakage budget at fast.
     - major
     - VDDA current in a read is capped near 100 uA (one row of cells of about 8 to 10 uA and
       the bias); the header's length is chosen from the tables.
     - standby row at fast; header_drop row
   * - R10
     - CI time of 25 to 40 minutes.
     - minor
     - Thresholds come from one nulling operating point per tilt state instead of sweeps; the
       population bench sweeps all 50 cells together.
     - CI wall time, printed by .ci/run
   * - S1
     - The function rows pass when the row masks every bit, or when the tilt never acts.
     - major
     - The row bench predicts 0, 1 or masked for every cell from its DC thresholds at zero,
       plus and minus tilt and counts every differing outcome, inside a band of 0.5 I_lsb;
       a second read at TMAG = 7 follows the first; the bench stops when the measured tilt does
       not act.
     - function_typ and function rows; kept and kept7 are printed
   * - S2
     - The macro stays powered when the host drops EN and stops the clock before row 7.
     - major
     - EN low clears the synchroniser and every register of the sequencer asynchronously,
       including PWR_ON, ROW_ON and the valid flags.
     - sequencer bench: EN falling in every state with the clock stopped (tests/seq)
   * - S3
     - Unstable bits counted from DC thresholds miss the drift of the transient offset.
     - major
     - Not done yet: the unstable bench takes the zero-tilt sign in DC.
     - listed as open in signoff/pending
