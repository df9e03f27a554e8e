desfuse row 0 read path with co-simulated sequencer

.include $ROOT/spice/desfuse_tile.spice
.include $ROOT/spice/desfuse_row.spice
.include $ROOT/benches/seq_cosim.inc

* supply through package resistance
vsup vdd_pkg 0 {vdd}
rpkg vdd_pkg VDD 0.5
vhalf HALF 0 {vdd/2}

* host pins through 1 kohm with 1 ns edges; EN falls at 1.0 us and returns with TMAG = 7
vclk clk_src 0 pulse(0 {vdd} 25n 1n 1n 24n 50n)
rclk clk_src CLK 1k
cclk CLK 0 20f
vrst rst_src 0 pwl(0 0 20n 0 21n {vdd})
rrst rst_src RST_N 1k
ven en_src 0 pwl(0 0 60n 0 61n {vdd} 1000n {vdd} 1001n 0 1200n 0 1201n {vdd})
ren en_src EN 1k
cen EN 0 20f
vtm2 tm2_src 0 pwl(0 0 1050n 0 1051n {vdd})
vtm1 tm1_src 0 pwl(0 0 1050n 0 1051n {vdd})
vtm0 tm0_src 0 {vdd}
rtm2 tm2_src TMAG2 1k
rtm1 tm1_src TMAG1 1k
rtm0 tm0_src TMAG0 1k

* host reference, 2 uA with 10 Mohm and 0.5 pF, present while EN is high; the threshold run
* sources it as soon as the forced controls ramp up instead
vhost_reference host_reference 0 pwl(0 0 60n 0 70n 1 1000n 1 1010n 0 1200n 0 1210n 1)
biref_host 0 IREF i=2u*(v(host_reference)*(1-v(reference_on)) + v(power_ramp)*v(reference_on))
rref IREF 0 10meg
cref IREF 0 0.5p

* sequencer
xseq VDD 0 CLK RST_N EN TMAG2 TMAG1 TMAG0 BIAS_OK
+ COLP7 COLP6 COLP5 COLP4 COLP3 COLP2 COLP1 COLP0
+ COLN7 COLN6 COLN5 COLN4 COLN3 COLN2 COLN1 COLN0
+ PWR_ON_Q ROW_ON7 ROW_ON6 ROW_ON5 ROW_ON4 ROW_ON3 ROW_ON2 ROW_ON1_Q ROW_ON0_Q TP_Q TN_Q TMAG_A2_Q TMAG_A1_Q TMAG_A0_Q
+ ROW_VALID ROW_ADDR2 ROW_ADDR1 ROW_ADDR0
+ ROW_DATA7 ROW_DATA6 ROW_DATA5 ROW_DATA4 ROW_DATA3 ROW_DATA2 ROW_DATA1 ROW_DATA0
+ ROW_MASK7 ROW_MASK6 ROW_MASK5 ROW_MASK4 ROW_MASK3 ROW_MASK2 ROW_MASK1 ROW_MASK0
+ KEY_VALID KEY_ERR desfuse_seq_drv vdd={vdd}

* forcing for the threshold run; the links are 1 mohm and the forces open in the read
* The forced-high controls ramp up over 100 ns with power_ramp, so that the run starts from a
* macro that is off, whose operating point converges, and powers up in the transient. Row 0
* turns on later with a 1 ns edge, as in a read. Faster power ramps, and a row that ramped on
* with them, stopped at slow with a time step too small.
vpower_ramp power_ramp 0 pwl(0 0 20n 0 120n 1)
vrow_ramp row_ramp 0 pwl(0 0 400n 0 401n 1)
vreference_on reference_on 0 dc 0
bhigh_force HIGH_F 0 v=v(power_ramp)*v(vdd_pkg)
brow_force ROW_F 0 v=v(row_ramp)*v(vdd_pkg)
rlink_pwr_on PWR_ON_Q PWR_ON 1m
rforce_pwr_on HIGH_F PWR_ON 1e12
rlink_row_on0 ROW_ON0_Q ROW_ON0 1m
rforce_row_on0 ROW_F ROW_ON0 1e12
rlink_row_on1 ROW_ON1_Q ROW_ON1 1m
rlow_row_on1 ROW_ON1 0 1e12
rlink_tmag_a2 TMAG_A2_Q TMAG_A2 1m
rlow_tmag_a2 TMAG_A2 0 1e12
rlink_tmag_a1 TMAG_A1_Q TMAG_A1 1m
rlow_tmag_a1 TMAG_A1 0 1e12
rlink_tmag_a0 TMAG_A0_Q TMAG_A0 1m
rforce_tmag_a0 HIGH_F TMAG_A0 1e12

