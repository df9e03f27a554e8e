desfuse supply headroom of the header, mirror and neuron stack

.include $ROOT/spice/desfuse_tile.spice
.include $ROOT/spice/desfuse_row.spice

* supply through package resistance, swept down from the corner's
vsup vdd_pkg 0 {vdd}
rpkg vdd_pkg VDD 0.5

* host reference, 2 uA with 10 Mohm and 0.5 pF; the pin sits on an NMOS diode, so the
* 10 Mohm takes no share of the 1% criterion as VDD moves
iref_host 0 IREF 2u
rref IREF 0 10meg
cref IREF 0 0.5p

* controls from the sequencer's buffers on VDD, through 1 kohm; TMAG_A = 7
rdrv_pwr_on VDD PWR_ON 1k
rdrv_on VDD ON 1k
rdrv_tmag_a0 VDD TMAG_A0 1k
rdrv_tmag_a1 VDD TMAG_A1 1k
rdrv_tmag_a2 VDD TMAG_A2 1k
rtp_high VDD TP 1e12
rtp_low TP 0 1k
rtn TN 0 1k

xheader VDD VDDA PWR_ON COLP0 COLP1 COLP2 COLP3 COLP4 COLP5 COLP6 COLP7 COLN0 COLN1 COLN2 COLN3 COLN4 COLN5 COLN6 COLN7 BIAS_OK 0 desfuse_header
xbias VDDA 0 IREF VBP VBPC VBN VBNC VBST BIAS_OK desfuse_bias
xtilt VDDA 0 VBN TMAG_A0 TMAG_A1 TMAG_A2 VTP VTN desfuse_tiltdac
xrow VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN COLP0 COLN0 COLP1 COLN1 COLP2 COLN2 COLP3 COLN3 COLP4 COLN4 COLP5 COLN5 COLP6 COLN6 COLP7 COLN7 desfuse_row
cbias_ok BIAS_OK 0 5f

* calibration injection, in nA, into neuron 1 and into neuron 2
vcal1 cal1 0 dc 0
vcal2 cal2 0 dc 0
bcal1_0 0 xrow.xtile0.xcella.in1 i=v(cal1)*1e-9
bcal2_0 0 xrow.xtile0.xcella.in2 i=v(cal2)*1e-9
bcal1_1 0 xrow.xtile0.xcellb.in1 i=v(cal1)*1e-9
bcal2_1 0 xrow.xtile0.xcellb.in2 i=v(cal2)*1e-9
bcal1_2 0 xrow.xtile1.xcella.in1 i=v(cal1)*1e-9
bcal2_2 0 xrow.xtile1.xcella.in2 i=v(cal2)*1e-9
bcal1_3 0 xrow.xtile1.xcellb.in1 i=v(cal1)*1e-9
bcal2_3 0 xrow.xtile1.xcellb.in2 i=v(cal2)*1e-9
bcal1_4 0 xrow.xtile2.xcella.in1 i=v(cal1)*1e-9
bcal2_4 0 xrow.xtile2.xcella.in2 i=v(cal2)*1e-9
bcal1_5 0 xrow.xtile2.xcellb.in1 i=v(cal1)*1e-9
bcal2_5 0 xrow.xtile2.xcellb.in2 i=v(cal2)*1e-9
bcal1_6 0 xrow.xtile3.xcella.in1 i=v(cal1)*1e-9
bcal2_6 0 xrow.xtile3.xcella.in2 i=v(cal2)*1e-9
bcal1_7 0 xrow.xtile3.xcellb.in1 i=v(cal1)*1e-9
bcal2_7 0 xrow.xtile3.xcellb.in2 i=v(cal2)*1e-9

* nulling loop that holds each cell at balance in the balance state, 1 uA per mV
vnull null 0 dc 0
bnull0 0 xrow.xtile0.xcella.in1 i=v(null)*1e-3*(v(xrow.xtile0.xcella.in2)-v(xrow.xtile0.xcella.in1))
bnull1 0 xrow.xtile0.xcellb.in1 i=v(null)*1e-3*(v(xrow.xtile0.xcellb.in2)-v(xrow.xtile0.xcellb.in1))
bnull2 0 xrow.xtile1.xcella.in1 i=v(null)*1e-3*(v(xrow.xtile1.xcella.in2)-v(xrow.xtile1.xcella.in1))
bnull3 0 xrow.xtile1.xcellb.in1 i=v(null)*1e-3*(v(xrow.xtile1.xcellb.in2)-v(xrow.xtile1.xcellb.in1))
bnull4 0 xrow.xtile2.xcella.in1 i=v(null)*1e-3*(v(xrow.xtile2.xcella.in2)-v(xrow.xtile2.xcella.in1))
bnull5 0 xrow.xtile2.xcellb.in1 i=v(null)*1e-3*(v(xrow.xtile2.xcellb.in2)-v(xrow.xtile2.xcellb.in1))
bnull6 0 xrow.xtile3.xcella.in1 i=v(null)*1e-3*(v(xrow.xtile3.xcella.in2)-v(xrow.xtile3.xcella.in1))
bnull7 0 xrow.xtile3.xcellb.in1 i=v(null)*1e-3*(v(xrow.xtile3.xcellb.in2)-v(xrow.xtile3.xcellb.in1))

