Design notes
============

Each entry records a design failure met while the design was built: what failed, its cause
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
   slow, to decide before the end of the 50 ns cycle, so the dead zone is larger than the budget. A
   tilted read also leaves the floating source node of its tilt device charged, which moves the next
   read of the same row by an amount of the same order, and the dummies on neuron 2 do not see it.

Fix
   Three changes, each in an entry below: the cell decides at a smaller input difference (tail of
   9 units), the tilt path no longer floats between reads (steered tilt currents), and VBPC is
   decoupled so that a row switch no longer pushes the mirror out of saturation. The tilt step
   became 60 nA, so the band of the prediction is 30 nA. The row bench then kept no bit against
   its prediction at tt, slow and fast (runs named in the README).

Mirror pair too large for the tilt step
---------------------------------------

What failed
   The first cut's threshold sigma was 122 nA at tt, so a tilt step of 50 nA plus the read's
   dead zone came to about 0.75 sigma and half of every row was masked.

Cause
   The 1 um by 1 um mirror pair gave only about 40 nA of the sigma. The neuron input devices M1
   gave most of it, and two mismatch sources of different temperature slope are what makes a bit
   natively unstable.

Fix
   The mirror devices shrank to 0.2 um by 0.2 um at the same W/L, which raises sigma(Vt) to 11 mV
   a device with the same saturation voltage. In a scratch population of 32 cells at tt (not a
   bench of the project) the threshold sigma was 169 nA with mismatch on the pair alone and
   125 nA with mismatch on M1 alone. The offset bench gives 195 nA with every device at tt. The
   cascodes shrank to 0.5 um by 0.15 um so that their gates put less charge into VBPC.

Read decided late at the comparator
-----------------------------------

What failed
   An isolated cell, read for 45 ns with mismatch off, stayed undecided up to 10 to 15 nA of
   injected imbalance at tt and fast and up to 18 nA at slow (scratch staircase run, the same
   method as benches/deadzone.sp).

Cause
   With 8 tail units each follower carried 1.5 uA at balance against a comparator sink of 2 uA,
   so the input nodes had to move about 0.7 nUt apart before a comparator output even began to
   rise. The input difference grows by only about 1 mV/ns at 15 nA.

Fix
   A ninth tail unit raises the balance share to 1.75 uA, so the comparator trips at about
   0.3 nUt. The dead zone fell to 7 to 10 nA at every corner and the common-node loop gained
   2 to 4 degrees of margin from the larger follower current. A comparator offset can now make a
   read decide near balance, which is harmless: such a read sits inside the prediction band and
   the opposite tilted read masks the bit.

Tilt path carried charge between reads
--------------------------------------

What failed
   In the first cut the tilt devices' source nodes floated between reads, so a plus or minus read
   left charge that moved the next read of the same row, and the neuron 2 dummies never switched.

Cause
   The switches sat at the tilt devices' sources and opened with TP or TN. The node between switch
   and device then decayed slowly through the device, at a rate that depended on the read before.

Fix
   The tilt source and sink are switched on at their sources with the row, so their currents
   flow through every read. Small switches at their drains steer the current into neuron 1 when
   TP or TN is high and into a dump otherwise. The dumps hold the idle drains near the input
   node's level. Neuron 2 carries the same devices with steering switches held off, so both
   input nodes see the same row switching.

VBPC kicked by the row's cascode gates
--------------------------------------

What failed
   In the row bench at tt with the first bias, VBPC rose by 125 mV at every ON edge (vbpc_kick_mv),
   and stayed tens of mV high through the read, while the cell mirror had only about 40 mV of
   drain voltage above saturation.

Cause
   When a row switches on, 16 cascode gates move from VDDA to VBPC and dump their charge into a
   line of under 0.2 pF, which a diode of a few uS pulls back in hundreds of nanoseconds.

Fix
   VBPC has 1.2 pF and VBP 0.3 pF of PMOS capacitance to VDDA in the bias block, and the smaller
   cascodes dump 13.5 fC. The row bench now prints 9 to 11 mV for vbpc_kick_mv and 6 to 8 mV for
   vbp_kick_mv at tt, slow and fast. The line still needs 230 to 460 ns to come back within 2 mV,
   so about 7 to 9 mV stays on it at the end of each read. The start-up one-shot pulls VBPC down,
   because the decoupling holds it at VDDA when the header turns on.

Cascode gate set by a resistor from VDDA
----------------------------------------

What failed
   With the new mirror units, a VBPC set by a current into a resistor from VDDA could not keep the
   mirror unit 40 mV above its saturation voltage at fast without squeezing the cascode at slow.

Cause
   The voltage that VBPC needs below VDDA follows the PMOS threshold (0.82 V at slow, 0.64 V at
   fast). The rppd resistor is 10% high at slow and 10% low at fast, the opposite way.

Fix
   VBPC comes from a narrow PMOS diode in strong inversion (0.2 um by 1.3 um at 1.5 uA), which
   gives 0.84, 0.80 and 0.77 V below VDDA at slow, tt and fast.

Mirror copy moved 1.45% as VDDA fell
------------------------------------

What failed
   At slow, the cell mirror copy with its output at 0.575 V fell 1.45% between VDDA = 1.065 V and
   0.90 V.

Cause
   The copy's cascode was squeezed to 0.125 V while the reference cascode kept 0.42 V, and the
   reference's NMOS feed ran linear at low VDDA.

Fix
   The reference diode connection passes a PMOS with its gate at VSS, which drops about 0.23 V at
   slow and more as VDDA falls, so the reference cascode tracks the copy's. VCI now comes from
   0.5 uA into 260 kohm of rppd. The change fell to 0.22% (blk_bias.sp), and the headroom bench
   gives 329 mV at slow.

Bias copies 6% high at fast
---------------------------

What failed
   At fast every IREF copy was 6% high.

Cause
   The pin is only 0.21 V at fast, so the input cascode worked below its saturation voltage and
   its unit drains sat 30 mV below the copies'.

Fix
   The input cascode widened to 1.5 um, so both sets of drains agree. The cell mirror copy at fast
   went from 1.064 to 1.024 uA. The VBN diode's own cascode still runs linear at fast (finding
   F7), and a cell sink unit carries 0.533 uA there.

Tilt converter too slow at code 1
---------------------------------

What failed
   At slow the converter took over 1 us to settle at code 1, against a first tilted read about
   450 ns after VDDA rises.

Cause
   The diode current scaled with the code, so code 1 had the least transconductance on the line.

Fix
   Codes 1 to 3 run every branch at twice the current into twice the diode width, so the cell
   current is unchanged and the low codes settle about as fast as code 4. With the lighter load of
   the new tilt devices, every code settles within 2% in 436 ns at slow (blk_tiltdac.sp).

Converter copies missed the cell tilt devices
---------------------------------------------

What failed
   A tilt diode drawn as one 1.8 um wide device left the 0.3 um cell devices 20 to 90% off, and a
   plain NMOS diode for VTN left the cell sinks 11 to 24% strong at code 1.

Cause
   The narrow-width effect of the kit's devices, and the drain-induced gain of the long NMOS in
   weak inversion: the diode's drain sits at its own gate voltage (0.12 to 0.43 V) while the cell
   sinks sit near 0.55 V.

Fix
   Every diode and copy leg is a separate 0.3 um by 2 um device with a switch like the cell's. The
   sink replicas take their drain from a node that a common-gate PMOS holds near 0.55 V, and pass
   their error current into VTN. An NMOS from VTN to that node, off in balance, drains VTN after
   the start-up kick; without it the stage took 520 to 780 ns to settle.

Threshold operating points fell back to a transient one
-------------------------------------------------------

What failed
   With the new cell and bias, the row bench's three operating points at zero, plus and minus
   tilt failed in gmin and source stepping at slow and at one fast sample and fell back to a
   transient operating point, which ran for over 20 minutes. The operating point of the read
   transient, with the header off, failed outright at slow with mismatch off.

Cause
   The nulling loop holds every cell on the knife edge of its threshold, which Newton's method
   reaches only from a close start. With the header off, nothing but leakage defines VDDA.

Fix
   A DC sweep from minus through zero to plus tilt with a node set at the balanced input level
   converged at slow with mismatch off (78 s) but not with mismatch on. The row now powers up and
   is nulled in a transient instead: the forced controls ramp up over 100 ns from a macro that is
   off, row 0 turns on with a 1 ns edge at 400 ns, and the thresholds are sampled at the end of
   1.2 us at minus tilt and of 0.6 us each at zero and plus tilt. A 10 ns power ramp, and a row
   that ramped on with it, stopped with a time step too small at slow. The bench bleeds VDDA with
   1 Gohm (at most 1.3 nA), so that the operating point of each transient, with the header off,
   converges.

Unstable bits at fast, second attempt
-------------------------------------

What failed
   With the 0.2 um mirror pair the unstable bench gave 7% at fast (10, 4, 4 and 10% over four
   samples of 50 cells, sign-off simulation of the unstable bench at fast) and 6.5% (10, 4, 10 and
   2%) in the sign-off run of commit 915c806, against 5.5% with the first cut's 1 um pair. The
   limit is 5%.

