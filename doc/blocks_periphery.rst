Periphery blocks
================

Three leaf blocks serve the array: the header that gates VDDA, the bias generator that turns the
host's reference current into the cell biases, and the tilt converter. They are hand-written
subcircuits in ``spice/desfuse_header.spice``, ``spice/desfuse_bias.spice`` and
``spice/desfuse_tiltdac.spice``, and each has a plain ngspice testbench in ``benches/``. Every figure
on this page is a schematic figure from ngspice 45 with the kit's sg13_lv devices.

Running the benches
-------------------

The decks take the models, the temperature and ``vdd`` from the sign-off tool, so they contain no
``.lib``, ``.temp`` or ``.param vdd`` line. For a run of your own, put these lines after the title of
a copy of the deck, together with an ``.include`` of each block file that the deck instantiates:

.. code-block:: spice

   .lib cornerMOSlv.lib mos_ss
   .lib cornerRES.lib res_wcs
   .temp -20
   .param vdd=1.08

``blk_header.sp`` also needs the kit's standard-cell netlist
(``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice``) for the gate driver.
Copy the kit's ``.spiceinit`` next to the deck and set ``PDK=ihp-sg13g2`` before you call
``ngspice -b``. One run on one thread takes about 35 s for ``blk_header.sp``, 15 s for
``blk_bias.sp`` and 25 to 90 s for ``blk_tiltdac.sp``.

The corners are tt (27 C, 1.2 V), slow (ss, wcs resistors, -20 C, 1.08 V) and fast (ff, bcs
resistors, 105 C, 1.32 V).

desfuse_header
--------------

The header is six PMOS devices of 20 um by 0.5 um from VDD to VDDA. Their common gate is driven
from PWR_ON by a kit ``sg13g2_inv_1`` on VDD, so the switch conducts while PWR_ON is high. A length
of 0.5 um gives the best ratio of on-current at slow to off-current at fast among the swept lengths
(3.8 uA/um at 36 mV and 0.98 V against 0.56 nA/um at 1.32 V and 105 C). With 120 um the switch is
about three times wider than the 30 mV drop needs, which leaves room for the dynamic part of the
drop and for the headroom budget at VDD = 0.98 V.

VDDA is decoupled by twelve NMOS capacitors of 20 um by 5 um (15 pF at 12.7 fF/um2). When a row of
eight cells turns on it takes about 200 fC in 2 ns, and the decap holds the peak at 5 to 6 mV above
the DC drop. The gate inverter also drives sixteen column pull-ups (PMOS 0.5 um by 2 um on VDD) and
seventeen clamps (NMOS 0.3 um by 0.13 um). While PWR_ON is low the pull-ups are off and the clamps
hold COLP[7:0], COLN[7:0] and BIAS_OK at VSS.

.. list-table:: desfuse_header, ``benches/blk_header.sp``
   :header-rows: 1

   * - Figure
     - Meaning
     - tt
     - slow
     - fast
   * - drop_mv
     - DC drop at 110 uA
     - 7.5
     - 8.0
     - 7.7
   * - drop_low_mv
     - DC drop at 110 uA, VDD 0.1 V below the corner
     - 8.3
     - 9.4
     - 8.1
   * - drop_peak_mv
     - 100 uA plus 200 fC in 2 ns, peak
     - 12.2
     - 13.0
     - 12.3
   * - wake_ns
     - PWR_ON to VDDA within 10 mV of final, 100 uA load
     - 8.5
     - 9.9
     - 8.3
   * - leak_na
     - header current into VDDA, PWR_ON low
     - 0.30
     - 0.02
     - 37
   * - i_vdd_na
     - VDD current of the block, PWR_ON low
     - 0.44
     - 0.03
     - 43
   * - pullup_ua_min, pullup_ua_max
     - pull-up current into a column at 0 V
     - 8.3
     - 6.2
     - 10.0
   * - col_low_mv
     - column held by one restore pull-down
     - 11.7
     - 10.7
     - 14.6
   * - col_rise_ns
     - 60 fF column, release to 90% of VDD
     - 10.7
     - 12.1
     - 10.5
   * - bias_ok_off_mv
     - BIAS_OK against a 10 Mohm pull-up, PWR_ON low
     - 0.29
     - 0.34
     - 0.32

