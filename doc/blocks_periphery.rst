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
``ngspice -b``. ``blk_bias.sp`` also needs ``spice/desfuse_cell.spice`` for its kick case. One
run on one thread takes about 35 s for ``blk_header.sp``, 105 to 120 s for ``blk_bias.sp`` and
47 to 63 s for ``blk_tiltdac.sp``. The tables of the bias generator and the converter come from one
such run of each bench at each corner with the blocks as they are now committed. The header's
table comes from signoff sim of ``blk_header.sp`` at each corner on the 240 um, 45 pF header.

The corners are tt (27 C, 1.2 V), slow (ss, wcs resistors, -20 C, 1.08 V) and fast (ff, bcs
resistors, 105 C, 1.32 V).

desfuse_header
--------------

The header is twelve PMOS devices of 20 um by 0.5 um from VDD to VDDA. Their common gate is driven
from PWR_ON by a kit ``sg13g2_inv_1`` on VDD, so the switch conducts while PWR_ON is high. A length
of 0.5 um gives the best ratio of on-current at slow to off-current at fast among the swept lengths
(3.8 uA/um at 36 mV and 0.98 V against 0.56 nA/um at 1.32 V and 105 C). With 240 um the DC drop is
about 4 mV, which leaves the 30 mV budget to the dynamic part of the drop and the headroom budget at
VDD = 0.98 V.

VDDA is decoupled by 36 NMOS capacitors of 20 um by 5 um (45 pF at 12.7 fF/um2). The drawn tiles
carry about three times the switched charge of the schematic cells, and a row turning off takes
about 1.4 pC back from VDDA within 2 ns. With 120 um and 15 pF the extracted row left a 40 to 50 mV
dip (doc/design_notes.rst, "Header drop with the extracted tile"). The larger decap adds about 5 pJ a
bit to the wake-up energy at tt. The gate inverter also drives sixteen column pull-ups (PMOS 0.5 um
by 2 um on VDD) and seventeen clamps (NMOS 0.3 um by 0.13 um). While PWR_ON is low the pull-ups are
off and the clamps hold COLP[7:0], COLN[7:0] and BIAS_OK at VSS.

.. list-table:: desfuse_header, ``benches/blk_header.sp``, signoff sim at each corner, 240 um and 45 pF
   :header-rows: 1

   * - Figure
     - Meaning
     - tt
     - slow
     - fast
   * - drop_mv
     - DC drop at 110 uA
     - 3.8
     - 4.0
     - 4.2
   * - drop_low_mv
     - DC drop at 110 uA, VDD 0.1 V below the corner
     - 4.2
     - 4.7
     - 4.3
   * - drop_peak_mv
     - 100 uA plus 200 fC in 2 ns, peak
     - 5.7
     - 6.0
     - 6.1
   * - wake_ns
     - PWR_ON to VDDA within 10 mV of final, 100 uA load
     - 13.5
     - 15.9
     - 13.0
   * - leak_na
     - header current into VDDA, PWR_ON low
     - 0.60
     - 0.04
     - 74
   * - i_vdd_na
     - VDD current of the block, PWR_ON low
     - 0.74
     - 0.05
     - 80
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
1 um) under a cascode whose gate is VCI. VCI is 0.5 uA through 260 kohm of rppd plus a device at
the cascode density, so the unit drains sit at 0.15 to 0.19 V at every corner. The input cascode
runs at 1.3 uA/um against 2 uA/um for the copies, which keeps the input and copy drains together at
fast, where the pin is only 0.21 V. While VDDA is off, a 0.15 um by 4 um device clamps the pin to
VCI, so the pin never rises to the host's compliance.

The VBP reference is three cell mirror units (0.2 um by 0.2 um) under three cell cascodes (0.5 um
by 0.15 um) on VBPC, fed with 3 uA. The diode connection passes a 0.5 um by 0.13 um PMOS with its
gate at VSS. At slow it drops about 0.23 V, and more as VDDA falls, so the reference cascode sees
about the same voltage as a cell cascode whose neuron input is at 0.575 V. The cell copy then moves
only 0.2% when VDDA falls from 1.065 V to 0.90 V. VBPC is VDDA minus the source-gate voltage of a
0.2 um by 1.3 um PMOS diode at 1.5 uA. That voltage follows the PMOS threshold, so the cell mirror
unit keeps 59 to 148 mV above its saturation voltage at every corner. A 3 uA copy feeds six cell
booster units as the VBST diode. VBN is made by a second composite of ten cell sink units under a
cascode on VBNC, fed with 5 uA from VBP copies. VBNC is a replica of the cell cascode on 26 kohm of
rppd and 14 kohm of rhigh, whose falling resistance puts the cell unit drains at 0.15 V when hot.

