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

* host reference, 2 uA with 10 Mohm and 0.5 pF, present while EN is high
iref_host 0 IREF pwl(0 0 60n 0 70n 2u 1000n 2u 1010n 0 1200n 0 1210n 2u)
iref_dc 0 IREF dc 0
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

* operating-point forcing for the threshold sweeps; links are 1 mohm and forces open in the transient
rlink_pwr_on PWR_ON_Q PWR_ON 1m
rhigh_pwr_on VDD PWR_ON 1e12
rlow_pwr_on PWR_ON 0 1e12
rlink_row_on0 ROW_ON0_Q ROW_ON0 1m
rhigh_row_on0 VDD ROW_ON0 1e12
rlow_row_on0 ROW_ON0 0 1e12
rlink_row_on1 ROW_ON1_Q ROW_ON1 1m
rhigh_row_on1 VDD ROW_ON1 1e12
rlow_row_on1 ROW_ON1 0 1e12
rlink_tp TP_Q TP 1m
rhigh_tp VDD TP 1e12
rlow_tp TP 0 1e12
rlink_tn TN_Q TN 1m
rhigh_tn VDD TN 1e12
rlow_tn TN 0 1e12
rlink_tmag_a2 TMAG_A2_Q TMAG_A2 1m
rhigh_tmag_a2 VDD TMAG_A2 1e12
rlow_tmag_a2 TMAG_A2 0 1e12
rlink_tmag_a1 TMAG_A1_Q TMAG_A1 1m
rhigh_tmag_a1 VDD TMAG_A1 1e12
rlow_tmag_a1 TMAG_A1 0 1e12
rlink_tmag_a0 TMAG_A0_Q TMAG_A0 1m
rhigh_tmag_a0 VDD TMAG_A0 1e12
rlow_tmag_a0 TMAG_A0 0 1e12

* analog macro, rows 0 and 1 and column 0 in transistors
xheader VDD VDDA PWR_ON COLP0 COLP1 COLP2 COLP3 COLP4 COLP5 COLP6 COLP7 COLN0 COLN1 COLN2 COLN3 COLN4 COLN5 COLN6 COLN7 BIAS_OK 0 desfuse_header
xbias VDDA 0 IREF VBP VBPC VBN VBNC VBST BIAS_OK desfuse_bias
xtilt VDDA 0 VBN TMAG_A0 TMAG_A1 TMAG_A2 VTP VTN desfuse_tiltdac
xrow0 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ROW_ON0 TP TN COLP0 COLN0 COLP1 COLN1 COLP2 COLN2 COLP3 COLN3 COLP4 COLN4 COLP5 COLN5 COLP6 COLN6 COLP7 COLN7 desfuse_row
xrow1 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ROW_ON1 TP TN COLP0 COLN0 COLP1 COLN1 COLP2 COLN2 COLP3 COLN3 COLP4 COLN4 COLP5 COLN5 COLP6 COLN6 COLP7 COLN7 desfuse_row
xcol2 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ROW_ON2 TP TN O2P O2N desfuse_cell
xrst2 VDDA 0 O2P O2N ROW_ON2 COLP0 COLN0 desfuse_restore
xcol3 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ROW_ON3 TP TN O3P O3N desfuse_cell
xrst3 VDDA 0 O3P O3N ROW_ON3 COLP0 COLN0 desfuse_restore
xcol4 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ROW_ON4 TP TN O4P O4N desfuse_cell
xrst4 VDDA 0 O4P O4N ROW_ON4 COLP0 COLN0 desfuse_restore
xcol5 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ROW_ON5 TP TN O5P O5N desfuse_cell
xrst5 VDDA 0 O5P O5N ROW_ON5 COLP0 COLN0 desfuse_restore
xcol6 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ROW_ON6 TP TN O6P O6N desfuse_cell
xrst6 VDDA 0 O6P O6N ROW_ON6 COLP0 COLN0 desfuse_restore
xcol7 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ROW_ON7 TP TN O7P O7N desfuse_cell
xrst7 VDDA 0 O7P O7N ROW_ON7 COLP0 COLN0 desfuse_restore

* off cells of rows 2 to 7, columns 1 to 7, as their measured off-state load plus 20%
* (per cell at tt: VBP 21 fF, VBN 67 fF, VBNC 12 fF, VBST 21 fF, VTP 38 fF, VTN 40 fF, ON 8 fF,
* TP and TN 0.8 fF, column 0.8 fF a restore stage; 42 cells)
cload_vbp VBP 0 1.06p
cload_vbn VBN 0 3.38p
cload_vbnc VBNC 0 0.6p
cload_vbst VBST 0 1.06p
cload_vtp VTP 0 1.92p
cload_vtn VTN 0 2.02p
cload_tp TP 0 40f
cload_tn TN 0 40f
cload_on2 ROW_ON2 0 67f
cload_on3 ROW_ON3 0 67f
cload_on4 ROW_ON4 0 67f
cload_on5 ROW_ON5 0 67f
cload_on6 ROW_ON6 0 67f
cload_on7 ROW_ON7 0 67f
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
cwire_vtn VTN 0 40f

