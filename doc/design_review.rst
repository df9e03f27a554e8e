Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the
plan. The table keeps each finding that held, what was done about it, and the test or run that
covers it. The findings R1 to R10 come from the first review; S1 to S3 come from a second
reading of the plan and the specification. F1 to F9 come from a reading of the first cut's
netlists, benches and sign-off logs, and A1 to A4 from a review of the amended read resolution.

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
     - headroom row at slow in the balance state (the bench's winner-state reading follows the
       booster gate, not the input current, so the winner state's smaller headroom is not
       measured); gm/ID tables at ss, -20 C in doc/sizing_tables.rst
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
       band of 0.5 I_lsb, and every differing outcome counts in kept_wrong; offset bench; deadzone
       bench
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
     - The model bench fits g and mu away from the agreement points, takes each transistor
       cell's A and B from its thresholds at 1.2 V, -20 C and 105 C, and compares the model's
       three-read outcome there, noise off, with the outcome of the cell's own thresholds
       (doc/model.rst).
     - agreement row at every corner; tests/test_model_bench.py, where the model with g or mu
       flattened agrees on fewer cells than with its fitted terms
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
   * - F1
     - When a row switches on, its cascode gates dump about 25 fC into VBPC (0.15 V on about 170 fF); the mirror leaves saturation and the cascodes' own mismatch decides a read against its DC threshold.
     - blocker
     - VBPC has 1.2 pF and VBP 0.3 pF of PMOS decoupling to VDDA in the bias block, and the smaller cascodes dump 13.5 fC.
     - row bench prints vbpc_kick_mv and vbp_kick_mv of the first read; kick case of blk_bias.sp; function rows
   * - F2
     - The tilt devices' source nodes float between reads and carry charge into the next read, and the neuron 2 dummies never switch.
     - blocker
     - Each neuron has its own PMOS tilt source on VTP (plus into neuron 1, minus into neuron 2), switched on with the row at its drain and steered into the input node or a dump, so no node of the path floats and the two neurons see the same switching. A first repair with a sink on VTN for minus tilt and switches at the sources read 9 to 24% short of the DC tilt (design notes).
     - function rows; balanced rows with injection; make thresholds (transient thresholds of a tile cell at each read position, doc/cell.rst)
   * - F3
     - Reads stay undecided up to 30 to 60 nA while the tilt step is 40 to 58 nA and sigma 122 nA, so half of every row is masked.
     - blocker
     - Mirror pair of 0.2 um by 0.2 um, a ninth tail unit, tilt step 60 nA, and since the third unstable attempt an M1 of 0.3 um by 0.3 um. With mismatch, reads still kept a start-up difference that their DC thresholds never see, so the input nodes are now equalized for about the first 20 ns of a read (offset bench, fresh-clone CI of commit 254b892) and the booster outputs reset to VSS (design notes). That raised the isolated dead zone from 6 to 9 nA to 15 to 20 nA (deadzone bench, commit 37363be). With the offset bench's sigma of 328, 359 and 283 nA (fresh-clone CI of commit e94f426, on the cell before the equalizer), I_lsb + I_dz is about 0.24 sigma at tt, 0.21 at slow and 0.28 at fast, over the 0.2 target. M1 carries about 70% of the variance, against the aim of at least 60% in the mirror pair, because a short M1 is what made the threshold's drift a common scale (design notes).
     - deadzone bench at every corner; offset bench prints sigma_na; function rows; masked fraction waits for the model
   * - F4
     - The mismatch-off rows cannot fail, because with mismatch off the zero read never decides.
     - major
     - The mismatch-off runs of the row bench inject +J into cells 0 to 3 and -J into cells 4 to 7 around each cell's balancing current, J = 0.75 I_lsb + I_dz, with I_lsb the cell's own step toward its opposing read and I_dz = 20 nA (the largest isolated dead zone of the deadzone bench, 9 nA before the equalizer). A pair of identical probe diodes tells a run without mismatch, where their voltages agree exactly. The bench samples the columns of the zero read and prints zero_decided.
     - balanced rows (kept, kept7, both tilt orders) and balanced_zero_decided rows; signoff sim of the row bench at slow, mismatch off, commit ebf5846: 8 zero reads decided, 0 kept at TMAG = 1 and 7, J = 50.1 nA
   * - F5
     - The offset figure is the last bisection bracket on a symmetric schematic tile started from an operating point.
     - major
     - The trim search reads the tile once with plus and once with minus tilt before the searched read, with the bias block and the converter in circuit, and prints both offsets and its resolution.
     - offset row; offset_after_plus_na, offset_after_minus_na and offset_resolution_na; the extracted tile is not drawn yet
   * - F6
     - The converter at code 1 settled in over 1 us at slow, after the first tilted read.
     - major
     - Codes 1 to 3 run every branch at twice the current into twice the diode width, and the tilt devices are smaller.
     - blk_tiltdac.sp: settle_max_ns 436 ns at slow, against about 500 ns from VDDA at 0.5 V to the first tilted read
   * - F7
     - At fast VBN is 0.21 V, so the sink cascodes run linear and the array copies are 5 to 10% high.
     - minor
     - Partly fixed: the input cascode was widened, and a cell sink unit is 6.6% high at fast. The VBN composite's own cascode still runs linear.
     - blk_bias.sp ibn_ua and ibp_ua at fast
   * - F8
     - offset.py and unstable.py each started two ngspice runs inside signoff's own parallel runs.
     - minor
     - Every command bench runs one ngspice at a time.
     - CI wall time printed by .ci/run
   * - F9
     - make read called a script that did not exist.
     - major
     - make read runs the row bench at tt without mismatch and with two samples (signoff sim refuses a single sample) and prints the masked rows with benches/row_post.py --show.
     - make read on a fresh clone
   * - A1
     - The screen compared the tilt window with the whole V/T drift of a threshold instead of the residual after its common scale.
     - blocker
     - Taken over: the window is compared with the residual. The unstable runs at fast show a residual sigma of 10 to 13 nA at -20 C and 105 C against 42.5 C, with no supply dependence.
     - model kept_error row at every corner (doc/model.rst)
   * - A2
     - A read decides when the input difference reaches the follower offset, about 2.3 nA sigma, which DC never shows.
     - major
     - The band of the prediction (0.5 I_lsb = 30 nA) holds the isolated dead zone (at most 20 nA with the equalizer) and the follower offset at 3 sigma.
     - function rows; make thresholds at tt and slow (commit cc6efcf, before the equalizer): every read position of a tile cell decides within 8.3 nA of its DC threshold (doc/cell.rst); the function rows with mismatch at every corner after the equalizer
   * - A3
     - An injection of 0.75 I_lsb in the mismatch-off runs passed a screen with history and failed a compliant design.
     - major
     - J = 0.75 I_lsb + I_dz around the balancing current, so the opposing read sits 0.25 I_lsb inside the dead zone.
     - as F4
   * - A4
     - New mismatch-off decks would add 6 to 10 minutes to CI.
     - minor
     - The injection goes into the existing mismatch-off runs of the row and row_minus_first benches; no deck is added.
     - CI wall time printed by .ci/run