VBPC has 1.2 pF and VBP 0.3 pF of PMOS capacitance to VDDA, so both lines follow VDDA. When a row of
8 cells turns on, its 16 cascode gates put 13.5 fC into VBPC. The line then rises by at most 13 mV
and returns within 2 mV in 230 to 460 ns. If you change the cell's cascode or its gate switches,
rerun the kick case of the bench.

The array gates couple VBP and VBST up to VDDA when the header turns on, and the host needs about
100 ns to charge its own 0.5 pF. A one-shot of about 25 ns after VDDA rises therefore pushes the
pin, VBN and VBNC up and pulls VBPC down. It is timed by a long PMOS charging a MOS capacitor and is
switched off by an inverter pair. It sets no operating point of its own.

BIAS_OK compares two copies of the booster unit, IREF/2 in all, with a 4 um by 1 um NMOS whose gate
is the pin and whose source sits on 210 kohm of rppd. Undegenerated, that sink would take 2 IREF,
but the resistor limits it to about the log of IREF, so DET rises once IREF/2 times the resistor
outgrows the log of the density ratio. The trip point does not depend on VDDA, and it is 0.61 to
0.84 uA over the corners and crossings. The log term alone grows with temperature, but the wide
sink's threshold sits 25 mV below the pin units' at ss, which raises the trip at the cold corners. A
PMOS of 0.15 um by 64 um with its gate at VSS pulls NOREF up against a sink unit on the pin, so
NOREF holds DET low only while IREF is below about 0.3 uA and costs the trip nothing. Two inverters
on VDDA restore the level. BIAS_OK rises 23 to 36 ns after VDDA, and with IREF open it stays low.

The bench loads the bias nets with the gate capacitance of 64 cells with ON low, lumped into wide
devices of the same gate length. Its kick case runs 8 instances of ``desfuse_cell`` with ON driven
through 1 kohm with 1 ns edges, 50 ns on and 50 ns off, so the deck needs ``desfuse_cell.spice`` as
well, and one run takes about 2 minutes. The host reference starts 100 ns before VDDA rises, the
longest synchroniser delay between EN and PWR_ON.

.. list-table:: desfuse_bias, ``benches/blk_bias.sp``, signoff sim at each corner, commit 0ec9628
   :header-rows: 1

   * - Figure
     - Meaning
     - tt
     - slow
     - fast
   * - settle_ns
     - VDDA at 0.5 V to cell unit, mirror and booster currents within 0.5%
     - 257
     - 231
     - 343
   * - vbias_settle_ns
     - same for the VBNC and VBPC voltages within 0.5%
     - 601
     - 308
     - 759
   * - i_bias_ua
     - VDDA current, settled
     - 18.4
     - 17.9
     - 19.4
   * - vbp
     - VBP (V)
     - 0.632
     - 0.427
     - 0.874
   * - ibn_ua
     - cell sink unit under the cell cascode, drain at 0.6 V
     - 0.496
     - 0.487
     - 0.533
   * - ibp_ua
     - cell mirror and cascode, output at 0.6 V
     - 0.983
     - 0.971
     - 1.024
   * - ibst_ua
     - cell booster unit, drain 0.4 V below VDDA
     - 0.488
     - 0.479
     - 0.509
   * - vx_mv
     - cell sink unit drain
     - 168
     - 192
     - 147
   * - vsd_mv
     - cell mirror unit source-drain voltage
     - 282
     - 220
     - 362
   * - vsd_margin_mv
     - the same above the unit's saturation voltage
     - 99
     - 59
     - 148
   * - hr_dev_pct
     - change of the mirror copy at 0.575 V as VDDA falls by 165 mV
     - 0.76
     - 0.22
     - 0.92
   * - iref_threshold_ua
     - IREF at which BIAS_OK rises
     - 0.675
     - 0.675
     - 0.755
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
   * - bias_ok_ns
     - VDDA at 0.5 V to BIAS_OK at half of VDDA
     - 26.0
     - 34.7
     - 23.0
   * - kick_vbpc_mv
     - largest VBPC excursion in the first 40 ns after 8 cells switch on
     - 10.2
     - 11.0
     - 12.9
   * - kick_vbp_mv
     - same for VBP
     - 2.8
     - 2.8
     - 2.9
   * - kick_margin_mv
     - cell mirror above its saturation voltage, 10 to 50 ns into the read
     - 85
     - 42
     - 112
   * - kick_end_mv
     - VBPC left at the end of the 50 ns read
     - 6.7
     - 7.3
     - 8.8