desfuse_bias
------------

The host sources 2 uA into IREF, which is a composite NMOS diode: four cell sink units (0.5 um by
1 um) under a cascode whose gate is VCI. VCI comes from a small replica stack fed through an
auxiliary PMOS mirror, and it only needs to keep the cascodes saturated. All precise copies of IREF
use the same units and cascode density under the same VCI, so their unit drains follow the drain
of the input diode at every corner. While VDDA is off, a 0.15 um by 4 um device clamps the pin to
VCI, so the pin never rises to the host's compliance.

Two cascoded copies feed the references. A 3 uA copy sinks from the wide-swing PMOS reference,
three cell mirror units (1 um by 1 um) under three cell cascodes (1 um by 0.3 um) on VBPC, with
the diode connection at the cascode drain. The cell copies 1 uA with its own mirror at the same
source-drain voltage. A 3 uA copy feeds six cell booster units as the VBST diode. VBN is made by a
second composite of ten cell sink units under a cascode on VBNC, fed with 5 uA from VBP copies.
It drives the 3.8 pF of 64 cells at a gm of about 100 uS.

VBPC is set by a replica cascode in series with a 164 kohm rppd resistor from VDDA, so the cell
mirror unit sees 0.16 to 0.20 V of source-drain voltage. VBNC is a replica of the cell cascode on
26 kohm of rppd and 14 kohm of rhigh. The rhigh part falls with temperature, and it puts the cell
unit drains at 0.15 V when hot, where VBN itself is only about 0.21 V.

The array gates couple VBP and VBST up to VDDA when the header turns on, and the host needs about
100 ns to charge its own 0.5 pF. A one-shot of about 25 ns after VDDA rises therefore pushes the
pin, VBN and VBNC up. It is timed by a long PMOS charging a MOS capacitor and is switched off by an
inverter pair. It sets no operating point of its own.

BIAS_OK compares half of IREF, a cascoded copy of the cell mirror, with the current of a PMOS of
its own (0.15 um by 16 um with its gate at VSS), mirrored through an NMOS diode. That current
varies with VDDA, process and temperature by a factor of 1.6, which fits inside the required window
of 0.5 to 1 uA. Two inverters on VDDA restore the level. With IREF open every copy is off and
BIAS_OK stays low.

The bench loads the bias nets with the gate capacitance of 64 cells with ON low, lumped into wide
devices of the same gate length. The lumping was checked against 64 instances of
``desfuse_cell`` in an AC run at slow (VBN 3.76 pF, VBNC 0.76 pF, VBP 1.41 pF, VBST 1.33 pF and
VBPC 34 fF for the cells, against 3.77, 0.77, 1.43, 1.37 pF and 34 fF in the bench). The host
reference starts 100 ns before VDDA rises, the longest synchroniser delay between EN and PWR_ON.