* EN held low through the threshold run
* Otherwise the sequencer wakes again and reads rows 2 and 3, whose column cells it drives, while
* row 0 is nulled at plus tilt, and the plus thresholds move.
rlow_en EN 0 1e12

* tilt of the threshold run: minus, then zero, then plus; TP follows the control above zero and
* TN below it
vtilt_control tilt_control 0 pwl(0 -1 1200n -1 1201n 0 1800n 0 1801n 1)
rlink_tp TP_Q TP 1m
rforce_tp TP_F TP 1e12
rlink_tn TN_Q TN 1m
rforce_tn TN_F TN 1e12
btp_force TP_F 0 v=max(v(tilt_control), 0)*v(vdd_pkg)
btn_force TN_F 0 v=max(-v(tilt_control), 0)*v(vdd_pkg)

* analog macro, rows 0 and 1 and column 0 in transistors
xheader VDD VDDA PWR_ON COLP0 COLP1 COLP2 COLP3 COLP4 COLP5 COLP6 COLP7 COLN0 COLN1 COLN2 COLN3 COLN4 COLN5 COLN6 COLN7 BIAS_OK 0 desfuse_header
xbias VDDA 0 IREF VBP VBPC VBN VBNC VBST BIAS_OK desfuse_bias
xtilt VDDA 0 VBN TMAG_A0 TMAG_A1 TMAG_A2 VTP desfuse_tiltdac
xrow0 VDDA 0 VBP VBPC VBN VBNC VBST VTP ROW_ON0 TP TN COLP0 COLN0 COLP1 COLN1 COLP2 COLN2 COLP3 COLN3 COLP4 COLN4 COLP5 COLN5 COLP6 COLN6 COLP7 COLN7 desfuse_row
xrow1 VDDA 0 VBP VBPC VBN VBNC VBST VTP ROW_ON1 TP TN COLP0 COLN0 COLP1 COLN1 COLP2 COLN2 COLP3 COLN3 COLP4 COLN4 COLP5 COLN5 COLP6 COLN6 COLP7 COLN7 desfuse_row
xcol2 VDDA 0 VBP VBPC VBN VBNC VBST VTP ROW_ON2 TP TN O2P O2N desfuse_cell
xrst2 VDDA 0 O2P O2N ROW_ON2 COLP0 COLN0 desfuse_restore
xcol3 VDDA 0 VBP VBPC VBN VBNC VBST VTP ROW_ON3 TP TN O3P O3N desfuse_cell
xrst3 VDDA 0 O3P O3N ROW_ON3 COLP0 COLN0 desfuse_restore
xcol4 VDDA 0 VBP VBPC VBN VBNC VBST VTP ROW_ON4 TP TN O4P O4N desfuse_cell
xrst4 VDDA 0 O4P O4N ROW_ON4 COLP0 COLN0 desfuse_restore
xcol5 VDDA 0 VBP VBPC VBN VBNC VBST VTP ROW_ON5 TP TN O5P O5N desfuse_cell
xrst5 VDDA 0 O5P O5N ROW_ON5 COLP0 COLN0 desfuse_restore
xcol6 VDDA 0 VBP VBPC VBN VBNC VBST VTP ROW_ON6 TP TN O6P O6N desfuse_cell
xrst6 VDDA 0 O6P O6N ROW_ON6 COLP0 COLN0 desfuse_restore
xcol7 VDDA 0 VBP VBPC VBN VBNC VBST VTP ROW_ON7 TP TN O7P O7N desfuse_cell
xrst7 VDDA 0 O7P O7N ROW_ON7 COLP0 COLN0 desfuse_restore