* nulling loop for the DC thresholds: while vnull is 1, each row 0 cell gets the current into
* neuron 1 that balances its input nodes, 1 uA per mV of imbalance; it is 0 in the transient
vnull null 0 dc 0
bnull0 0 xrow0.xtile0.xcella.in1 i=v(null)*1e-3*(v(xrow0.xtile0.xcella.in2)-v(xrow0.xtile0.xcella.in1))
bnull1 0 xrow0.xtile0.xcellb.in1 i=v(null)*1e-3*(v(xrow0.xtile0.xcellb.in2)-v(xrow0.xtile0.xcellb.in1))
bnull2 0 xrow0.xtile1.xcella.in1 i=v(null)*1e-3*(v(xrow0.xtile1.xcella.in2)-v(xrow0.xtile1.xcella.in1))
bnull3 0 xrow0.xtile1.xcellb.in1 i=v(null)*1e-3*(v(xrow0.xtile1.xcellb.in2)-v(xrow0.xtile1.xcellb.in1))
bnull4 0 xrow0.xtile2.xcella.in1 i=v(null)*1e-3*(v(xrow0.xtile2.xcella.in2)-v(xrow0.xtile2.xcella.in1))
bnull5 0 xrow0.xtile2.xcellb.in1 i=v(null)*1e-3*(v(xrow0.xtile2.xcellb.in2)-v(xrow0.xtile2.xcellb.in1))
bnull6 0 xrow0.xtile3.xcella.in1 i=v(null)*1e-3*(v(xrow0.xtile3.xcella.in2)-v(xrow0.xtile3.xcella.in1))
bnull7 0 xrow0.xtile3.xcellb.in1 i=v(null)*1e-3*(v(xrow0.xtile3.xcellb.in2)-v(xrow0.xtile3.xcellb.in1))

.save v(vdd_pkg) v(HALF) v(VDD) v(VDDA) v(EN) v(ROW_VALID) v(ROW_ON0) v(ROW_ON1) v(PWR_ON) v(BIAS_OK) i(vsup)
+ v(xrow0.xtile0.xcella.in1) v(xrow0.xtile0.xcella.in2) v(xrow0.xtile0.xcellb.in1) v(xrow0.xtile0.xcellb.in2) v(xrow0.xtile1.xcella.in1) v(xrow0.xtile1.xcella.in2) v(xrow0.xtile1.xcellb.in1) v(xrow0.xtile1.xcellb.in2) v(xrow0.xtile2.xcella.in1) v(xrow0.xtile2.xcella.in2) v(xrow0.xtile2.xcellb.in1) v(xrow0.xtile2.xcellb.in2) v(xrow0.xtile3.xcella.in1) v(xrow0.xtile3.xcella.in2) v(xrow0.xtile3.xcellb.in1) v(xrow0.xtile3.xcellb.in2)
+ v(ROW_DATA0) v(ROW_MASK0) v(ROW_DATA1) v(ROW_MASK1) v(ROW_DATA2) v(ROW_MASK2) v(ROW_DATA3) v(ROW_MASK3) v(ROW_DATA4) v(ROW_MASK4) v(ROW_DATA5) v(ROW_MASK5) v(ROW_DATA6) v(ROW_MASK6) v(ROW_DATA7) v(ROW_MASK7)

.control
set num_threads=1

* force row 0 on, row 1 off, no tilt, TMAG_A = 1, reference on
alter iref_dc = 2u
alter rlink_pwr_on 1e12
alter rhigh_pwr_on 1m
alter rlink_row_on0 1e12
alter rhigh_row_on0 1m
alter rlink_row_on1 1e12
alter rlow_row_on1 1m
alter rlink_tp 1e12
alter rlow_tp 1m
alter rlink_tn 1e12
alter rlow_tn 1m
alter rlink_tmag_a2 1e12
alter rlow_tmag_a2 1m
alter rlink_tmag_a1 1e12
alter rlow_tmag_a1 1m
alter rlink_tmag_a0 1e12
alter rhigh_tmag_a0 1m