The 300 ns settling limit applies at slow. At fast a cell sink unit is still 6.6% high because the
cascode of the VBN composite works in its linear region (VBN is 0.21 V there). The BIAS_OK
threshold also depends on mismatch, with a sigma of 12 to 15% in scratch runs of the threshold
sweep with the kit's mismatch models (design notes).

desfuse_tiltdac
---------------

The converter copies whole cell sink units on VBN. TMAG_A0, TMAG_A1 and TMAG_A2 switch one, two and
four units, so code k draws k units. Each bit has its own self-cascode on VBN with W/L 8 per unit,
which puts the unit drains near 0.1 V and gives 0.93 of a cell unit at every corner. The current
flows into a diode of eight cell tilt-source legs on VTP, each leg a PMOS switch and a 0.3 um by
2 um device like the cell's, so each cell tilt source carries k x 60 nA at tt.

Both tilts use the cell's PMOS sources (plus into neuron 1, minus into neuron 2), so VTP is the
converter's only output. While TMAG_A2 is low, every branch and diode is doubled, so codes 1 to 3
settle about as fast as code 4. A one-shot of about 25 ns after VDDA rises pulls VTP down, because
the gates of the 128 cell sources couple it up to VDDA at power-up.

The bench runs one converter with the real bias generator. It loads VTP with the gates of the 128
tilt sources plus 150 fF of wiring, and it measures one cell tilt source with its drain switch at
0.55 V. It wakes the converter once at each code from 1 to 7. You can compare the currents with
i_unit_na, the current of a cell sink unit in the same run, because the converter follows VBN's
absolute error. The figures below are from signoff sim of the bench at each corner on the
source-only converter (the commit that made minus tilt a second source).

.. list-table:: desfuse_tiltdac, ``benches/blk_tiltdac.sp``
   :header-rows: 1

   * - Figure
     - Meaning
     - tt
     - slow
     - fast
   * - i_tilt_src_1_na
     - cell tilt source at code 1
     - 58.7
     - 56.2
     - 66.3
   * - i_tilt_src_2_na
     - same at code 2
     - 120.2
     - 115.0
     - 134.1
   * - i_tilt_src_4_na
     - same at code 4
     - 245.8
     - 235.5
     - 273.0
   * - i_tilt_src_7_na
     - same at code 7
     - 426.8
     - 410.5
     - 471.7
   * - settle_code1_ns, settle_code7_ns
     - VDDA at 0.5 V to the current within 2%, code 1 and 7
     - 392, 350
     - 275, 214
     - 465, 425
   * - settle_max_ns
     - worst of codes 1 to 7
     - 392
     - 275
     - 465
   * - i_vdda_1_ua, i_vdda_7_ua
     - converter VDDA current, settled, code 1 and 7
     - 0.93, 3.33
     - 0.89, 3.19
     - 1.07, 3.72
   * - i_unit_na
     - cell sink unit under the cell cascode
     - 498
     - 482
     - 545
   * - lin_err_pct
     - worst deviation from k x 60 nA
     - 2.4
     - 6.4
     - 13.8
   * - dac_err_pct
     - worst deviation from k x 60 nA x i_unit_na / 500 nA
     - 2.9
     - 2.8
     - 4.4
   * - monotonic
     - 1 when the current rises with every code
     - 1
     - 1
     - 1

The 450 ns settling limit applies at slow, where the first tilted read comes about 450 ns after
VDDA rises. At tt and fast the bias one-shot overshoots VBN more and the converter follows it. At
fast the absolute tilt is high because a cell unit carries 545 nA there. At fast the converter
draws 3.7 uA at code 7.

Corner crossings
----------------

Each bench was also run once at ff, 105 C and 1.08 V, at ss with bcs resistors, and at ff with wcs
resistors, with the first-cut bias generator and converter. The present blocks' runs at the four
crossings are in doc/crossings.rst (``make crossings``). The header meets every limit at all three (drop_peak_mv 14.2 at ff and 1.08 V,
col_rise_ns 13.0). The BIAS_OK threshold is 0.55 uA at ff and 1.08 V, close to its lower limit.
The resistor-set voltages move with the resistor corner: at ss with bcs resistors vsd_mv is 127 and
vx_mv is 141, and at ff with wcs resistors vsd_mv is 240 and vx_mv is 201.
