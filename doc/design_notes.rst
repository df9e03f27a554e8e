Design notes
============

Each entry records a design failure met while the first cut was built: what failed, its cause
and its fix. Figures come from the scratch runs named in each entry, at the typical corner
unless stated.

Neuron input node above the mirror's headroom
---------------------------------------------

What failed
   The first cell tied the M1 gates straight to the common node, as in the plain Sekerkiran
   cell. At ss, -20 C and VDDA = 0.944 V the winner's input node sat at 0.88 V, the mirror
   cascode left saturation, the input current fell to 0.63 uA and no read decided.

Cause
   The input node is Vgs(M1) + Vgs(M2) with body effect. With moderate-inversion devices both
   are near 0.4 V at ss, -20 C, as the sizing tables show (NMOS at 1 uA and W/L = 4: 0.33 V
   without body effect).

Fix
   The common node is level-shifted. M1 runs in strong inversion (W/L = 0.3) and its gates
   sit one diode above the common node, on a wide NMOS diode fed with 1 uA. The common node
   drops to 0.13 V and the winner's input node to 0.57 V at ss, -20 C, 0.944 V, with the
   mirror copying 0.94 uA there.

Common-node loop with 6 degrees of phase margin
-----------------------------------------------

What failed
   The loop through the input node, the M2 follower, the common node and M1 crossed unity at
   600 MHz with 6 degrees of margin (break at the common node, tt). A read rang for 30 ns
   before it settled, and a start from reset overshot the input nodes to VDDA.

Cause
   The input node is the loop's dominant pole only while its capacitance is large against
   the follower's and the booster's nodes. With a 2 um wide M2 and a 4 um wide M1 these poles
   were within a factor of two of each other.

Fix
   M1 became a small strong-inversion device, which lowers gm1 and the common node's
   capacitance, and each input node got a 1 um by 0.5 um MOS capacitor. The margin rose to
   about 60 degrees at a 150 MHz crossover in the scratch break-at-node run. The dead zone
   after 45 ns stayed near 15 to 30 nA at tt, ss and ff.

Bias lines kicked by switched gates
-----------------------------------

What failed
   Switching the booster loads and the level-shift source at their gates dumped their gate
   charge into VBST at every row switch. The shared line recovered through the 0.25 uA
   reference diode in tens of nanoseconds, and the level-shift node stayed 0.5 V below the
   common node for 30 ns, so M1 stayed off and both input nodes rose to VDDA.

Cause
   A gate-switched current source moves its whole gate capacitance on the shared bias line.

Fix
   The current sources keep their gates on the bias lines and are switched at their drains
   by minimum PMOS devices. Only the mirror cascode gates are switched, as the plan asks, and
   those devices are small. The tail is switched by an NMOS at its drain.

Icarus co-simulation runs only one analysis
-------------------------------------------

What failed
   The row bench sweeps the thresholds in DC and then reads in transient in the same run. With
   the sequencer in Icarus (d_cosim, simulation "ivlng"), the transient stopped with "This VVP
   simulation has already run and can not be reused".

Cause
   The Icarus shim loads the compiled design once per process. The Verilator shim builds a new
   model at each analysis.

Fix
   The row bench loads the sequencer as a Verilator library built by ngspice's vlnggen script
   (make seq). The wrapper has one input vector and two output vectors, because the shims
   handle at most 32 bits a port. The Icarus path is kept for the self-checking logic bench.

Row bench transient too slow
----------------------------

What failed
   The first row bench took 16 minutes for 2.15 us of transient.

Cause
   The deck ran with reltol = 1e-4 and a 0.1 ns print step, which held the time step down for
   the whole run.

Fix
   The benches run with method = gear and the default reltol, and the row bench's transient
   has a 0.2 ns print step and a 1 ns step limit. 900 ns took 75 s against several minutes
   before, with the same t_valid to 0.1 ns.

Tilt switches kicked the input node
-----------------------------------

What failed
   In the first row bench with mismatch (tt, seed 1), cell 2 had a DC threshold of 83.5 nA
   towards neuron 2 and a DC tilt of 50 nA, yet its plus-tilt read went to neuron 1.

Cause
   The tilt switches sat between the tilt devices and the input node. While off, the node between
   the PMOS tilt source and its switch charged to VDDA, and closing the switch dumped that charge
   into neuron 1 at the start of every plus read, worth tens of nA over a read. The dummies on
   neuron 2 were held off, so nothing balanced it.

Fix
   The switches moved to the tilt devices' sources, so their charge goes to the rails, and the
   dummies on neuron 2 now carry the same devices, gates and off switches. The same read then
   went to neuron 2 and the row read its eight bits as their DC thresholds predict.

Threshold sweeps stalled at the crossing
----------------------------------------

What failed
   A DC sweep of the injected current through the crossings of eight mismatched cells spent over
   13 minutes in gmin stepping at a single point and did not finish.

Cause
   Near its threshold a cell's input nodes move by hundreds of mV for a few nA, so Newton's
   method loses the solution at every crossing.

Fix
   The benches null each cell instead. A bench current source feeds neuron 1 with 1 uA for every
   mV that its input node sits below neuron 2's, so the operating point holds the cell at balance
   and the source's current is the threshold. One operating point gives every cell's threshold.
   The population bench runs five decks of 10 cells, because one operating point of 50 cells took
   over 6 minutes where 10 cells with the nine-point grid took about a minute.

Headroom sweep lost the operating point
---------------------------------------