Cause
   Every sign change in those runs follows temperature. Against the thresholds at 1.2 V and
   42.5 C, the thresholds at -20 C and 105 C scale by 1.10 and 0.91 and leave a residual of 10 to
   13 nA sigma, while supply leaves under 1 nA. The mirror pair now carries about two thirds of
   the variance and M1 about one third, which is close to the worst mix: a cell whose two terms
   oppose changes its sign as their weights move with temperature.

Fix
   Not done yet. M1 must carry well under a tenth of the variance. Quadrupling M1's area at the
   same W/L (0.6 um by 2 um) halves its share, but the larger gate on the level-shift node cut the
   common-node loop's margin to 25 to 27 degrees, and a capacitor from that node to the common node
   brought it back only to 39 degrees at fast. The next attempt is a longer M1 with its own loop
   compensation.

Unstable bits at fast, third attempt
------------------------------------

What failed
   After the second attempt the unstable bench still gave 6.5% at fast (10, 4, 10 and 2%, sign-off
   run of commit 915c806) against the limit of 5%. The longer M1 that the second attempt proposed
   made it worse in a scratch run, before any loop compensation was tried.

Cause
   A scratch sensitivity run (not a bench of the project) moved each device of neuron 1 by one
   sigma of each of the kit's mismatch parameters (delvto, factuo, W and L) and took the nulled
   threshold at the unstable bench's nine points at fast. Drawn as a linear population, it gives
   the bench's statistics: scales of 1.12 and 0.90 at -20 C and 105 C against 42.5 C, with
   residuals of 10.0 and 12.5 nA. It predicts 3.7% at fast, below the bench's 6.5% for its four
   fixed samples. Between 42.5 C and 105 C the weight of the pair's Vt falls to 0.93, but that of
   the M1 Vt (0.3 um by 1 um, deep in strong inversion) falls to 0.83. The M1 Vt gives about two
   fifths of the residual variance and the pair's own terms about a third, because the weights of
   its W, L and mobility terms rise with temperature. At 105 C, xm31 gives about a fifth, because
   its Vt moves the M1 drain voltage.

   A longer M1 falls off faster still. At 0.3 um by 2 um its weight fell to 0.74 at 105 C and M1
   came close enough to its linear region that the xm31 term grew sevenfold, and the prediction
   rose to 5.4%. At the same W/L, 0.6 um by 2 um predicted 3.3% and 0.9 um by 3 um 3.0%, both with
   the larger gate on VG that cost the second attempt its loop margin. A 0.15 um pair predicted
   4.2%, because its narrow-width effect turns the W mismatch into a large term that falls with
   temperature.

Fix
   M1 is 0.3 um by 0.3 um, at the pair's short length and W/L 1. Velocity saturation flattens its
   gm/ID against temperature as it flattens the pair's, so its weight falls only to 0.88 at 105 C
   and the two Vt terms scale nearly together. M1 now carries about 70% of the variance and the
   scratch sigma is 316 nA at fast, with a prediction of 2.0%. The smaller gate on VG offsets the
   higher gm1 in the common-node loop, and VG and the common node sit about 20 mV higher at slow.
   The figures below come from ``signoff sim`` at commit 648f389.

   ======================================  =============================================
   Bench and corner                        Result
   ======================================  =============================================
   unstable, fast, 4 samples               4.5% (6, 2, 6 and 4%), from 6.5%
   loop, tt                                45.9 deg (common node, winner state)
   loop, slow                              46.7 deg, from 45.5 deg
   loop, fast                              47.1 deg, from 46.9 deg
   deadzone, slow                          8 nA, from 9 nA
   headroom, slow                          325.2 mV, from 329.1 mV (commit 30b1679)
   row, slow, 2 samples                    kept_wrong 0 and 0, t_valid 765.4 and 765.3 ns,
                                           header drop 13.5 and 14.5 mV (commit 30b1679)
   ======================================  =============================================

   With this cell the headroom bench at slow first gave no value. The balance state gave 325 mV,
   but the winner-state transient stopped with a time step too small at 6.33 us, soon after the
   supply ramp starts. A scratch copy of the deck with the previous M1 converged (329 mV), and the
   same copy with the new M1 converged at reltol = 1e-4, so the bench now runs at that tolerance
   (commit 30b1679). The unstable bench at tt and slow, the offset bench's sigma and the row bench
   at tt and fast have not been rerun on this cell.

   After minus tilt moved to a second PMOS source (commit 277aca1, the same M1), the bench gave
   6.5% at fast (10, 6, 6 and 4%). The cell lost eight devices, so the fixed seeds draw other
   mismatch for every device, and four samples of 50 cells leave about 1.4% of binomial spread on
   a rate near 4%. The row is still missed, with 4.5% as its best figure, and the three attempts
   stand as recorded here.

   On the cell with the input equalizer (commit f672a5d) the fresh-clone CI gave 4.0% at fast
   (6, 4, 2 and 4%) and 2.0% at tt (2, 4, 0 and 2%). The equalizer does not move a DC threshold;
   its ten devices a cell change the device list and so redraw the fixed mismatch samples, which
   is what moved the figure. The row meets its limit on these samples, but with a population
   estimate of 2.0% and about 1.4% of spread over four samples, another redraw can move it past
   5% again.

Common-node loop margin thin after the short M1
-----------------------------------------------

What failed
   With the 0.3 um by 0.3 um M1 and the source-only tilt path together, the loop bench gave
   45.51 deg at tt, 46.32 deg at slow and 46.73 deg at fast (signoff sim of the loop bench at each
   corner, commit 277aca1), against the locked 45 deg.

Cause
   The NMOS tilt switch left each input node, and the short M1 raised gm1, so the common-node loop
   crossed over higher with the same input compensation.

Fix
   The input compensation devices grew from 1 um to 1.3 um by 0.5 um, which gave 49.14, 49.69 and
   50.29 deg at tt, slow and fast (the same bench on a copy of commit 277aca1 with only this
   change).

Tilt step of 40 nA broke the headroom bench
-------------------------------------------

What failed
   With twelve diode legs in the converter (a 40 nA step, I_lsb + I_dz near 0.25 sigma), the
   sign-off run of commit 915c806 met the function rows at every corner, but the headroom bench
   at slow gave no value: the operating point of the row held on at balance failed in gmin and
   source stepping. Powering the row up in the transient instead stopped with a time step too
   small about 8 ns after the row turned on, with a 1 ns, 30 ns and 100 ns power ramp alike.

Cause
   Not found. The same bench converges with the eight-leg converter and only the number of
   diode legs differs.

Fix
   The converter keeps eight legs and the 60 nA step, so the prediction band is 30 nA. A finer
   step waits for a headroom bench that converges with it.

Tilted reads fell short of their DC tilt
----------------------------------------

What failed
   With +J into cells 0 to 3 and -J into cells 4 to 7 of a row without mismatch (J = 0.75 I_lsb +
   I_dz), the row bench at tt kept all four +J cells as 1 (balanced_masked 4, signoff sim of the row
   bench at tt, mismatch off, commit ebf5846). Their minus read sat 5.4 nA below its DC threshold
   and still decided 1. Slow passed (0 kept).

Cause
   A scratch tile deck (bias block, converter at code 1 and the tile, one read after a read of the
   other tilt, bisecting a current into IN1 for the balance 45 ns into the read) put the transient
   threshold of the minus read 11.1 nA short of its DC threshold at tt and 15.5 nA short at fast,
   and the plus read 5.2 nA short at tt. Two mechanisms added up. The tilt source and sink were
   switched at their sources, so their gates stepped VTP and VTN when the row turned on (holding
   the sources on alone took the minus shortfall at tt to 6.7 nA). The NMOS dump held the idle sink
   drain at VDDA - Vtn, 0.74 V at tt against 0.45 V at the input node, and that charge went into
   IN1 when the sink was steered there (a dump at the input level alone took it to 5.2 nA).

Fix
   Minus tilt is now a second PMOS source, steered into IN2, instead of a sink on IN1, and both
   sources are switched at their drains. The two tilts come from matched devices on VTP, VTN and
   the converter's sink half are gone, and the neuron-2 dummies became the minus source. In the
   same scratch deck the transient thresholds of both tilted reads lie within 0.16 nA of their DC
   thresholds at slow, 1.1 nA at tt and 4.2 nA at fast (toward more tilt there).

First tile DRC
--------------

What failed
   The first drawn tile gave 76 pSD.b notches between neighbouring PMOS devices and 224 Metal1
   areas under 0.09 um2 at the source and drain vias (``signoff run signoff/desfuse_tile.toml
   --only drc`` on the script before commit 01c0b50).

Cause
   Each PMOS PCell draws its own pSD, and the 0.65 um between diffusions leaves less than 0.31 um
   between them. The via pad that widens a 0.16 um source or drain strip was only 0.29 um tall.

Fix
   One pSD rectangle covers the whole PMOS segment, 0.31 um beyond the tallest device, and the via
   pads are 0.44 um tall.

Tilt nets shorted on a shared track
-----------------------------------

What failed
   The first routed tile did not match its schematic. The layout had 92 of 94 NMOS and 70 of
   74 PMOS after merging, and 96 of 100 nets (``signoff extract signoff/desfuse_tile.toml
   desfuse_tile`` on the script before commit 01c0b50).