* off cells of rows 2 to 7, columns 1 to 7, as their measured off-state load plus 20%
* (per cell at tt: VBP 0.9 fF, VBN 53 fF, VBNC 12 fF, VBST 20 fF, VTP 2.5 fF, ON 9.2 fF,
* TP and TN 0.8 fF, column 0.8 fF a restore stage; 42 cells)
cload_vbp VBP 0 45f
cload_vbn VBN 0 2.67p
cload_vbnc VBNC 0 0.59p
cload_vbst VBST 0 1.01p
cload_vtp VTP 0 0.13p
cload_tp TP 0 40f
cload_tn TN 0 40f
cload_on2 ROW_ON2 0 88f
cload_on3 ROW_ON3 0 88f
cload_on4 ROW_ON4 0 88f
cload_on5 ROW_ON5 0 88f
cload_on6 ROW_ON6 0 88f
cload_on7 ROW_ON7 0 88f
cload_colp1 COLP1 0 6f
cload_coln1 COLN1 0 6f
cload_colp2 COLP2 0 6f
cload_coln2 COLN2 0 6f
cload_colp3 COLP3 0 6f
cload_coln3 COLN3 0 6f
cload_colp4 COLP4 0 6f
cload_coln4 COLN4 0 6f
cload_colp5 COLP5 0 6f
cload_coln5 COLN5 0 6f
cload_colp6 COLP6 0 6f
cload_coln6 COLN6 0 6f
cload_colp7 COLP7 0 6f
cload_coln7 COLN7 0 6f

* estimated wiring of rows 2 to 7 and of the columns and bias lines
cwire_on2 ROW_ON2 0 26f
cwire_on3 ROW_ON3 0 26f
cwire_on4 ROW_ON4 0 26f
cwire_on5 ROW_ON5 0 26f
cwire_on6 ROW_ON6 0 26f
cwire_on7 ROW_ON7 0 26f
cwire_tp TP 0 156f
cwire_tn TN 0 156f
cwire_colp0 COLP0 0 32f
cwire_coln0 COLN0 0 32f
cwire_colp1 COLP1 0 32f
cwire_coln1 COLN1 0 32f
cwire_colp2 COLP2 0 32f
cwire_coln2 COLN2 0 32f
cwire_colp3 COLP3 0 32f
cwire_coln3 COLN3 0 32f
cwire_colp4 COLP4 0 32f
cwire_coln4 COLN4 0 32f
cwire_colp5 COLP5 0 32f
cwire_coln5 COLN5 0 32f
cwire_colp6 COLP6 0 32f
cwire_coln6 COLN6 0 32f
cwire_colp7 COLP7 0 32f
cwire_coln7 COLN7 0 32f
cwire_vbp VBP 0 40f
cwire_vbpc VBPC 0 40f
cwire_vbn VBN 0 40f
cwire_vbnc VBNC 0 40f
cwire_vbst VBST 0 40f
cwire_vtp VTP 0 40f

* nulling loop for the DC thresholds: while vnull is 1, each row 0 cell gets the current into
* neuron 1 that balances its input nodes, 1 uA per mV of imbalance; it is 0 in the transient.
* vinject adds a fixed current in nA into neuron 1 during the reads.
vnull null 0 dc 0
vinject0 inject0 0 dc 0
vinject1 inject1 0 dc 0
vinject2 inject2 0 dc 0
vinject3 inject3 0 dc 0
vinject4 inject4 0 dc 0
vinject5 inject5 0 dc 0
vinject6 inject6 0 dc 0
vinject7 inject7 0 dc 0
bnull0 0 xrow0.xtile0.xcella.in1 i=v(null)*1e-3*(v(xrow0.xtile0.xcella.in2)-v(xrow0.xtile0.xcella.in1))+v(inject0)*1e-9
bnull1 0 xrow0.xtile0.xcellb.in1 i=v(null)*1e-3*(v(xrow0.xtile0.xcellb.in2)-v(xrow0.xtile0.xcellb.in1))+v(inject1)*1e-9
bnull2 0 xrow0.xtile1.xcella.in1 i=v(null)*1e-3*(v(xrow0.xtile1.xcella.in2)-v(xrow0.xtile1.xcella.in1))+v(inject2)*1e-9
bnull3 0 xrow0.xtile1.xcellb.in1 i=v(null)*1e-3*(v(xrow0.xtile1.xcellb.in2)-v(xrow0.xtile1.xcellb.in1))+v(inject3)*1e-9
bnull4 0 xrow0.xtile2.xcella.in1 i=v(null)*1e-3*(v(xrow0.xtile2.xcella.in2)-v(xrow0.xtile2.xcella.in1))+v(inject4)*1e-9
bnull5 0 xrow0.xtile2.xcellb.in1 i=v(null)*1e-3*(v(xrow0.xtile2.xcellb.in2)-v(xrow0.xtile2.xcellb.in1))+v(inject5)*1e-9
bnull6 0 xrow0.xtile3.xcella.in1 i=v(null)*1e-3*(v(xrow0.xtile3.xcella.in2)-v(xrow0.xtile3.xcella.in1))+v(inject6)*1e-9
bnull7 0 xrow0.xtile3.xcellb.in1 i=v(null)*1e-3*(v(xrow0.xtile3.xcellb.in2)-v(xrow0.xtile3.xcellb.in1))+v(inject7)*1e-9