.save v(vdd_pkg) v(VDDA) v(xrow.xtile0.xcella.vg) v(xrow.xtile0.xcellb.vg) v(xrow.xtile1.xcella.vg) v(xrow.xtile1.xcellb.vg) v(xrow.xtile2.xcella.vg) v(xrow.xtile2.xcellb.vg) v(xrow.xtile3.xcella.vg) v(xrow.xtile3.xcellb.vg)

.control
set num_threads=1
op
let corner = v(vdd_pkg)
set corner = "$&corner"

* balance: no tilt, every neuron carries its own 1 uA
alter vnull = 1
alter rtp_low 1k
alter rtp_high 1e12
alter vcal1 = 0
alter vcal2 = 0
op
let v0 = v(xrow.xtile0.xcella.vg)
set v0 = "$&v0"
let v1 = v(xrow.xtile0.xcellb.vg)
set v1 = "$&v1"
let v2 = v(xrow.xtile1.xcella.vg)
set v2 = "$&v2"
let v3 = v(xrow.xtile1.xcellb.vg)
set v3 = "$&v3"
let v4 = v(xrow.xtile2.xcella.vg)
set v4 = "$&v4"
let v5 = v(xrow.xtile2.xcellb.vg)
set v5 = "$&v5"
let v6 = v(xrow.xtile3.xcella.vg)
set v6 = "$&v6"
let v7 = v(xrow.xtile3.xcellb.vg)
set v7 = "$&v7"
* add 1% of the input current and note the shift of the M1 gates
alter vcal1 = 10
alter vcal2 = 10
op
let shift0 = v(xrow.xtile0.xcella.vg)-$v0
set s0 = "$&shift0"
let shift1 = v(xrow.xtile0.xcellb.vg)-$v1
set s1 = "$&shift1"
let shift2 = v(xrow.xtile1.xcella.vg)-$v2
set s2 = "$&shift2"
let shift3 = v(xrow.xtile1.xcellb.vg)-$v3
set s3 = "$&shift3"
let shift4 = v(xrow.xtile2.xcella.vg)-$v4
set s4 = "$&shift4"
let shift5 = v(xrow.xtile2.xcellb.vg)-$v5
set s5 = "$&shift5"
let shift6 = v(xrow.xtile3.xcella.vg)-$v6
set s6 = "$&shift6"
let shift7 = v(xrow.xtile3.xcellb.vg)-$v7
set s7 = "$&shift7"
alter vcal1 = 0
alter vcal2 = 0
dc vsup $corner 0.5 -0.005
let g0 = v(xrow.xtile0.xcella.vg)-$v0 + $s0
meas dc fail0 when g0=0 cross=1
let margin = $corner - fail0
set m0 = "$&margin"
let g1 = v(xrow.xtile0.xcellb.vg)-$v1 + $s1
meas dc fail1 when g1=0 cross=1
let margin = $corner - fail1
set m1 = "$&margin"
let g2 = v(xrow.xtile1.xcella.vg)-$v2 + $s2
meas dc fail2 when g2=0 cross=1
let margin = $corner - fail2
set m2 = "$&margin"
let g3 = v(xrow.xtile1.xcellb.vg)-$v3 + $s3
meas dc fail3 when g3=0 cross=1
let margin = $corner - fail3
set m3 = "$&margin"
let g4 = v(xrow.xtile2.xcella.vg)-$v4 + $s4
meas dc fail4 when g4=0 cross=1
let margin = $corner - fail4
set m4 = "$&margin"
let g5 = v(xrow.xtile2.xcellb.vg)-$v5 + $s5
meas dc fail5 when g5=0 cross=1
let margin = $corner - fail5
set m5 = "$&margin"
let g6 = v(xrow.xtile3.xcella.vg)-$v6 + $s6
meas dc fail6 when g6=0 cross=1
let margin = $corner - fail6
set m6 = "$&margin"
let g7 = v(xrow.xtile3.xcellb.vg)-$v7 + $s7
meas dc fail7 when g7=0 cross=1
let margin = $corner - fail7
set m7 = "$&margin"
let part = vector(8)
let part[0] = $m0
let part[1] = $m1
let part[2] = $m2
let part[3] = $m3
let part[4] = $m4
let part[5] = $m5
let part[6] = $m6
let part[7] = $m7
let part = vecmin(part)*1e3
echo "headroom_balance_mv = $&part"