Cause
   The router gives the two nets of a mirrored pair one track. TPB and TNB (and TPA and TNA) are
   not mirror images. The neuron 1 tilt switches sit in the left half but are driven from both
   halves of the tilt gating, so both nets span the centre and their pieces of the shared track
   overlapped.

Fix
   A pair shares a track only where its two spans are at least 1 um apart. Otherwise its nets are
   routed as two.

Input node coupled to the level-shift node
------------------------------------------

What failed
   The offset bench on the extracted tile balanced after the plus read at +137.9 nA at tt, about
   0.7 sigma, where the schematic tile needs 0.1 nA (``signoff sim signoff/desfuse_tile.toml offset
   --corner tt`` on the layout of commit 01c0b50, stopped after the first bisection).

Cause
   In the extraction, IN1 of cell A had 37.0 fF and IN2 30.5 fF, of which 10.2 fF and 2.7 fF went
   to the cell's level-shift node L1. L1 serves one shared device on the left, so its track is one
   sided, and the router had put it beside the IN track there. L1 moves when the row switches on
   and its charge reaches IN1 alone.

Fix
   A track beside a mirrored pair carries only pairs and nets whose terminals are mirror-symmetric.
   The channel grew from 33 to 42 tracks, and the offset fell to 23.5 nA after plus (0.121 sigma,
   same command, commit 493ab03).

Tilt-switch gate straps beside the input straps
-----------------------------------------------

What failed
   With the tracks balanced, the offset at tt was still 23.5 nA after plus and 23.1 nA after
   minus, 0.121 sigma against a limit of 0.1 (commit 493ab03).

Cause
   IN1 of cell A still had 1.87 fF more than IN2 (32.77 fF against 30.90 fF). Of this, 2.66 fF
   went to cell B's TNA and 1.36 fF to its TPB. Because A and B alternate along a row, the gate
   straps of B's neuron 1 tilt switches run beside A's IN1 straps. The neuron 2 copies have their
   gates on VDDA and VSS, whose straps end on other tracks, so IN2 sees a shorter neighbour. The
   same offset after either history points to a static load and not to charge injection.

Fix
   The tilt switches get 1 um of free space on either side. This adds 16 um to the tile's width.
   The IN1 excess fell to 0.26 fF and the offset to 8.3 nA after plus and 6.7 nA after minus
   (0.0426 sigma, same command, commit fa594ac).

Tilt drains beside the input nodes
----------------------------------

What failed
   The first tile routed for the source-only tilt balanced at 15.9 nA after the plus read and
   -20.2 nA after the minus read, so offset_over_sigma was 0.1036 at tt against a limit of 0.1
   (``signoff sim signoff/desfuse_tile.toml offset --corner tt``, commit 218b7ad). The schematic
   tile balances within 0.10 nA after either read (``signoff sim signoff/desfuse.toml offset
   --corner tt``, stopped after the two searches).

Cause
   IN1 and IN2 of cell A carried the same wiring capacitance within 0.015 fF, and every coupling
   had its mirror image, but the offset changed sign with the prior read. IN1 had 1.05 fF to its
   own TD1 and 2.22 fF to cell B's TD1 on the next track. A tilt drain keeps the level of the last
   read until the row turns on again, so its step at the next read differs between the two sides.
   The two searches on the same extraction gave 3.4 and -7.3 nA with the four couplings between
   A's inputs and the tilt drains removed, and -1.7 and -2.8 nA with the 34 couplings from cell
   B's nets removed instead (scratch copies of the extracted netlist).

Fix
   No tilt drain and no net of the other bit runs within two tracks of an input track. The first
   attempt at this moved L1 of cell B beside one input of cell A only (0.4 against 1.4 fF), so the
   one-sided nets of the shared devices now get tracks that reach as far right of the centre line
   as left of it. The channel grew from 31 to 35 tracks and the area from 5368.5 to 5736.9 um2,
   and the offset fell to 0.098 nA after either read, 0.0005 sigma (same command, commit
   d1cd0e4).

Extracted tile in the row bench
-------------------------------

What failed
   With desfuse_tile listed in signoff/desfuse.toml with its layout, so that the row bench ran on
   the extracted tile, the mismatch-off run at tt left the zero reads of cells 1, 3, 5 and 7 (every
   cell B) undecided with 53 nA injected (balanced_zero_decided 4 against at least 8), and the
   first read kicked VBPC by 97 mV (9.4 mV with the schematic tile). signoff sim of the row bench at
   tt, mismatch off, on the tree of commit 11c0b19 with the tile entry and flat probe names. The
   same run, repeated on commit c3fa903, gave the same figures and a header drop of 41.0 mV.