* mismatch probe: two identical diodes, whose voltages agree exactly only without mismatch
iprobe1 vdd_pkg probe1 1u
iprobe2 vdd_pkg probe2 1u
xprobe1 probe1 probe1 0 0 sg13_lv_nmos w=0.15u l=0.13u
xprobe2 probe2 probe2 0 0 sg13_lv_nmos w=0.15u l=0.13u

* Bleed VDDA by 1 Gohm, at most 1.3 nA. With the header off nothing else defines VDDA, and the
* operating point of the read transient failed at slow without it.
rbleed VDDA 0 1g

.save v(vdd_pkg) v(HALF) v(VDD) v(VDDA) v(VBP) v(VBPC) v(EN) v(ROW_VALID) v(ROW_ON0) v(ROW_ON1) v(PWR_ON) v(BIAS_OK) i(vsup)
+ v(probe1) v(probe2) v(COLP0) v(COLN0) v(COLP1) v(COLN1) v(COLP2) v(COLN2) v(COLP3) v(COLN3) v(COLP4) v(COLN4) v(COLP5) v(COLN5) v(COLP6) v(COLN6) v(COLP7) v(COLN7)
+ v(xrow0.xtile0.xcella.in1) v(xrow0.xtile0.xcella.in2) v(xrow0.xtile0.xcellb.in1) v(xrow0.xtile0.xcellb.in2) v(xrow0.xtile1.xcella.in1) v(xrow0.xtile1.xcella.in2) v(xrow0.xtile1.xcellb.in1) v(xrow0.xtile1.xcellb.in2) v(xrow0.xtile2.xcella.in1) v(xrow0.xtile2.xcella.in2) v(xrow0.xtile2.xcellb.in1) v(xrow0.xtile2.xcellb.in2) v(xrow0.xtile3.xcella.in1) v(xrow0.xtile3.xcella.in2) v(xrow0.xtile3.xcellb.in1) v(xrow0.xtile3.xcellb.in2)
+ v(ROW_DATA0) v(ROW_MASK0) v(ROW_DATA1) v(ROW_MASK1) v(ROW_DATA2) v(ROW_MASK2) v(ROW_DATA3) v(ROW_MASK3) v(ROW_DATA4) v(ROW_MASK4) v(ROW_DATA5) v(ROW_MASK5) v(ROW_DATA6) v(ROW_MASK6) v(ROW_DATA7) v(ROW_MASK7)

.control
set num_threads=1

* force row 0 on, row 1 off, TMAG_A = 1, reference on
alter vreference_on dc = 1
alter rlink_pwr_on 1e12
alter rforce_pwr_on 1m
alter rlink_row_on0 1e12
alter rforce_row_on0 1m
alter rlink_row_on1 1e12
alter rlow_row_on1 1m
alter rlink_tp 1e12
alter rforce_tp 1m
alter rlink_tn 1e12
alter rforce_tn 1m
alter rlink_tmag_a2 1e12
alter rlow_tmag_a2 1m
alter rlink_tmag_a1 1e12
alter rlow_tmag_a1 1m
alter rlink_tmag_a0 1e12
alter rforce_tmag_a0 1m
alter ren 1e12
alter rlow_en 1m