* null every row 0 cell at zero, plus and minus tilt; the loop current is the threshold
alter vnull = 1
op
let b = 1e6*(v(xrow0.xtile0.xcella.in2)-v(xrow0.xtile0.xcella.in1))
set z0 = "$&b"
let b = 1e6*(v(xrow0.xtile0.xcellb.in2)-v(xrow0.xtile0.xcellb.in1))
set z1 = "$&b"
let b = 1e6*(v(xrow0.xtile1.xcella.in2)-v(xrow0.xtile1.xcella.in1))
set z2 = "$&b"
let b = 1e6*(v(xrow0.xtile1.xcellb.in2)-v(xrow0.xtile1.xcellb.in1))
set z3 = "$&b"
let b = 1e6*(v(xrow0.xtile2.xcella.in2)-v(xrow0.xtile2.xcella.in1))
set z4 = "$&b"
let b = 1e6*(v(xrow0.xtile2.xcellb.in2)-v(xrow0.xtile2.xcellb.in1))
set z5 = "$&b"
let b = 1e6*(v(xrow0.xtile3.xcella.in2)-v(xrow0.xtile3.xcella.in1))
set z6 = "$&b"
let b = 1e6*(v(xrow0.xtile3.xcellb.in2)-v(xrow0.xtile3.xcellb.in1))
set z7 = "$&b"

alter rlow_tp 1e12
alter rhigh_tp 1m
op
let b = 1e6*(v(xrow0.xtile0.xcella.in2)-v(xrow0.xtile0.xcella.in1))
set p0 = "$&b"
let b = 1e6*(v(xrow0.xtile0.xcellb.in2)-v(xrow0.xtile0.xcellb.in1))
set p1 = "$&b"
let b = 1e6*(v(xrow0.xtile1.xcella.in2)-v(xrow0.xtile1.xcella.in1))
set p2 = "$&b"
let b = 1e6*(v(xrow0.xtile1.xcellb.in2)-v(xrow0.xtile1.xcellb.in1))
set p3 = "$&b"
let b = 1e6*(v(xrow0.xtile2.xcella.in2)-v(xrow0.xtile2.xcella.in1))
set p4 = "$&b"
let b = 1e6*(v(xrow0.xtile2.xcellb.in2)-v(xrow0.xtile2.xcellb.in1))
set p5 = "$&b"
let b = 1e6*(v(xrow0.xtile3.xcella.in2)-v(xrow0.xtile3.xcella.in1))
set p6 = "$&b"
let b = 1e6*(v(xrow0.xtile3.xcellb.in2)-v(xrow0.xtile3.xcellb.in1))
set p7 = "$&b"

alter rhigh_tp 1e12
alter rlow_tp 1m
alter rlow_tn 1e12
alter rhigh_tn 1m
op
let b = 1e6*(v(xrow0.xtile0.xcella.in2)-v(xrow0.xtile0.xcella.in1))
set m0 = "$&b"
let b = 1e6*(v(xrow0.xtile0.xcellb.in2)-v(xrow0.xtile0.xcellb.in1))
set m1 = "$&b"
let b = 1e6*(v(xrow0.xtile1.xcella.in2)-v(xrow0.xtile1.xcella.in1))
set m2 = "$&b"
let b = 1e6*(v(xrow0.xtile1.xcellb.in2)-v(xrow0.xtile1.xcellb.in1))
set m3 = "$&b"
let b = 1e6*(v(xrow0.xtile2.xcella.in2)-v(xrow0.xtile2.xcella.in1))
set m4 = "$&b"
let b = 1e6*(v(xrow0.xtile2.xcellb.in2)-v(xrow0.xtile2.xcellb.in1))
set m5 = "$&b"
let b = 1e6*(v(xrow0.xtile3.xcella.in2)-v(xrow0.xtile3.xcella.in1))
set m6 = "$&b"
let b = 1e6*(v(xrow0.xtile3.xcellb.in2)-v(xrow0.xtile3.xcellb.in1))
set m7 = "$&b"
alter vnull = 0

* report the balancing injections in nA, zero, plus and minus tilt
let supply = v(vdd_pkg)
echo "supply $&supply"
echo "threshold 0 $z0 $p0 $m0"
echo "threshold 1 $z1 $p1 $m1"
echo "threshold 2 $z2 $p2 $m2"
echo "threshold 3 $z3 $p3 $m3"
echo "threshold 4 $z4 $p4 $m4"
echo "threshold 5 $z5 $p5 $m5"
echo "threshold 6 $z6 $p6 $m6"
echo "threshold 7 $z7 $p7 $m7"

* release the forcing and read twice, at TMAG = 1 and TMAG = 7
alter iref_dc = 0
alter rhigh_pwr_on 1e12
alter rlink_pwr_on 1m
alter rhigh_row_on0 1e12
alter rlink_row_on0 1m
alter rlow_row_on1 1e12
alter rlink_row_on1 1m
alter rlow_tp 1e12
alter rlink_tp 1m
alter rhigh_tn 1e12
alter rlink_tn 1m
alter rlow_tmag_a2 1e12
alter rlink_tmag_a2 1m
alter rlow_tmag_a1 1e12
alter rlink_tmag_a1 1m
alter rhigh_tmag_a0 1e12
alter rlink_tmag_a0 1m
tran 0.2n 2150n 0 1n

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