What failed
   At slow, the DC sweep of VDD down from 1.08 V lost convergence in the first points, in both the
   balance and the winner states.

Cause
   The balance state of a row with no mismatch is a knife edge, and the calibration step of 1% of
   the input current moved it off that edge.

Fix
   The headroom bench holds the balance state with the nulling loop and runs as a transient: 6 us
   at the corner's supply with the 1% calibration step in the middle, then a ramp down by 0.4 V
   over 20 us, slow against the cells' settling.

Common-node loop margin under its budget
----------------------------------------

What failed
   The loop bench gives 47.5 degrees at tt, 47.6 at slow and 48.9 at fast for the common-node
   loop, above the specification's 45 degrees but under the plan's 60.

Cause
   The crossover near 140 MHz sits close to the poles at the level-shift node, at D1 and D2 and at
   the common node.

Fix
   None yet. A scratch copy with twice the input compensation reached 58.5 degrees at 100 MHz,
   at the cost of a slower read and a wider dead zone. The trade is left for the corner work.

Reads that miss their DC prediction by a dead zone
--------------------------------------------------

What failed
   In the sign-off run of the whole read path, row 0 kept 3 bits against its DC prediction at tt
   (sample 1), 4 at slow (sample 1), 1 at slow (sample 2) and 1 at fast (sample 2). In every miss
   one of the three reads had a net imbalance, the DC threshold plus the DC tilt, between 26 and
   62 nA. Most were cells that should have been kept and came out masked; two were kept with the
   opposite of a read's predicted sign.

Cause
   The prediction treats a read as certain once its net imbalance exceeds 0.5 I_lsb (25 nA), the
   plan's dead-zone budget. In the row a cell needs about 30 to 35 nA at tt, and up to 60 nA at
   slow, to decide before the end of the 50 ns cycle, so the dead zone is larger than the budget. A tilted read also leaves the floating source
   node of its tilt device charged, which moves the next read of the same row by an amount of the
   same order, and the dummies on neuron 2 do not see it.

Fix
   Not done yet. The tilt LSB must be at least twice the dead zone measured in the row (about
   120 nA at slow, or a faster cell), and the tilt devices' source nodes must be reset with the cell so that
   no read inherits charge from the one before. The function rows stay in signoff/pending until
   then.

Header, bias and tilt converter
-------------------------------

These notes come from the block benches benches/blk_header.sp, blk_bias.sp and blk_tiltdac.sp,
run at tt, slow and fast outside the sign-off run.

Uncascoded copies of IREF were 20 to 70% off. The NMOS drain conductance in weak inversion raises
the current that much between 0.2 and 0.7 V of drain voltage, at every length swept. Every precise
copy is now cascoded, with its unit drain matched to the diode it copies.

A plain diode at the pin with a separately generated cascode gate was 4 to 14% off. The replica
that set the cascode gate took its current from an uncascoded copy, so the copies' drains sat 30
to 90 mV away from the pin. The pin is now a composite diode under the same cascode gate as its
copies, so that gate needs no accuracy.

The first bias settled in 450 to 500 ns at slow. The array gates couple VBP and VBST up to VDDA,
the host charges the pin at only 4 mV/ns, and 3 uA sinks needed more than 200 ns to pull the PMOS
gates back. The start-up one-shot fixed most of it. settle_ns now depends on how early IREF
arrives: at slow it is 206 ns when IREF starts 50 ns before VDDA, 279 ns at 100 ns and 300 ns
when IREF has been on for 1 us, because the pin then starts from its clamped level above the final
value. VBNC itself still needs 332 ns at slow to come within 0.5% in voltage, because its
resistor gives it about 50 kohm of output resistance on 0.8 pF. The cell currents that depend on
it settle sooner. At tt and fast the one-shot overshoots more and settle_ns is 339 and 403 ns.

At fast, VBN is only 0.21 V while the cell unit drains must stay at 0.15 V or more, so the cascode
of the VBN composite works in its linear region. The array copies are 5 to 10% high at fast for
that reason (ibn_ua 0.550, ibp_ua 1.064). The cause is not fixed.

The first BIAS_OK comparator used an uncascoded PMOS copy. Its drain-induced gain made it five
times too strong at low current, and the threshold fell to 0.25 to 0.4 uA. A comparison against an
NMOS with its gate at VDDA failed as well, because that device was in its linear region at the trip
point. The copy is now cascoded like the cell mirror and compared with a mirrored current of its
own.

Between VDDA = 1.065 V and 0.944 V at slow, the cell mirror copy falls by 0.8%. About 0.5% comes
from the 3 uA copy that feeds the VBP reference, whose cascode has only 0.11 V at 0.944 V. This
takes most of the 1% that the headroom row allows, and the row has not been run with these
blocks yet.

The tilt converter does not meet 300 ns at slow. At code 1 the VTP diode carries 0.5 uA into
2.5 pF, a time constant of C nUt / I of about 270 ns, so reaching 1% takes more than 1 us whatever
the start-up does. Code 7 settles in 368 ns at slow, and at tt and fast it follows the overshoot of
VBN from the bias one-shot (726 and 838 ns). Meeting 300 ns at code 1 needs about four times the
diode current, or a converter that keeps its diode current constant and programs the number of
diode devices instead. Neither has been tried.

The VTN diode at first gave a code-dependent error of 12% at tt, because the cell tilt sinks sit at
0.55 V of drain voltage and the diode at 0.2 to 0.3 V. An eleventh diode device centres the error,
and the worst code is now 8.6% off at tt.