* null every row 0 cell at minus, zero and plus tilt; the loop current is the threshold
* Operating points of the nulled row failed in gmin and source stepping at slow and fell back to
* transient ones of tens of minutes, so the row powers up and is nulled in a transient instead,
* with 1.2 us for the bias and the converter to settle and 0.6 us at each further tilt.
alter vnull dc = 1
tran 0.5n 2400n 0 1n
let b = 1e6*(v(xrow0.xtile0.xcella.in2)-v(xrow0.xtile0.xcella.in1))
meas tran m0 find b at=1195n
meas tran z0 find b at=1795n
meas tran p0 find b at=2395n
set z0 = "$&z0"
set p0 = "$&p0"
set m0 = "$&m0"
let b = 1e6*(v(xrow0.xtile0.xcellb.in2)-v(xrow0.xtile0.xcellb.in1))
meas tran m1 find b at=1195n
meas tran z1 find b at=1795n
meas tran p1 find b at=2395n
set z1 = "$&z1"
set p1 = "$&p1"
set m1 = "$&m1"
let b = 1e6*(v(xrow0.xtile1.xcella.in2)-v(xrow0.xtile1.xcella.in1))
meas tran m2 find b at=1195n
meas tran z2 find b at=1795n
meas tran p2 find b at=2395n
set z2 = "$&z2"
set p2 = "$&p2"
set m2 = "$&m2"
let b = 1e6*(v(xrow0.xtile1.xcellb.in2)-v(xrow0.xtile1.xcellb.in1))
meas tran m3 find b at=1195n
meas tran z3 find b at=1795n
meas tran p3 find b at=2395n
set z3 = "$&z3"
set p3 = "$&p3"
set m3 = "$&m3"
let b = 1e6*(v(xrow0.xtile2.xcella.in2)-v(xrow0.xtile2.xcella.in1))
meas tran m4 find b at=1195n
meas tran z4 find b at=1795n
meas tran p4 find b at=2395n
set z4 = "$&z4"
set p4 = "$&p4"
set m4 = "$&m4"
let b = 1e6*(v(xrow0.xtile2.xcellb.in2)-v(xrow0.xtile2.xcellb.in1))
meas tran m5 find b at=1195n
meas tran z5 find b at=1795n
meas tran p5 find b at=2395n
set z5 = "$&z5"
set p5 = "$&p5"
set m5 = "$&m5"
let b = 1e6*(v(xrow0.xtile3.xcella.in2)-v(xrow0.xtile3.xcella.in1))
meas tran m6 find b at=1195n
meas tran z6 find b at=1795n
meas tran p6 find b at=2395n
set z6 = "$&z6"
set p6 = "$&p6"
set m6 = "$&m6"
let b = 1e6*(v(xrow0.xtile3.xcellb.in2)-v(xrow0.xtile3.xcellb.in1))
meas tran m7 find b at=1195n
meas tran z7 find b at=1795n
meas tran p7 find b at=2395n
set z7 = "$&z7"
set p7 = "$&p7"
set m7 = "$&m7"
alter vnull dc = 0

* report the balancing injections in nA, zero, plus and minus tilt
let supply = v(vdd_pkg)[0]
echo "supply $&supply"
echo "threshold 0 $z0 $p0 $m0"
echo "threshold 1 $z1 $p1 $m1"
echo "threshold 2 $z2 $p2 $m2"
echo "threshold 3 $z3 $p3 $m3"
echo "threshold 4 $z4 $p4 $m4"
echo "threshold 5 $z5 $p5 $m5"
echo "threshold 6 $z6 $p6 $m6"
echo "threshold 7 $z7 $p7 $m7"

* inject around the balancing currents in a run without mismatch: +J into cells 0 to 3 and -J
* into cells 4 to 7, J = 0.75 I_lsb + I_dz with I_lsb the cell's own step toward the opposing
* read. The opposing tilted read then sits 0.25 I_lsb inside the dead zone, so every bit must be
* masked while every zero read decides. I_dz is 20 nA, the largest isolated dead zone of the
* deadzone bench over tt, slow and fast.
meas tran probe1 find v(probe1) at=100n
meas tran probe2 find v(probe2) at=100n
let probe_uv = 1e6*abs(probe1-probe2)
let injected = probe_uv lt 1e-3
echo "mismatch_probe_uv $&probe_uv"
let idz = 20
let j0 = injected*(z0 + 0.75*(m0-z0) + idz)
let j1 = injected*(z1 + 0.75*(m1-z1) + idz)
let j2 = injected*(z2 + 0.75*(m2-z2) + idz)
let j3 = injected*(z3 + 0.75*(m3-z3) + idz)
let j4 = injected*(z4 - 0.75*(z4-p4) - idz)
let j5 = injected*(z5 - 0.75*(z5-p5) - idz)
let j6 = injected*(z6 - 0.75*(z6-p6) - idz)
let j7 = injected*(z7 - 0.75*(z7-p7) - idz)
alter vinject0 dc = $&j0
alter vinject1 dc = $&j1
alter vinject2 dc = $&j2
alter vinject3 dc = $&j3
alter vinject4 dc = $&j4
alter vinject5 dc = $&j5
alter vinject6 dc = $&j6
alter vinject7 dc = $&j7
echo "inject 0 $&j0"
echo "inject 1 $&j1"
echo "inject 2 $&j2"
echo "inject 3 $&j3"
echo "inject 4 $&j4"
echo "inject 5 $&j5"
echo "inject 6 $&j6"
echo "inject 7 $&j7"