* winner: TMAG = 7 plus tilt, neuron 1 wins with 1.35 uA
alter vnull = 0
alter rtp_low 1e12
alter rtp_high 1k
alter vcal1 = 0
alter vcal2 = 0
op
let v0 = v(xrow.xtile0.xcella.vg)
set v0 = "$&v0"
let v1 = v(xrow.xtile0.xcellb.vg)
set v1 = "$&v1"
let v2 = v(xrow.xtile1.xcella.vg)
set v2 = "$&v2"
let v3 = v(xrow.xtile1.xcellb.vg)
set v3 = "$&v3"
let v4 = v(xrow.xtile2.xcella.vg)
set v4 = "$&v4"
let v5 = v(xrow.xtile2.xcellb.vg)
set v5 = "$&v5"
let v6 = v(xrow.xtile3.xcella.vg)
set v6 = "$&v6"
let v7 = v(xrow.xtile3.xcellb.vg)
set v7 = "$&v7"
* add 1% of the input current and note the shift of the M1 gates
alter vcal1 = 13.5
op
let shift0 = v(xrow.xtile0.xcella.vg)-$v0
set s0 = "$&shift0"
let shift1 = v(xrow.xtile0.xcellb.vg)-$v1
set s1 = "$&shift1"
let shift2 = v(xrow.xtile1.xcella.vg)-$v2
set s2 = "$&shift2"
let shift3 = v(xrow.xtile1.xcellb.vg)-$v3
set s3 = "$&shift3"
let shift4 = v(xrow.xtile2.xcella.vg)-$v4
set s4 = "$&shift4"
let shift5 = v(xrow.xtile2.xcellb.vg)-$v5
set s5 = "$&shift5"
let shift6 = v(xrow.xtile3.xcella.vg)-$v6
set s6 = "$&shift6"
let shift7 = v(xrow.xtile3.xcellb.vg)-$v7
set s7 = "$&shift7"
alter vcal1 = 0
alter vcal2 = 0
dc vsup $corner 0.5 -0.005
let g0 = v(xrow.xtile0.xcella.vg)-$v0 + $s0
meas dc fail0 when g0=0 cross=1
let margin = $corner - fail0
set m8 = "$&margin"
let g1 = v(xrow.xtile0.xcellb.vg)-$v1 + $s1
meas dc fail1 when g1=0 cross=1
let margin = $corner - fail1
set m9 = "$&margin"
let g2 = v(xrow.xtile1.xcella.vg)-$v2 + $s2
meas dc fail2 when g2=0 cross=1
let margin = $corner - fail2
set m10 = "$&margin"
let g3 = v(xrow.xtile1.xcellb.vg)-$v3 + $s3
meas dc fail3 when g3=0 cross=1
let margin = $corner - fail3
set m11 = "$&margin"
let g4 = v(xrow.xtile2.xcella.vg)-$v4 + $s4
meas dc fail4 when g4=0 cross=1
let margin = $corner - fail4
set m12 = "$&margin"
let g5 = v(xrow.xtile2.xcellb.vg)-$v5 + $s5
meas dc fail5 when g5=0 cross=1
let margin = $corner - fail5
set m13 = "$&margin"
let g6 = v(xrow.xtile3.xcella.vg)-$v6 + $s6
meas dc fail6 when g6=0 cross=1
let margin = $corner - fail6
set m14 = "$&margin"
let g7 = v(xrow.xtile3.xcellb.vg)-$v7 + $s7
meas dc fail7 when g7=0 cross=1
let margin = $corner - fail7
set m15 = "$&margin"
let part = vector(8)
let part[0] = $m8
let part[1] = $m9
let part[2] = $m10
let part[3] = $m11
let part[4] = $m12
let part[5] = $m13
let part[6] = $m14
let part[7] = $m15
let part = vecmin(part)*1e3
echo "headroom_winner_mv = $&part"

let margins = vector(16)
let margins[0] = $m0
let margins[1] = $m1
let margins[2] = $m2
let margins[3] = $m3
let margins[4] = $m4
let margins[5] = $m5
let margins[6] = $m6
let margins[7] = $m7
let margins[8] = $m8
let margins[9] = $m9
let margins[10] = $m10
let margins[11] = $m11
let margins[12] = $m12
let margins[13] = $m13
let margins[14] = $m14
let margins[15] = $m15
let headroom_mv = vecmin(margins)*1e3
echo "headroom_mv = $&headroom_mv"
.endc

.end