.. list-table:: desfuse_bias, ``benches/blk_bias.sp``
   :header-rows: 1

   * - Figure
     - Meaning
     - tt
     - slow
     - fast
   * - settle_ns
     - VDDA at 0.5 V to cell unit, mirror and booster currents within 0.5%
     - 339
     - 279
     - 403
   * - vbias_settle_ns
     - same for the VBNC and VBPC voltages within 0.5%
     - 359
     - 332
     - 383
   * - i_bias_ua
     - VDDA current, settled
     - 18.4
     - 17.6
     - 20.0
   * - vbp
     - VBP (V)
     - 0.694
     - 0.512
     - 0.898
   * - ibn_ua
     - cell sink unit under the cell cascode, drain at 0.6 V
     - 0.502
     - 0.493
     - 0.550
   * - ibp_ua
     - cell mirror and cascode, output at 0.6 V
     - 1.000
     - 0.987
     - 1.064
   * - ibst_ua
     - cell booster unit, drain 0.4 V below VDDA
     - 0.496
     - 0.487
     - 0.531
   * - vx_mv
     - cell sink unit drain
     - 170
     - 196
     - 152
   * - vsd_mv
     - cell mirror unit source-drain voltage
     - 173
     - 156
     - 199
   * - iref_threshold_ua
     - IREF at which BIAS_OK rises
     - 0.80
     - 0.56
     - 0.90
   * - bias_ok_on
     - BIAS_OK at IREF = 2 uA
     - 1
     - 1
     - 1
   * - bias_ok_open
     - BIAS_OK with IREF open
     - 0
     - 0
     - 0

desfuse_tiltdac
---------------

The converter switches one, two and four cell sink units on VBN with TMAG_A0, TMAG_A1 and
TMAG_A2, so code k draws k x 0.5 uA. Each bit has its own cascode at the cell cascode density, and
their common gate VCD comes from a strong-inversion diode (0.15 um by 4 um), which puts the unit
drains near those of the cell's own VBN units at tt. The current flows into a diode of ten cell
tilt sources (0.5 um by 4 um) on VTP, so each cell's tilt source carries k x 50 nA. Ten copies of
that diode feed eleven cell tilt sinks on VTN. The eleventh device offsets the drain-induced gain of
the cell sinks, whose drains sit at the neuron input (about 0.55 V, the level used in the bench)
while the diode sits at its own Vgs. A one-shot like the bias generator's pulls VTP down and VTN up
for about 25 ns after VDDA rises.

The bench runs the converter with the real bias generator. It steps a converter through codes 1
to 7 at DC, and it runs codes 1 and 7 from wake-up with the gates of 128 tilt sources and 128 tilt
sinks on VTP and VTN.

.. list-table:: desfuse_tiltdac, ``benches/blk_tiltdac.sp``
   :header-rows: 1

   * - Figure
     - Meaning
     - tt
     - slow
     - fast
   * - i_tilt_src_1_na
     - cell tilt source at code 1
     - 50.8
     - 47.0
     - 61.0
   * - i_tilt_snk_1_na
     - cell tilt sink at code 1
     - 54.3
     - 48.7
     - 68.0
   * - i_tilt_src_7_na
     - cell tilt source at code 7
     - 351
     - 328
     - 410
   * - i_tilt_snk_7_na
     - cell tilt sink at code 7
     - 341
     - 314
     - 401
   * - lin_err_pct
     - worst deviation from k x 50 nA over codes 1 to 7
     - 8.6
     - 10.2
     - 35.8
   * - monotonic
     - 1 when both currents rise with every code
     - 1
     - 1
     - 1
   * - settle_code7_ns
     - VDDA at 0.5 V to both currents within 1%, code 7
     - 726
     - 368
     - 838
   * - settle_code1_ns
     - same at code 1
     - 1704
     - 1121
     - 1830

The linearity limit applies at tt only. At the other corners the converter stays monotonic, and
the absolute tilt follows VBN and the drain-induced gain of the tilt devices.

Corner crossings
----------------

Each bench was also run once at ff, 105 C and 1.08 V, at ss with bcs resistors, and at ff with wcs
resistors. The header meets every limit at all three (drop_peak_mv 14.2 at ff and 1.08 V,
col_rise_ns 13.0). The BIAS_OK threshold is 0.55 uA at ff and 1.08 V, close to its lower limit.
The resistor-set voltages move with the resistor corner: at ss with bcs resistors vsd_mv is 127 and
vx_mv is 141, and at ff with wcs resistors vsd_mv is 240 and vx_mv is 201.