* release the forcing and read twice, at TMAG = 1 and TMAG = 7
alter vreference_on dc = 0
alter rforce_pwr_on 1e12
alter rlink_pwr_on 1m
alter rforce_row_on0 1e12
alter rlink_row_on0 1m
alter rlow_row_on1 1e12
alter rlink_row_on1 1m
alter rforce_tp 1e12
alter rlink_tp 1m
alter rforce_tn 1e12
alter rlink_tn 1m
alter rlow_tmag_a2 1e12
alter rlink_tmag_a2 1m
alter rlow_tmag_a1 1e12
alter rlink_tmag_a1 1m
alter rforce_tmag_a0 1e12
alter rlink_tmag_a0 1m
alter rlow_en 1e12
alter ren 1k

* raise gmin and cap the time step for the reads
* At the default 1e-12 S the read transient stopped with a time step too small as a row's
* equalizers let go at slow, in some mismatch samples and not others, and with reltol=1e-4 its
* operating point failed. 1e-10 S leaks at most 0.1 nA a junction, against a 16 nA dead zone.
* With a 1 ns largest step slow sample 2 still stopped as row 1 let go in the TMAG = 7 plus read.
option gmin=1e-10
tran 0.2n 2150n 0 0.5n

* time the first read
meas tran t_en when v(EN)=v(HALF) rise=1
meas tran t_row when v(ROW_ON0)=v(HALF) rise=1
meas tran t_valid when v(ROW_VALID)=v(HALF) rise=1
meas tran t_valid7 when v(ROW_VALID)=v(HALF) rise=2
meas tran t_row7 when v(ROW_ON0)=v(HALF) rise=4
let t_valid_ns = (t_valid-t_en)*1e9
echo "t_valid_ns = $&t_valid_ns"

* energy from VDD, enable to row 0 valid, over the row's 8 bits
meas tran charge integ i(vsup) from=t_en to=t_valid
let energy_pj_per_bit = -charge*v(vdd_pkg)[0]/8*1e12
echo "energy_pj_per_bit = $&energy_pj_per_bit"

* header drop over the decision windows of both reads
let drop = v(VDD)-v(VDDA)
meas tran drop1 max drop from=t_row to=t_valid
meas tran drop7 max drop from=t_row7 to=t_valid7
let header_drop_mv = max(drop1,drop7)*1e3
echo "header_drop_mv = $&header_drop_mv"

* bias excursion over the first read, against the level just before it
let t_pre = t_row-1n
let t_end = t_row+50n
meas tran vbpc_pre find v(VBPC) at=$&t_pre
meas tran vbpc_hi max v(VBPC) from=t_row to=$&t_end
meas tran vbpc_lo min v(VBPC) from=t_row to=$&t_end
meas tran vbp_pre find v(VBP) at=$&t_pre
meas tran vbp_hi max v(VBP) from=t_row to=$&t_end
meas tran vbp_lo min v(VBP) from=t_row to=$&t_end
let vbpc_kick_mv = max(vbpc_hi-vbpc_pre, vbpc_pre-vbpc_lo)*1e3
let vbp_kick_mv = max(vbp_hi-vbp_pre, vbp_pre-vbp_lo)*1e3
echo "vbpc_kick_mv = $&vbpc_kick_mv"
echo "vbp_kick_mv = $&vbp_kick_mv"

