Sequencer testbenches
=====================

The sequencer ``rtl/desfuse_seq.sv`` is checked in Icarus around the real-number model of the array
(``model/desfuse_model.sv``). Each sequencer drives its own model instance through PWR_ON, ROW_ON,
TP, TN and TMAG_A, and reads COLP, COLN and BIAS_OK back from it. Two testbenches in ``tests/seq/``
do the work: the self-checking bench ``tb_desfuse_seq.sv`` and the reset test
``tb_desfuse_seq_reset.sv``. Both take their model terms and cells from ``tests/cases/``.

Running
-------

``make logic`` compiles and runs both testbenches and then synthesises the sequencer with Yosys.
It stops at the first testbench that fails. The sign-off bench ``seq`` runs the same two
testbenches through ``benches/seq.py`` and prints two figures, which the rows seq_bench and
seq_reset judge:

.. code-block:: sh

   signoff sim signoff/desfuse.toml seq
   python3 benches/seq.py             # the same, with logs in build/seq

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Limit
   * - ``failures``
     - failed checks of the self-checking bench
     - 0
   * - ``unknown_outputs``
     - output bits of the sequencers that are X or Z at the reset test's samples
     - 0

``benches/seq.py`` exits with an error when a testbench does not compile, or ends without its
summary line, or exits with an error after a clean summary. Failed checks are a figure, not an
error, so that the row fails on them.

Model cases
-----------

``seq_model.terms`` holds the corner terms in the model's format, and ``seq_model_late_bias.terms``
is the same file with a wake time of 1000 ns, so that BIAS_OK is still low when the sequencer
samples it. ``seq_model.cells`` holds one ``site A B`` line for each of the 64 cells.

.. list-table:: Terms at the two points that the bench reads
   :header-rows: 1

   * - Point
     - g
     - mu (nA)
     - I_lsb (nA)
   * - 1.2 V, 42.5 C
     - 1.00
     - 3
     - 100
   * - 1.08 V, -20 C
     - 1.19
     - 5
     - 92

The dead zone is 30 nA, the wake time 120 ns and the read time 20 ns. The cells fall into seven
classes, which repeat along the array as class (i + i / 8) mod 7 at site i. Each class spans four
values about 5 nA apart. The imbalances below are A g + B + mu at 1.2 V and 42.5 C.

.. list-table:: Cell classes at TMAG = 2
   :header-rows: 1

   * - Class
     - Imbalance (nA)
     - Result
   * - strong one
     - 400 to 415
     - kept 1
   * - strong zero
     - -400 to -415
     - kept 0
   * - weak
     - 122 to 137, or the negative for even sites
     - masked, the opposing tilt decides the other way
   * - undecided at zero
     - 6 to 21, or the negative for even sites
     - masked
   * - undecided at plus
     - -188 to -173
     - masked
   * - undecided at minus
     - 194 to 179
     - masked
   * - edge
     - 240 to 255
     - kept 1, the minus read decides 10 to 25 nA outside the dead zone

At 1.08 V and -20 C five of the undecided-at-minus cells (those at 194 and 189 nA) decide their
minus read and are kept, so the key there differs from the key at the middle point.

Self-checking bench
-------------------

Three sequencers run side by side on the same pins:

.. list-table::
   :header-rows: 1

   * - Lane
     - MINUS_FIRST
     - WAKE_CYCLES
   * - 0
     - 0
     - 8
   * - 1
     - 1
     - 8
   * - 2
     - 0
     - 3

The bench predicts every bit from the cells' currents, the terms and the tilt, in the testbench
itself, and compares each row and the key with the prediction. It reads at TMAG = 2, 0, 1 and 7 at
1.2 V and 42.5 C, and at TMAG = 2 at 1.08 V and -20 C. At each read it checks that:

- PWR_ON rises on the third clock edge after EN, and the first row follows the wake-up;
- the 24 reads come in row pairs, zero, then plus and minus in the lane's order, one row at a time;
- ROW_DATA, ROW_MASK and ROW_ADDR are valid in the expected cycle and held between valid cycles;
- row 0 is valid within 800 ns of EN in lanes 0 and 1;
- KEY and KEY_MASK equal the prediction, KEY_VALID rises with the last row and PWR_ON falls with it;
- TMAG_A equals TMAG while powered (1 for TMAG = 0) and is 0 otherwise;
- the control outputs change only on a clock edge, and no output is X or Z.

With the late reference every lane must raise KEY_ERR at the end of its wake-up, power down, read
nothing and hold KEY_ERR. EN low must clear every output at once. Then EN or RST_N falls after
each of clock edges 0 to 40 with the clock stopped high or low (the reference late in every
seventh case), every output must be cleared with no clock, and a full read follows each stop.

Note that an undecided cell of the model pulls neither column, so the sequencer is never shown an
undecided read with both columns low.

Reset test
----------

The reset test counts the output bits that are X or Z. It runs three sequencers: one reads plus
first, one minus first with a 3-cycle wake-up, and one gets no clock edge at all, so only the
asynchronous clear can set its flops. The host pins start unknown.

.. list-table:: Samples of the reset test
   :header-rows: 1

   * - Sample
     - Taken
   * - RST_N and EN low from power-up
     - 1 ns after they fall, and after 5 clock edges
   * - RST_N released, EN low
     - after 5 clock edges
   * - RST_N low during a read
     - 1 ns after it falls, and with EN low after 3 clock edges
   * - EN low during a read
     - 1 ns after it falls, and with RST_N low after 3 clock edges
   * - RST_N and EN low with the key delivered
     - 1 ns after they fall
   * - RST_N and EN low with KEY_ERR raised
     - 1 ns after they fall
   * - RST_N and EN low with the clock stopped in a read
     - 1 ns after they fall

Results
-------

``signoff sim signoff/desfuse.toml seq`` on commit c84981f gives failures = 0 (9578 checks
passed) and unknown_outputs = 0 over the 10 samples.

The planted fault ``tests/faults/agree_without_decided.patch`` drops the decided flag of the
present read from the sequencer's agreement. On a copy of commit c84981f with the patch applied,
the same command gives failures = 1206 and unknown_outputs = 0, so the seq_bench row fails. The
fault is listed in ``signoff/desfuse.toml`` with ``fails = "spec:seq_bench"``.