Cause
   The channel router gave every net of a cell's shared devices a track across the whole tile,
   because those devices sat at the tile's ends and the one-sided tracks were mirrored out to the
   other end. It packed all tracks at the least Metal3 spacing in the order of their left edges,
   so long tracks of unrelated nets ran side by side. The extracted tile carried 1607 fF of wiring.
   Three loads made the failure:

   - The comparator outputs carried 34 to 35 fF (10.8 fF from OA1 to OB1 on the next track and
     11.2 fF from OB1 to cell B's ONB). The comparator slews its output with at most 1.5 uA, so
     cell B's winning output reached 0.43 V at the end of a 48 ns read, below the restore stage's
     threshold, and both of its columns stayed high.
   - The input nodes carried 23 to 27 fF (7.5 fF of it from cell B's L1), and PC settled from VDDA
     to VBPC over about 8 ns instead of 1 ns. The inputs of a read reached their operating level
     about 15 ns later than on the schematic tile, so less of the read was left to decide in.
   - PC carried 90 fF in cell A and 74 fF in cell B, and cell A's ONB and PC tracks lay on either
     side of VBPC's (36 and 37 fF). PC moves from VDDA to VBPC whenever a row turns on, so each
     tile drew 66 fC from VBPC at the turn-on edge against 3.3 fC for the schematic tile.

   A scratch deck of the tile alone, with the offset bench's bias fixture and 53 nA into IN1 of
   both cells at tt, showed the same failure as the row. The schematic tile's outputs reached
   1.12 V, the extracted tile's 0.75 V (cell A) and 0.43 V (cell B). With the capacitors of the
   output and sink nodes removed from the extracted netlist they reached 1.13 and 1.09 V, and with
   those of the input nodes removed 1.09 and 1.12 V. The extracted netlist has the schematic's port
   order and the nets xcella_in1 to xcellb_in2. The row bench's nulling loop acts on them, since
   its DC thresholds match those of the schematic tile (zero tilt within 0.1 pA, plus and minus
   tilt 58.7 to 58.9 nA at tt).

Fix
   The cascode-gate switches and the level-shift switch of each cell sit near the centre, and the
   router packs the tracks from the row that holds most of a net's terminals, keeps the bias lines
   and the comparator outputs a free track away from switching nets, and keeps ON and ONB apart
   (doc/layout.rst). A one-sided track is mirrored only where the pairs run. The tile's wiring fell
   to 947 fF (commit ad3b6b9):

   .. list-table::
      :header-rows: 1

      * - Net
        - First tile (fF)
        - Commit ad3b6b9 (fF)
      * - IN1 of cell A and of cell B
        - 23.1 and 27.0
        - 17.1 and 16.4
      * - OA1 and OB1
        - 33.7 and 35.0
        - 18.4 and 21.1
      * - PC of cell A and of cell B
        - 90.1 and 73.5
        - 24.7 and 26.9
      * - VBPC
        - 84.2
        - 19.8
      * - ON
        - 160.8
        - 86.6

   The tile meets its own sign-off (``signoff run signoff/desfuse_tile.toml -j 2``, commit
   ad3b6b9, doc/layout.rst), though its offset rose to 4.8 nA after a plus read and -2.8 nA after
   a minus read at tt (0.0123 sigma, 0.0007 on the first tile). With this tile listed in
   signoff/desfuse.toml and the flat probe names in the row bench (commit 7abf728), the
   mismatch-off rows pass at every corner (signoff sim of the row bench, and of row_minus_first at
   tt):

   .. list-table::
      :header-rows: 1

      * - Corner
        - balanced_masked, tmag7
        - balanced_zero_decided
        - vbpc_kick_mv
        - header_drop_mv
      * - tt
        - 0, 0
        - 8
        - 52.0
        - 36.7
      * - tt, minus first
        - 0, 0
        - 8
        - 52.0
        - 38.2
      * - slow
        - 0, 0
        - 8
        - 55.6
        - 24.8
      * - fast
        - 0, 0
        - 8
        - 43.8
        - 52.5

   With mismatch the same tile misses the function rows. At tt with two samples (signoff sim of
   the row bench with ``--samples 2``, commit 7abf728) kept_wrong is 2 and 5, against 0 and 0 on
   the schematic tile (run C of the README). TMAG = 1 rows of cells 125 to 235 nA from balance and
   TMAG = 7 rows of cells 460 to 750 nA from balance come out masked, and the zero read of a cell
   235 nA from balance stayed undecided. The header drop was 34.9 and 35.1 mV in the two samples.
   The routing with a free track on either side of VC and VG (entry "Common-node loop margin with
   the tile's wiring") gave kept_wrong 5 and 6 in the same run (scratch copy of commit ad3b6b9
   with that rule). The extraction draws its mismatch per extracted device, so these samples are
   not the schematic tile's, and the cause is not found. The common-node loop is the lead: in the
   tile-alone deck a 1 uA injection into IN1 left cell B's common node ringing at about 55 MHz with
   255 mV peak to peak through the rest of the read, where the schematic tile's stays flat.

   signoff/desfuse.toml keeps the schematic tile (commit bae0b75), and the extracted tile is judged
   only in signoff/desfuse_tile.toml. The VBPC kick is still five times the schematic tile's. PC's
   remaining 25 fF and the gates and straps of the cascode-gate switches draw 21 fC a tile at the
   turn-on edge.

   The third attempt put the tile of commit 28ec646 in the row bench (merged router with VC, VG
   and T at 6 to 9 fF, three-inverter equalizer, 240 um header with 45 pF). signoff sim of the row
   bench with the tile's layout key on that commit gave, with mismatch off, balanced_masked 0 but
   balanced_zero_decided 4 at tt, slow and fast (every cell B undecided), a header drop of 25.0,
   19.6 and 32.5 mV and a VBPC kick of 48.2, 44.3 and 60.3 mV. With mismatch (two samples a
   corner) function_typ gave kept_wrong 4 and 7 at tt, and slow sample 1 stopped with a time step
   too small at 2.24 us.

   A scratch deck of one extracted and one schematic tile with the offset bench's bias fixture
   and 64 nA into each IN1 at tt first suggested the equalizer. When EQ falls at the release, each
   input of cell B takes its step through 2.8 fF from its own EQ and 1.8 fF from cell A's, where
   both transmission gates sit on the axis (cell A's inputs see 1.1 fF). Both inputs of cell B
   drop from 0.46 to 0.32 V in common mode, both outputs fall back to 20 mV, and the decision
   starts again from there. Cell B's winning output reaches only 0.58 V at the sample (0.81 V in
   cell A, 1.12 V in the schematic tile), below the restore stage's threshold. The release itself
   comes 22.6 ns after ON against 17.4 ns on the schematic.

   That cause was only a small part. The same deck with groups of capacitors removed from the
   extracted tile of commit a8c42b3 (each run 13 s, tt) found the loads that matter:

   .. list-table::
      :header-rows: 1

      * - Capacitors removed from the extracted tile
        - Winning output, cell A and cell B (V)
      * - none
        - 0.81 and 0.58
      * - every capacitor of the four comparator outputs
        - 1.10 and 1.10
      * - the outputs' coupling to nets other than the rails
        - 1.10 and 1.10
      * - the outputs' coupling to the restore stages' nodes
        - 1.04 and 0.89
      * - every capacitor of the inputs
        - 1.04 and 0.84
      * - the coupling between EQ or EQB and the inputs
        - 0.91 and 0.65
      * - every capacitor of EQ and EQB (no dip at the release)
        - 0.70 and 0.52

   The outputs carry 15 to 16 fF, most of it coupling to nets that swing the other way in a read:
   the other bit's output (3.8 fF), the other bit's restore node A1 (2.5 fF, between the
   interleaved restore stages), the other bit's booster gate G1 (2.8 fF), and ON and ONB. The
   comparator drives its output with at most 1.5 uA, so that coupling holds the winner below the
   restore stage's threshold. When the two bits decide opposite ways (64 nA into cell A's IN1 and
   cell B's IN2) both are undecided at tt (0.51 and 0.58 V), and then the inputs' coupling matters
   as much: cell A's IN1 couples 2.5 fF to cell B's IN1 and 0.8 fF to cell B's output O1, where
   the two bits' input straps meet at the axis stacks and beside the followers. With every input
   capacitor removed that case gives 0.91 and 1.00 V. This coupling also lets one bit's decision
   move the other's, which the offset row of the tile alone does not see.

   The fourth attempt (branch commits fb9ae7f and 39cb00e, not merged) doubled the comparator's
   output mirror and sink (3 uA of slew), grouped each bit's restore stage so that the other bit's
   output no longer runs between its inverters, and kept the outputs two free tracks from any
   switching net and three from the other bit's outputs. In the same deck, same-direction reads
   then gave 1.09 and 0.92 V at tt and 0.84 and 0.71 V at ss, 1.08 V, -20 C, both bits deciding.
   Opposite reads left cell A undecided at tt (0.59 V, cell B deciding at 0.71 V) and both
   undecided at ss (0.39 and 0.54 V). The doubled comparator on the committed layout made ss
   worse (0.80 and 0.57 V against 0.94 and 0.69 V with the committed comparator). A tile that
   reads in the row needs the two bits' input straps and outputs kept apart at the axis stacks
   and the followers, which is a new placement of the input devices and the equalizer rather
   than a routing rule. signoff/desfuse.toml keeps the schematic tile (commit 13520e7).

   The coupling between the bits is not the whole cause. The third attempt's mismatch-off run
   pushed both bits of every tile the same way (+J into tiles 0 and 1, -J into tiles 2 and 3),
   and every cell B's zero read still stayed undecided. A scratch read of rows 0 and 1 on the
   extracted tile (not one of the benches) showed VBPC rising at every ON edge of the pair's six
   reads, because PC's wiring is switched onto VBPC at each edge and VBPC's 1.5 uA sink does not
   return that charge before the next read. The later, tilted reads therefore decide less, and
   the row bench, which prints only the first read's kick, does not show the build-up. The
   extracted tile in the row leaves most reads undecided whichever way the bits decide, so a
   tile that reads in the row also needs less wiring on PC or a VBPC that recovers within a read.

Header drop with the extracted tile
-----------------------------------

What failed
   With the extracted tile the row bench's header drop is 36.7 mV at tt, 24.8 mV at slow and
   52.5 mV at fast, mismatch off (commit 7abf728), against at most 30 mV. The schematic tile gave
   16.1 mV at tt (signoff sim of the row bench on commit c3fa903).

Cause
   The drop peaks 2 ns after each row switch, when one row turns off and the other on. The
   turning-off row recharges ONB, PC, the tilt gating nets and the restore nodes from VDDA, and
   their wiring roughly triples that charge (349 fC a tile at the turn-off edge against 107 fC for
   the schematic tile, tile-alone scratch deck at tt). The header's 15 pF cannot hold VDDA against
   it. A scratch deck of the header, two rows of four tiles and the bias fixture at tt, with a
   plus read after a row switch, reproduces the figure: 14.9 mV with the schematic tile, 39.8 mV
   with the extracted tile of commit ad3b6b9, 29.4 mV with its wiring halved and 24.2 mV with a
   third of it. The wiring that the switched nets need cannot shrink that far by routing. The same
   deck with 30 pF and 60 pF on VDDA in place of 15 pF gave 29.1 and 20.7 mV.

Fix
   The header is now 240 um wide with 45 pF of decoupling (commit 00f288c). The energy row allows
   it (14.7 pJ a bit at tt with the extracted tile, mismatch off, limit 25 pJ). With the tile of
   commit 28ec646 the row bench gave 25.0 mV at tt, 19.6 mV at slow and 32.5 mV at fast,
   mismatch off (signoff sim with the tile's layout key). The drop at fast is still over the
   limit, so this is not mended for the drawn tile. On the schematic tile the header's own bench
   gives 3.8 to 4.2 mV of DC drop (doc/blocks_periphery.rst).

Common-node loop margin with the tile's wiring
----------------------------------------------

What failed
   The loop bench judges the schematic cell (49.14 deg at tt). With each cell net's wiring from
   the extracted tile of commit ad3b6b9 added to the schematic cell as a capacitor to VSS, the
   same bench gave 15.9 deg at tt (scratch copy of the project, signoff sim of the loop bench).
   VC and VG carry 77 and 78 fF in that tile.

Cause
   VC and VG run from the tail switch and the level shift at the tile's ends to the followers and
   M1 at its centre. Each adds a pole near the 60 MHz crossover. With only VC's wiring added the
   scratch bench gave 26.5 deg, with only VG's 17.1 deg, with both -0.8 deg, and with only the
   inputs' 69.8 deg. The first drawn tile had even more on both nets.

Fix
   Not done. A free track on either side of VC and VG, with those tracks packed first, gave
   32.0 deg and the zero reads still decided in the tile-alone deck (0.84 V on cell B's output).
   Two free tracks gave 36.0 deg and 0.70 V. Moving the
   tail units, the tail switch, the level shift and the resets to the bottom row near the centre as
   well brought VC and VG to 12 to 19 fF and the estimate to 43.8 deg, but the inputs and outputs
   grew to 24 and 26 fF and cell B's output reached only 0.76 V in the same deck. With the local
   inverter moved too it gave 47.4 deg and the reads at 53 nA no longer decided. The loop needs
   VC, VG and T under about 12 fF each together with inputs and outputs no larger than now, or a
   cell whose compensation allows the wiring.

   The tile of commit cf0075e places the tail switch, the followers, the level shift, the resets
   of the common nodes and M1 in an NWell notch at the centre of the top row, so VC, VG and T
   carry 8.5 to 9.1, 6.4 to 7.8 and 9.0 fF (doc/layout.rst). The loop bench now adds each cell
   net's extracted wiring, the larger of the two cells, as a capacitor to VSS when the tile is
   listed with its layout and among the bench's cells (commit f672b65); signoff/desfuse.toml lists
   neither while the row runs the schematic tile. With the tile's layout key on commit 28ec646 it
   gave 52.52, 53.18 and 54.30 deg at tt, slow and fast (signoff sim of the loop bench). Two cell
   changes were tried on the schematic with 12 fF added to each of VC, VG and T and not kept. A
   MIM capacitor of 8 um by 8 um from VG to VC raised the margin from 27.3 to 46.8 deg at tt. A
   level-shift diode of 2 um by 0.25 um (a quarter of the gate on VG) raised the schematic margin
   to 60.5 deg but doubled the dead zone at tt from 20 to 41 nA (deadzone bench).

Tilted reads undecided beyond the band with mismatch
----------------------------------------------------

What failed
   The fresh-clone CI of commit e94f426 (M1 of 0.3 um by 0.3 um, source-only tilt path, 1.3 um
   input compensation) gave kept_wrong 1 at slow sample 1 and 2 at fast sample 1, and 0 in the
   other four row runs. Cell 5 at slow left its minus read undecided 30.6 nA beyond its DC
   threshold, and cells 1 and 4 at fast read 1 in plus reads that sat 51.5 and 61.0 nA on the 0
   side of it, so bits that the DC thresholds keep were masked.

Cause
   The read of a cell with mismatch does not start from a balanced state. A rerun of the read
   transient of fast sample 1 with the internal nodes saved (the run deck of that CI run, commit
   df45bfd) showed cell 1's input nodes 84 mV apart on the 1 side 20 ns into its plus read,
   coming back at 3 mV/ns and crossing only at 48 ns. Two things build that difference. The
   booster outputs G1 and G2 were reset to VDDA, so each regulated cascode stays fully on until
   its booster pulls G down, and the two boosters, driven by the rising drain voltage in weak
   inversion, release their inputs 2 to 3 ns apart. And while the input nodes charge from VSS the
   mirror currents and any injected or tilt current act at once, whereas the neuron devices draw
   their share only after the regulation has started, so the start-up leaves a difference that
   grows with the mirror-side part of a cell's offset and that the DC threshold never sees. The
   input nodes have no DC path that would remove it, so a read must integrate it away.

   A scratch deck of 16 cells with mismatch (seed 1), the bias block and the converter, nulled
   at DC and then read at the DC threshold plus 10 to 45 nA, read wrong at 45 nA in 4 of 16 cells
   at fast and 3 at slow. With the booster outputs reset to VSS it still read wrong at 45 nA at
   slow, and with the read held for 200 ns every cell decided correctly at 15 nA, so the
   difference is one of time. An ideal switch across the input nodes for the first 8 ns removed
   every wrong read at slow, and so did the transistor equalizer below (no wrong read at 10 to
   30 nA at slow and fast; one cell undecided up to 40 nA, whose follower pair splits 55 to 45 at
   balanced inputs).

Fix
   The booster outputs are reset to VSS, so no regulated cascode conducts before its booster
   has started, and a transmission gate shorts IN1 to IN2 while the cell is off and for about
   13 ns after ON at slow (10 ns at fast). Its release is timed in each cell by one tail unit
   (0.5 uA from the reference) discharging about 10 fF, and two inverters give it sharp gates.
   The equalizer costs integration time: the isolated dead zone went from 8 nA to 15 nA at slow
   and 20 nA at tt and fast (deadzone bench, commit 37363be), still under 0.5 I_lsb, and the
   phase margin at tt rose to 51.0 deg from the gate's capacitance (loop bench). The row bench
   then gave kept_wrong 0 in both mismatch samples at tt, slow and fast, and the injected
   mismatch-off runs, now with I_dz = 20 nA, kept no bit and decided all eight zero reads
   (signoff sim of the row bench with two samples, commit 89311c4 at tt and slow, e5352e9 at
   fast). With minimum-size devices charging the delay node when a row turns off, the header
   drop at fast rose to 26.9 and 27.8 mV in the two samples, so that precharge device is now
   1 um long; the mismatch-off run at fast then gave 21.3 mV, against 23.1 mV before the
   equalizer (commit 0221148). With the first inverter at minimum size, to drive the 12 fF of
   EQB wiring in the drawn tile, the row at fast gave kept_wrong 0 in both samples and a header
   drop of 20.8 and 21.8 mV (commit f1bc22a), but in the fresh-clone CI of commit f672a5d the
   read transient of slow sample 2 stopped with a time step too small at 738.8 ns, 12.8 ns into a
   read, where that inverter switches on the slow DLY edge. The first inverter is 1 um long again
   (commit 0e6c188). This is the second attempt on the function row; every row run with
   mismatch that finished on the equalized cell gave kept_wrong 0.

Equalizer held closed through the offset sample
-----------------------------------------------

What failed
   The first tile drawn for the cell with the input equalizer passed the offset row at 0.0003 at
   tt and slow while its transmission gates were still closed at the sample. Every equalizer
   device sat at the outer end of a segment, and in the extraction DLY carried 77 fF of wiring and
   EQS, EQ and EQB 73 to 81 fF each. At tt DLY crossed 0.6 V 38.5 ns after ON, and EQ had not
   fallen 50 ns after ON (``signoff sim signoff/desfuse_tile.toml offset`` at tt and slow on the
   script before commit 826662d, and a scratch copy of the bench's deck at zero tilt).

Cause
   Each of these nets serves one cell's shared devices, so the router gave it a track across the
   whole tile, and the release time is set by DLY's capacitance (xeqc, about 10 fF, discharged by
   0.5 uA from xeqs). With IN1 and IN2 shorted at the sample, the bench balances at its resolution
   whatever the layout, because it does not check that the equalizer has opened.

Fix
   The equalizer of each cell sits beside the PMOS stack of transmission gates, its NMOS in a
   notch of the NWell with a substrate tap of its own, and its nets get tracks above all others.
   DLY fell to 3.9 fF and EQB to 12.1 fF. A first version put DLY's track next to EQB's, which gave
   DLY 1.6 fF to its own inverter's output, and a free track between them brought the release at
   slow from 33.2 to 30.2 ns. The committed layout releases 30.8 ns after ON at tt and 32.8 ns at
   slow (next entry).

Equalizer released later than on the schematic
----------------------------------------------

What failed
   On the extracted tile of commit 826662d the equalizer releases (EQ at half supply) 30.8 ns
   after ON at tt and 32.8 ns at slow, against 16.5 ns and 15.6 ns for spice/desfuse_tile.spice.
   Both figures are from scratch copies of the offset bench's deck, second read at zero tilt. The
   offset bench samples 45 ns after ON, so the inputs integrate for about 13 ns after the release
   instead of about 29 ns.

Cause
   Wiring on the equalizer's nets. Removing the coupling capacitors of DLY from the extracted
   netlist brings the release at slow to 24.9 ns, those of EQB to 26.7 ns, and those of DLY, EQS,
   EQB and EQ together to 21.4 ns. The rest comes from the bias fixture of the bench, which holds
   VBN by a bare diode. The tail units kick VBN at turn-on, and xeqs, on VBN too, slows down. The
   move of the tail units to the bottom row took 88 fF of wiring off VBN, and the release at tt
   moved from 27.5 to 30.8 ns. With 1 pF added on VBN the schematic tile releases at 20.8 ns at tt
   and the extracted tile at 32.5 ns.

Fix
   Not mended yet. A few fF on DLY are hard to avoid beside a 10 fF timing capacitor, so the
   delay stage (xeqc or xeqs) needs sizing for the drawn wiring, after which ``make layout`` redraws
   the tile. The offset bench should also check that EQ has fallen before its sample.
   A minimum-size first inverter (commit f1bc22a) stalled a slow read transient (entry above), so
   EQB is still driven by the long one and the late release on the extraction stands.
   The three-inverter equalizer (commit fe376a7) leaves the long first inverter with one gate to
   drive, and on the tile of commit cf0075e (DLY 3.3 fF, EQN 1.9 fF) the gates release 22.6 ns
   after ON at tt, 22.0 ns at slow and 25.2 ns at fast, against 17.4, 16.4 and 19.6 ns for
   spice/desfuse_tile.spice (scratch copies of the offset bench's deck, second read at zero tilt).
   The offset bench now fails when cell A's EQ has not fallen 10 ns before its sample, and prints
   when it fell (commit aa24ebe). On the tile of commit cf0075e at tt it printed 22.4 to 22.9 ns
   after ON (signoff sim of the tile-alone offset bench on a scratch copy).

Merged router's tile over the wiring targets
--------------------------------------------

What failed
   The first tile with the router of commit ad3b6b9 and the three-inverter equalizer (commit
   9009272) was clean in DRC and LVS but carried 77 and 99 fF of wiring on VC of cells A and B, 57
   fF on VG, 30 and 37 fF on the inputs, 42 and 46 fF on PC, 5.5 fF on DLY and 5.0 fF on EQN
   (``signoff extract signoff/desfuse_tile.toml desfuse_tile`` and layout/wiring.py). The loop and
   the reads need VC, VG and T under about 12 fF, the inputs under 27 fF, PC under 25 fF and DLY
   and EQN under about 2 fF.

Cause
   The tail switch, the level shift and the resets of VC and VG sat in the top row's NMOS
   segments at the tile's ends, so VC and VG ran from there to the followers and M1 at the centre,
   and both cells' copies, widened to their mirror images, lay side by side across the whole tile
   (38.6 fF from VC of cell A to VC of cell B). Every one of the 101 nets had a channel track, so
   the channel held 53 tracks and every strap that crossed it was about 22 um long. The equalizer
   beside the transmission gates pushed the mirror pairs and the tilt switches 22 um outwards.

Fix
   Nets with every terminal in one row run over that row, the rails go to the tap strips, and the
   tail switch, the followers, the resets of VC and VG, the level shift and M1 sit in an NWell
   notch at the centre of the top row, with the equalizer at the row's outer end (commit c92cff2,
   doc/layout.rst). The channel fell to 35 tracks and the tile to 231.87 um by 27.40 um. VC
   carried 6.9 and 8.0 fF, VG 5.7 and 6.8 fF, T 10.7 fF, the inputs 20.3 and 20.2 fF and PC 15.0
   and 19.1 fF. In the run ``signoff run signoff/desfuse_tile.toml -j 2`` on that commit, DRC,
   LVS and extraction passed and the offset was 11.04 nA at tt, 11.04 nA at slow and 10.64 nA at
   fast (0.0323, 0.0295 and 0.0370 sigma).

Rail and level straps under the Metal rules
-------------------------------------------

What failed
   With the rails strapped to the tap strips, DRC found 62 Metal2 and 88 Metal4 endcaps short of
   their vias (M2.c1, M4.c1). With the nets over the rows, it found two Metal2 straps under the
   0.144 um2 least area (M2.d) (``signoff run signoff/desfuse_tile.toml --only drc,lvs`` on
   scratch versions of the script before commit c92cff2).

Cause
   The top row's rail straps started at the via's centre, and the bottom row's via stacks kept
   their Via3 at every VSS terminal, with no Metal4 over it once the strap left for the ptap strip.
   A level just above a terminal left its strap shorter than 0.72 um.

Fix
   Rail straps start 0.145 um past the via, each bottom VSS terminal keeps a 0.72 um Metal4 pad,
   and every strap to a level is at least 0.72 um long.

Free tracks beside the common-node nets in the channel
------------------------------------------------------

What failed
   With VC, VG, T and PC still in the channel, a free track on either side of each brought VC from
   19.2 and 20.4 fF to 16.7 and 17.6 fF and VG from 18.9 and 16.2 fF to 14.1 and 12.3 fF, still
   over 12 fF, while the channel grew from 32 to 44 tracks and the inputs from 16.7 and 18.5 fF to
   19.1 and 21.0 fF (scratch version of the script before commit c92cff2).

Cause
   VC and VG cross the channel from the common-node devices to the followers and M1, so most of
   their wiring is in straps that run beside the straps of the same devices' other terminals (VC
   beside VG, T and X1), not in the tracks. The free tracks also left gaps that the densest part of
   the channel could not fill, and every crossing strap grew with the channel.

Fix
   The followers and M1 moved into the top row's centre notch with the common-node devices, so VC,
   VG and X1 run over the row (commit c92cff2). The free tracks stay for VC, VG, T and PC, where
   they now cost no track.

Levels beside the channel and beside each other
-----------------------------------------------

What failed
   On scratch versions of the script after commit c92cff2, DLY carried 0.93 fF to TPB, L1 of cell
   A 55 fF (26 fF of it to EQB of cell B) and EQB of cell A 44 fF (34 fF of it to EQB of cell B).

Cause
   The top row's lowest level lay 0.75 um above the channel's last track, so DLY's level coupled to
   the track below it. The level-shift loads sat 60 um out, and L1 and both cells' EQB ran over the
   whole row on neighbouring levels.

Fix
   The lowest level is 1.2 um above the channel's last track, the level-shift loads sit beside
   their switch at the centre, and EQ and EQB of the two cells keep a free level or track between
   them (commit b231b16). L1 fell to 7.7 and 4.5 fF and EQB to 23 and 26 fF.

Offset from the other bit's boosters
------------------------------------

What failed
   The tile of commit c92cff2 balanced at 11.04 nA after either prior read at tt, where the tile of
   commit 826662d needed 2.2 to 6.3 nA (``signoff run signoff/desfuse_tile.toml -j 2``).

Cause
   Pair nets of the two bits lay on neighbouring tracks: 13.3 fF from G1 of cell A to G1 of cell B
   (and from G2 to G2), 2.3 fF from X1 to X1 and 2.0 fF from TD1 to TD1. In the bench cell B
   decides the same way in every read, and its boosters' swing reaches cell A's balance.

Fix
   A pair's nets keep a free track or level from the other bit's pairs (commit b231b16). G1 to G1
   of the other cell fell to 3.8 fF and X1 to X1 to 0.8 fF (commit cf0075e). The zero-tilt
   difference at the sample fell from -3.09 mV to -0.30 mV at tt (scratch copy of the offset
   bench's deck on a scratch version of the script that had this rule and the moves of the entry
   above, so the couplings are the likely cause and not a proven one). The tile of commit cf0075e
   balances at 0.68 nA at tt and at 0.29 and 0.49 nA at slow (``signoff run
   signoff/desfuse_tile.toml -j 2``).

Delay node over its target
--------------------------

What failed
   DLY carries 3.31 fF of wiring in each cell (commit cf0075e), against about 2 fF.

Cause
   Four of its five terminals are on 1 um long devices (xeqp, xeqc, xeqip, xeqin), which are
   2.4 um wide each, so its level is 12.4 um long even with the turned devices of doc/layout.rst.
   The level's fringe to the substrate is about 0.065 fF/um, and the Metal1, Metal2 and poly at its
   five terminals add about 1.2 fF. A gate strap at the contact of each long gate (0.27 fF less)
   and a gate neck of the contact's width (no change) were tried. Orders with two notches gave a
   9 um level on paper and 12 um as drawn, for 12.5 um more tile width.

Fix
   Not mended. DLY sets the release time with xeqc's 10 fF, so its 3.3 fF delay the release by
   about a third.

Planted routing fault not caught
--------------------------------

What failed
   The planted fault input_routed_longer (cell A's IN1 track 60 um longer towards the tile's left
   end) no longer fails the offset row. On the tile of commit cf0075e it moved the offset from
   0.68 to 4.79 nA at tt, from 0.49 to 4.98 nA at slow and from 2.05 to 15.53 nA at fast (0.0119,
   0.0114 and 0.0455 sigma, limit 0.1), so the faults check failed (``signoff run
   signoff/desfuse_tile.toml -j 2``, run folder build/signoff/desfuse_tile).

Cause
   IN1 gains 7.3 fF, 6.3 fF of it to VBN and VSS, because the router keeps the tilt nets, the
   equalizer's nets and the other bit's nets three tracks from an input track, the longer part
   included. The equalizer holds IN1 and IN2 together until 22 to 25 ns after ON, and by then their
   common level has settled, so a capacitance on one input alone moves the balance little. With an
   ideal 20 fF from IN1 of cell A to VSS the tile balanced at about 60 nA at fast, and with the same
   60 um drawn after routing, without the router's spacing, at 13.5 nA (scratch copies of the
   offset bench's deck on the extraction). The row catches about 10 fF or more of imbalance at
   fast, or a smaller one on a net that switches after the release.

Fix
   Not mended. The fault keeps its meaning, and on this tile it is not a slip that the offset row
   can see. A fault that the row catches needs a larger imbalance or one beside a switching net.

Header, bias and tilt converter
-------------------------------

These notes come from the block benches benches/blk_header.sp, blk_bias.sp and blk_tiltdac.sp,
run at tt, slow and fast on the first cut's blocks. The bias generator and the converter have
since been redesigned. Their present state is in the entries above and in the block notes.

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
that reason (ibn_ua 0.550, ibp_ua 1.064). The redesigned bias brings the sink unit to 6.6% high.

The first BIAS_OK comparator used an uncascoded PMOS copy. Its drain-induced gain made it five
times too strong at low current, and the threshold fell to 0.25 to 0.4 uA. A comparison against an
NMOS with its gate at VDDA failed as well, because that device was in its linear region at the trip
point. The copy is now cascoded like the cell mirror and compared with a mirrored current of its
own.

Between VDDA = 1.065 V and 0.944 V at slow, the cell mirror copy falls by 0.8%. About 0.5% comes
from the 3 uA copy that feeds the VBP reference, whose cascode has only 0.11 V at 0.944 V. This
takes most of the 1% that the headroom row allows. The redesigned reference moves by 0.22%.

The tilt converter does not meet 300 ns at slow. At code 1 the VTP diode carries 0.5 uA into
2.5 pF, a time constant of C nUt / I of about 270 ns, so reaching 1% takes more than 1 us whatever
the start-up does. Code 7 settles in 368 ns at slow, and at tt and fast it follows the overshoot of
VBN from the bias one-shot (726 and 838 ns). Meeting 300 ns at code 1 needs about four times the
diode current, or a converter that keeps its diode current constant and programs the number of
diode devices instead. The redesigned converter doubles its diode current below code 4.

The VTN diode at first gave a code-dependent error of 12% at tt, because the cell tilt sinks sit at
0.55 V of drain voltage and the diode at 0.2 to 0.3 V. An eleventh diode device centres the error,
and the worst code is now 8.6% off at tt.

BIAS_OK threshold above 1 uA at high supply and cold
----------------------------------------------------

What failed
   At ss, 1.32 V and -20 C (slow_cold_high in doc/crossings.rst) BIAS_OK rose only when IREF
   exceeded 1.065 uA, so a reference between 1 and 1.065 uA left KEY_ERR raised. At the same
   process and temperature with 1.08 V it rose at 0.575 uA (make crossings BLOCK=bias, commit
   576f439).

Cause
   The comparison current was a 0.15 um by 16 um PMOS with its gate at VSS, whose Vsg is VDDA. A
   scratch run of the bench's threshold sweep at ss, -20 C, wcs passives gave a threshold of
   0.575, 0.685, 0.805, 0.925 and 1.065 uA at VDDA = 1.065, 1.125, 1.185, 1.245 and 1.305 V, always
   2.3 times the current of that PMOS (248 to 459 nA). Process and passives moved the threshold
   far less than supply (0.575 to 0.585 uA at 1.08 V, 0.955 to 1.065 uA at 1.32 V).

Fix
   The detector no longer draws on VDDA. Two booster units source IREF/2 into DET against a 4 um by
   1 um sink whose gate is the pin and whose source sits on 210 kohm of rppd. The sink can take
   only about the log of IREF, so DET rises at a fixed product of IREF and the resistor. A pull-down
   gated by the pin holds DET low while the pin is open and lets go below 0.3 uA. The threshold is
   0.675, 0.675 and 0.755 uA at tt, slow and fast (signoff sim of benches/blk_bias.sp, commit
   0ec9628) and 0.675, 0.745, 0.835 and 0.615 uA at the four crossings (make crossings BLOCK=bias,
   commit 0ec9628). BIAS_OK now rises 23 to 36 ns after VDDA (bias_ok_ns), against 2 ns before,
   which the 400 ns wake budget absorbs. The block draws about the same at 1.08 V and 0.3 to
   0.5 uA less at 1.32 V.

   A sink of eight separate units, which matches the pin units exactly, makes the threshold
   proportional to absolute temperature over the resistor, and fast gave 1.67 times slow in scratch
   sweeps, against 1.12 with the wide device. The single wide device has a threshold 25 mV below the
   pin units' at slow, 12 mV at tt and none at fast in the kit's models, which cancels most of that
   spread. The compensation follows the process, not the temperature, so it holds for the corners as
   paired. Scratch sweeps at ss with 105 C and ff with -20 C, which no corner or crossing pairs,
   gave 0.80 and 0.56 uA.

BIAS_OK threshold spread by mismatch
------------------------------------

What failed
   With the kit's mismatch models, scratch runs of the bench's threshold sweep (20 fixed seeds at
   each corner, commit 0ec9628) spread the threshold with a sigma of 14% at tt (0.55 to 0.94 uA),
   15% at slow (0.53 to 0.95 uA) and 12% at fast (0.64 to 1.04 uA), so a few parts would keep
   BIAS_OK low at a reference just above 1 uA. The comparator of commit 576f439 gave 27% at tt
   (0.44 to 1.28 uA) in the same kind of run.

Cause
   The booster copy that sources DET varies by 7.4% because of the VBST chain itself (six NMOS
   feed units against the four pin units, and the six booster diode units). Eight booster units
   in place of two changed nothing. At the trip the sink's current follows about the 0.4 power of
   IREF, so the threshold moves 1.7 times as much as the copy. A cascoded cell mirror unit as the
   source gave 24%, and a sink twice or four times as wide gave 13% and 12%.

Fix
   Not mended. blk_bias.sp runs without mismatch, so no run judges it. Halving the spread needs a
   source with its own larger NMOS feed, about 1 uA more, and the block already draws 19.4 uA of
   its 20 uA at fast.

Mirror copy cascode squeezed at fast, hot and 1.08 V
----------------------------------------------------

What failed
   At ff, 1.08 V and 105 C (fast_hot_low) the cell mirror copy of blk_bias.sp, with its output at
   0.575 V, moves 2.58% as VDDA falls by 165 mV, against 0.92% at fast and 0.22% at slow. A scratch
   run of the same sweep puts the 1% change at a fall of 92 mV (VDDA 0.973 V), short of the
   100 mV of headroom that the specification asks at slow.

Cause
   The unit source-drain voltage grows with temperature: 329 mV at fast_hot_low and 359 mV at
   fast_passives_slow, against 220 mV at slow. VBPC is VDDA minus the Vsg of a PMOS diode in strong
   inversion, whose overdrive rises when hot while the weak-inversion cascode's Vsg falls. At
   VDDA = 1.065 V the copy's cascode already sits 28 mV below its saturation voltage, while the
   unit keeps 117 mV above its own.

Fix
   Not mended, and VBPC stays as it is. Besides the copy's cascode, the reference cascode xpc1 sits
   104 mV below its saturation voltage at this crossing, so the copy falls steadily from the first
   millivolt of the sweep (0.85% per 100 mV) rather than at a knee (scratch sweep of the bench's
   headroom case).

   One attempt put a 1 um by 1.3 um diode with less overdrive in series with 245 um of rppd (about
   127 kohm), which gave the copy's cascode 52 mV back here. hr_dev_pct fell to 2.12%, and the 1%
   point moved only to a 101 mV fall in the scratch sweep. It cost at slow: vsd_margin_mv 49.7
   instead of 59.4, kick_margin_mv 26.4 instead of 41.6, vbias_settle_ns 457 instead of 308 (signoff
   sim of blk_bias.sp) and a headroom of 324.4 instead of 326.1 mV (signoff sim of headroom.sp). At
   slow_passives_fast, where the resistor is 18% lower, vsd_margin_mv fell from 62.4 to 26.5 and
   kick_margin_mv from 44.6 to 5.2. All of these runs are of commit 0ec9628 with that change, which
   was not kept.

   A 0.3 um by 1.3 um diode with 81 um of rppd kept slow within 3 mV but moved the 1% point only to
   96 mV (scratch sweep). A diode at the cascode's length in weak inversion cannot set the level: at
   three times the cascode's density (0.25 um by 0.15 um) it leaves the unit 80 mV of source-drain
   voltage at slow, below its 177 mV saturation voltage.

   The headroom bench itself, run at this crossing with ``signoff sim signoff/desfuse.toml headroom
   --corner fast --at vdd=1.08``, stopped with a time step too small at 3.03 us, where its
   calibration injection starts, and gave no value (commit 2d9b50f). On commit 8436a17, with the
   final cell and header, the same command ran through and gave 147.90 mV, so the stack keeps the
   row's 100 mV at this crossing while the bias bench's copy misses its own 1% target.

Row threshold transient stopped at slow, cold and 1.32 V
--------------------------------------------------------

What failed
   In mismatch sample 2 at ss, 1.32 V, -20 C with wcs passives (slow_cold_high), the row bench's
   nulled transient stopped with a time step too small at 400.4 ns, 0.4 ns into the 1 ns turn-on
   of row 0. The run had no DC thresholds, so signoff voided it. Sample 1 there, and both samples
   and the mismatch-off run at the other crossings, ran through.

Cause
   The nulling loop (1 uA per mV into neuron 1 of every cell) is already on while the row turns
   on. Scratch runs of that sample's threshold transient alone showed it. With ``reltol=1e-4`` it
   stopped at the initial time point, with a 0.5 ns largest step at the same instant, and with a
   10 ns row edge at 403.9 ns, as the row line passed 0.5 V. With the loop off the power-up and
   the turn-on ran through. With the loop ramped in from 420 to 440 ns, after the row is on, the
   transient finished in 7 minutes, and the run's own reads judged against those thresholds give
   kept_wrong = 0 with 5 bits kept.

Fix
   Not mended yet. The bench can ramp the loop in after row 0 turns on, for example by multiplying
   the nulling sources by a ramp source from 420 to 440 ns, and keep ``vnull`` as the switch that
   the control block turns off before the read. The thresholds are sampled from 1195 ns on, so
   they must come out unchanged at tt, slow and fast before the bench is changed.

Array model stops on every cell file
------------------------------------

What failed
   The sequencer's testbenches loaded their cells through the array model's ``load_cells`` task,
   and the simulation stopped with "0 cells in tests/cases/seq_model.cells, expected 64" on a file
   of 64 lines.

Cause
   ``load_cells`` in ``model/desfuse_model.sv`` reads every line but never increments its count of
   loaded cells, so the final check fails on any file.

Fix
   ``load_cells`` now marks each cell it reads and stops on a missing, repeated or out-of-range
   cell (commit 6fb14f8), and the self-checking bench loads its cells through it.

Icarus passes an empty string out of a string conditional
----------------------------------------------------------

What failed
   With ``path = settled ? terms_path : late_terms_path`` in the sequencer's testbench, the model's
   ``$fopen`` warned that its file name "is not a valid string", the model stopped with "cannot
   open", and vvp reported "Net arg not a signal".

Cause
   Icarus 13 builds no valid string from a conditional operator whose two sides are string
   variables. A direct assignment of the same variable works.

Fix
   The testbench picks the path with if and else.

Flow's lvs target compares nothing
----------------------------------

What failed
   ``make lvs`` of the stock flow on the routed sequencer exited 0, but its result
   (6_lvs.lvsdb) holds only the line "LVS not supported on this platform". No layout was
   compared with the netlist.

Cause
   The ihp-sg13g2 platform of the flow leaves ``KLAYOUT_LVS_FILE`` unset, and the target then
   writes that line in place of running KLayout.

Fix
   flow/run.sh stops at ``finish``, after the final reports and the GDS, and the flow bench judges
   routing and timing only. The sequencer's LVS is not checked by this flow.

Masked fraction over its stretch bar
------------------------------------

What failed
   The model bench at tt masked 19.3% and 19.6% of the key bits at 1.2 V and 42.5 C (two samples,
   commit afa3625), against the stretch bar of 10%.

Cause
   A bit is kept only when its imbalance exceeds I_lsb + I_dz, 62 + 20 = 82 nA at tt. The fitted
   spread of the imbalance is sqrt(sigma_a^2 + sigma_b^2), about 334 nA, so the band is 0.25
   sigma wide on each side and a normal population leaves 19.4% inside it. The masked fraction
   is set by that ratio, not by the model.

Fix
   None yet. The kept error was 0 at tt, so the band has margin to give. With I_lsb halved in the
   terms of the first tt sample alone (Icarus, 2,000 instances, no ngspice run), the masked
   fraction fell to 12.2% and the kept error stayed 0. A smaller tilt step has to be checked
   against the unstable and function rows on transistors before it is taken.

Row transients stopped at the equalizer's release
-------------------------------------------------

What failed
   In a fresh-clone CI run of commit a8c42b3 the row bench's read transient stopped with a time
   step too small in tt mismatch sample 1 at 742.76 ns and in slow sample 1 at 646 ns, and the
   slow runs with mismatch off, of row and row_minus_first, stopped between 1.94 and 2.04 us, in
   the second key read. Those runs gave no figures and the spec check ended in an error.

Cause
   Both stops fell as a row's input equalizers let go. EQN, the output of the long first
   inverter, moves fastest there, and the time step collapsed while it crossed. A scratch copy
   of tt sample 1's read transient up to 800 ns stopped at the same instant. With EQN's load,
   the last inverter, doubled (0.6 um PMOS, 0.3 um NMOS) that copy ran through, and so did tt
   sample 1 in the row bench, but slow sample 1 still stopped at 645.968 ns. A copy of it that
   saved every node showed the EQN nodes of row 1 rising 0.19 V in the last 0.44 ns. The same
   copy with ``reltol=1e-4`` for the read failed its operating point instead, with
   ``method=trap`` it stopped at 1.892 us, and with 2 fF more on EQN it was still slower than
   every other variant when it was stopped.

Fix
   The last inverter of the equalizer keeps the doubled size, and the read transient runs with
   ``gmin=1e-10`` (the threshold run keeps the default 1e-12 S). The copy then ran through, and
   its figures agreed with a rerun at a 0.5 ns largest step after the stop (t_valid 765.30
   against 765.46 ns, energy 12.23 against 12.25 pJ per bit, the same bits). 1e-10 S leaks at
   most 0.1 nA a junction at 1 V, against I_dz of 16 to 19 nA.

Threshold run disturbed by the sequencer's reads
------------------------------------------------

What failed
   With mismatch off at slow the nulled thresholds of row 0 at plus and minus tilt came out as
   -56.081 and 56.132 nA, although the two tilt paths are matched.

Cause
   The threshold run forces PWR_ON, ROW_ON0, ROW_ON1, the tilt and TMAG_A, but EN still followed
   the read's timeline. The sequencer therefore woke again at 1.2 us and read on into rows 2 and
   3, whose column cells it drives directly, while row 0 was nulled at plus tilt.

Fix
   The threshold run holds EN low through 1 mohm (``rlow_en``) and opens ``ren``, and the read
   run restores both. The same run then gives -56.141 and 56.139 nA (``signoff sim
   signoff/desfuse.toml row_minus_first --corner slow --samples 0``).

Slow read transient stopped in the TMAG 7 reads
-----------------------------------------------

What failed
   With the doubled last inverter and ``gmin=1e-10`` the row bench at slow (two mismatch
   samples) stopped in sample 2 at 1.8925 us with a time step too small, while tt, fast, slow
   sample 1 and both runs with mismatch off went through.

Cause
   1.8925 us is 16 ns into the plus read of row 1 in the second key read, at TMAG 7, where row 1's
   equalizers let go. It is the same release that stopped the earlier runs, now in one sample
   only, with the read transient's largest step at 1 ns.

Fix
   The read transient's largest step is 0.5 ns. The slow run with two samples then went through
   (t_valid 765.52 ns at worst), and each of its runs took 15 to 18 minutes. Sample 1 gave the same
   bits and masks as on the 1 ns step, with t_valid 765.37 against 765.30 ns and 12.25 against 12.23
   pJ per bit. A rerun on a finer step only after a stop was tried too, but it doubles the stopped
   sample's time and leaves the stop in the log, so it was not kept.

Model keys biased toward ones
-----------------------------

What failed
   On the 2,000 keys of the model bench's tt sample 1 in a fresh-clone CI run of commit e776616
   (``make plots``), the NIST SP 800-22 tests of nistrng failed monobit, frequency within block,
   serial, approximate entropy, cumulative sums and random excursion, and the uniformity was
   52.08%. Bit position 0 kept a 1 in 31.58% of the instances and was masked in 23.1% of them,
   against 49.8 to 56.0% and 17.8 to 21.2% at the other positions. Over the run's twelve model
   samples inter_hd ranged from 48.48 to 49.81%.

Cause
   Two faults of the model, not of the array. mu(V, T) was the mean threshold of the bench's 50
   simulated cells, 16.75 nA at 1.2 V and 42.5 C in that sample. With a threshold sigma of about
   334 nA the mean of 50 cells is uncertain by about 47 nA, so mu was the sampling error of that
   population, and it shifted every drawn instance alike. The array's systematic offset is 0.0003
   sigma in the same run's offset row. Second, ``$dist_normal`` steps a linear congruential
   generator, and the instances were seeded with consecutive integers, so the first draw of each
   instance, A of position 0, was nearly the same in every instance.

Fix
   mu is now minus the threshold of the first group's deck with the kit's mismatch sections
   swapped for their nominal ones. For the schematic cell it is within 1e-8 nA of zero at every
   point, because the cell is symmetric. Each transistor cell's B takes the population's own mean
   offset. Each instance's seed is mixed by the 32-bit finaliser of MurmurHash3 before its draws,
   and the noise stream is seeded from the negated seed. A pytest case draws 400 instances from
   consecutive seeds and holds every position's share of ones within 40 to 60%. Before the mixing,
   position 0 gave 30.75%. ``signoff sim signoff/desfuse.toml model --corner tt --samples 2 -j 2``
   on commit 650dc86 gave in sample 1 (sample 2 was stopped by hand) kept_error 0%, agreement
   100%, inter_hd 50.00% and masked 19.42%. ``make plots`` on that sample gave a uniformity of
   49.98% and bit aliasing of 47.54 to 53.92%. Every eligible NIST test passed except random
   excursion (p 0.0035) and random excursion variant. The fresh-clone CI run of commit b4039d4,
   which holds the fix, gave the same figures in tt sample 1, and over its twelve model samples
   inter_hd 49.99 to 50.00% and masked 18.19 to 21.59%. The two random excursion tests of nistrng
   1.2.3 also fail on streams of numpy's PCG64 generator, because they do not follow SP 800-22
   ("Key metrics", section "Randomness tests"), so their failures say nothing of the keys.

Population deck over its time-out at tt sample 2
------------------------------------------------

What failed
   In the fresh-clone CI run of commit 50146da the unstable and model benches gave no value at
   tt sample 2. The first group's deck of that sample took 56 minutes in the unstable bench and
   had not finished after 60 minutes in the model bench, so both reached their time-out. Every
   other group of the run took a few minutes, and the fresh-clone CI run of commit b4039d4, with
   the same decks and seeds, had finished within the time-out.

Cause
   With the nulling loop closed, Newton's method fails at the operating point and at the first
   point of each supply in the grid sweep, and ngspice then tries its dynamic gmin stepping
   first. With that group's mismatch it crept through very small steps. Alone on an idle core
   the operating point took 6 to 13 minutes, and the sweep had not finished 15 minutes later,
   when it was stopped. The run's length then depended on how loaded the machine was.

Fix
   A first fix skipped gmin stepping (gminsteps 0). That group then ran in 17 s, but at fast
   sample 2 the sweep stopped at 1.2 V when source stepping and the transient operating point
   both failed, and the bench stopped with an error. The population deck now uses SPICE3's fixed
   gmin ladder of 10 steps, which gives up quickly at every such point, and source stepping then
   converges. The 60 group decks of the three corners' four samples, and the model bench's
   tilt-step and mismatch-free decks of the eleven samples that CI run reached, each ran in 15 to
   29 s (at most eight at a time). Every threshold came within 0.25 nA of the same deck under the
   default stepping (in that CI run, or run alone for the three groups of tt sample 2 that it had
   not reached), and no sign changed. At slow the mismatch-free deck reaches one sweep point
   through the transient operating point, with the same thresholds. The fresh-clone CI run of
   commit 254b892 then ended with exit 0 after 4102 s, every figure unchanged.
