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