* columns of the zero read, 1 ns before row 0 turns off after it
meas tran t_zero_end when v(ROW_ON0)=v(HALF) fall=1
let tz = t_zero_end-1n
meas tran zcolp0 find v(COLP0) at=$&tz
meas tran zcoln0 find v(COLN0) at=$&tz
echo "zero 0 $&zcolp0 $&zcoln0"
meas tran zcolp1 find v(COLP1) at=$&tz
meas tran zcoln1 find v(COLN1) at=$&tz
echo "zero 1 $&zcolp1 $&zcoln1"
meas tran zcolp2 find v(COLP2) at=$&tz
meas tran zcoln2 find v(COLN2) at=$&tz
echo "zero 2 $&zcolp2 $&zcoln2"
meas tran zcolp3 find v(COLP3) at=$&tz
meas tran zcoln3 find v(COLN3) at=$&tz
echo "zero 3 $&zcolp3 $&zcoln3"
meas tran zcolp4 find v(COLP4) at=$&tz
meas tran zcoln4 find v(COLN4) at=$&tz
echo "zero 4 $&zcolp4 $&zcoln4"
meas tran zcolp5 find v(COLP5) at=$&tz
meas tran zcoln5 find v(COLN5) at=$&tz
echo "zero 5 $&zcolp5 $&zcoln5"
meas tran zcolp6 find v(COLP6) at=$&tz
meas tran zcoln6 find v(COLN6) at=$&tz
echo "zero 6 $&zcolp6 $&zcoln6"
meas tran zcolp7 find v(COLP7) at=$&tz
meas tran zcoln7 find v(COLN7) at=$&tz
echo "zero 7 $&zcolp7 $&zcoln7"

* sample the masked rows half a cycle after each valid strobe
let t1 = t_valid+25n
let t7 = t_valid7+25n
meas tran bit1_0 find v(ROW_DATA0) at=$&t1
meas tran mask1_0 find v(ROW_MASK0) at=$&t1
meas tran bit7_0 find v(ROW_DATA0) at=$&t7
meas tran mask7_0 find v(ROW_MASK0) at=$&t7
echo "read 0 $&bit1_0 $&mask1_0 $&bit7_0 $&mask7_0"
meas tran bit1_1 find v(ROW_DATA1) at=$&t1
meas tran mask1_1 find v(ROW_MASK1) at=$&t1
meas tran bit7_1 find v(ROW_DATA1) at=$&t7
meas tran mask7_1 find v(ROW_MASK1) at=$&t7
echo "read 1 $&bit1_1 $&mask1_1 $&bit7_1 $&mask7_1"
meas tran bit1_2 find v(ROW_DATA2) at=$&t1
meas tran mask1_2 find v(ROW_MASK2) at=$&t1
meas tran bit7_2 find v(ROW_DATA2) at=$&t7
meas tran mask7_2 find v(ROW_MASK2) at=$&t7
echo "read 2 $&bit1_2 $&mask1_2 $&bit7_2 $&mask7_2"
meas tran bit1_3 find v(ROW_DATA3) at=$&t1
meas tran mask1_3 find v(ROW_MASK3) at=$&t1
meas tran bit7_3 find v(ROW_DATA3) at=$&t7
meas tran mask7_3 find v(ROW_MASK3) at=$&t7
echo "read 3 $&bit1_3 $&mask1_3 $&bit7_3 $&mask7_3"
meas tran bit1_4 find v(ROW_DATA4) at=$&t1
meas tran mask1_4 find v(ROW_MASK4) at=$&t1
meas tran bit7_4 find v(ROW_DATA4) at=$&t7
meas tran mask7_4 find v(ROW_MASK4) at=$&t7
echo "read 4 $&bit1_4 $&mask1_4 $&bit7_4 $&mask7_4"
meas tran bit1_5 find v(ROW_DATA5) at=$&t1
meas tran mask1_5 find v(ROW_MASK5) at=$&t1
meas tran bit7_5 find v(ROW_DATA5) at=$&t7
meas tran mask7_5 find v(ROW_MASK5) at=$&t7
echo "read 5 $&bit1_5 $&mask1_5 $&bit7_5 $&mask7_5"
meas tran bit1_6 find v(ROW_DATA6) at=$&t1
meas tran mask1_6 find v(ROW_MASK6) at=$&t1
meas tran bit7_6 find v(ROW_DATA6) at=$&t7
meas tran mask7_6 find v(ROW_MASK6) at=$&t7
echo "read 6 $&bit1_6 $&mask1_6 $&bit7_6 $&mask7_6"
meas tran bit1_7 find v(ROW_DATA7) at=$&t1
meas tran mask1_7 find v(ROW_MASK7) at=$&t1
meas tran bit7_7 find v(ROW_DATA7) at=$&t7
meas tran mask7_7 find v(ROW_MASK7) at=$&t7
echo "read 7 $&bit1_7 $&mask1_7 $&bit7_7 $&mask7_7"
.endc

.end
