desfuse supply headroom of the header, mirror and neuron stack

* Tighten reltol, because the winner-state ramp stops with a time step too small at the
* default once M1 runs at short length
.options reltol=1e-4

.include $ROOT/spice/desfuse_tile.spice
.include $ROOT/spice/desfuse_row.spice

* supply through package resistance: 6 us at the corner's, then down by 0.4 V over 20 us
vsup vdd_pkg 0 pwl(0 {vdd} 6u {vdd} 26u {vdd-0.4})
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
xtilt VDDA 0 VBN TMAG_A0 TMAG_A1 TMAG_A2 VTP desfuse_tiltdac
xrow VDDA 0 VBP VBPC VBN VBNC VBST VTP ON TP TN COLP0 COLN0 COLP1 COLN1 COLP2 COLN2 COLP3 COLN3 COLP4 COLN4 COLP5 COLN5 COLP6 COLN6 COLP7 COLN7 desfuse_row
cbias_ok BIAS_OK 0 5f

* calibration injection of 1% of the input current, in nA, from 3 us to 5 us
vcal1 cal1 0 pwl(0 0 3u 0 3.01u {cal1} 5u {cal1} 5.01u 0)
vcal2 cal2 0 pwl(0 0 3u 0 3.01u {cal2} 5u {cal2} 5.01u 0)
.param cal1=10 cal2=10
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

* balance: no tilt, every neuron carries its own 1 uA, held at balance by the nulling loop
alter vnull = 1
alter rtp_low 1k
alter rtp_high 1e12
tran 10n 26u 0 20n
meas tran base0 avg v(xrow.xtile0.xcella.vg) from=2.5u to=3u
meas tran cal0 avg v(xrow.xtile0.xcella.vg) from=4.5u to=5u
let g0 = v(xrow.xtile0.xcella.vg)-base0+(cal0-base0)
meas tran fail0 when g0=0 cross=last
let margin = 0.4*(fail0-6u)/20u
set m0 = "$&margin"
meas tran base1 avg v(xrow.xtile0.xcellb.vg) from=2.5u to=3u
meas tran cal1 avg v(xrow.xtile0.xcellb.vg) from=4.5u to=5u
let g1 = v(xrow.xtile0.xcellb.vg)-base1+(cal1-base1)
meas tran fail1 when g1=0 cross=last
let margin = 0.4*(fail1-6u)/20u
set m1 = "$&margin"
meas tran base2 avg v(xrow.xtile1.xcella.vg) from=2.5u to=3u
meas tran cal2 avg v(xrow.xtile1.xcella.vg) from=4.5u to=5u
let g2 = v(xrow.xtile1.xcella.vg)-base2+(cal2-base2)
meas tran fail2 when g2=0 cross=last
let margin = 0.4*(fail2-6u)/20u
set m2 = "$&margin"
meas tran base3 avg v(xrow.xtile1.xcellb.vg) from=2.5u to=3u
meas tran cal3 avg v(xrow.xtile1.xcellb.vg) from=4.5u to=5u
let g3 = v(xrow.xtile1.xcellb.vg)-base3+(cal3-base3)
meas tran fail3 when g3=0 cross=last
let margin = 0.4*(fail3-6u)/20u
set m3 = "$&margin"
meas tran base4 avg v(xrow.xtile2.xcella.vg) from=2.5u to=3u
meas tran cal4 avg v(xrow.xtile2.xcella.vg) from=4.5u to=5u
let g4 = v(xrow.xtile2.xcella.vg)-base4+(cal4-base4)
meas tran fail4 when g4=0 cross=last
let margin = 0.4*(fail4-6u)/20u
set m4 = "$&margin"
meas tran base5 avg v(xrow.xtile2.xcellb.vg) from=2.5u to=3u
meas tran cal5 avg v(xrow.xtile2.xcellb.vg) from=4.5u to=5u
let g5 = v(xrow.xtile2.xcellb.vg)-base5+(cal5-base5)
meas tran fail5 when g5=0 cross=last
let margin = 0.4*(fail5-6u)/20u
set m5 = "$&margin"
meas tran base6 avg v(xrow.xtile3.xcella.vg) from=2.5u to=3u
meas tran cal6 avg v(xrow.xtile3.xcella.vg) from=4.5u to=5u
let g6 = v(xrow.xtile3.xcella.vg)-base6+(cal6-base6)
meas tran fail6 when g6=0 cross=last
let margin = 0.4*(fail6-6u)/20u
set m6 = "$&margin"
meas tran base7 avg v(xrow.xtile3.xcellb.vg) from=2.5u to=3u
meas tran cal7 avg v(xrow.xtile3.xcellb.vg) from=4.5u to=5u
let g7 = v(xrow.xtile3.xcellb.vg)-base7+(cal7-base7)
meas tran fail7 when g7=0 cross=last
let margin = 0.4*(fail7-6u)/20u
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

* winner: TMAG = 7 plus tilt, neuron 1 wins with 1.35 uA; calibration into neuron 1 only
alter vnull = 0
alter rtp_low 1e12
alter rtp_high 1k
alterparam cal1=13.5
alterparam cal2=0
reset
tran 10n 26u 0 20n
meas tran base0 avg v(xrow.xtile0.xcella.vg) from=2.5u to=3u
meas tran cal0 avg v(xrow.xtile0.xcella.vg) from=4.5u to=5u
let g0 = v(xrow.xtile0.xcella.vg)-base0+(cal0-base0)
meas tran fail0 when g0=0 cross=last
let margin = 0.4*(fail0-6u)/20u
set m8 = "$&margin"
meas tran base1 avg v(xrow.xtile0.xcellb.vg) from=2.5u to=3u
meas tran cal1 avg v(xrow.xtile0.xcellb.vg) from=4.5u to=5u
let g1 = v(xrow.xtile0.xcellb.vg)-base1+(cal1-base1)
meas tran fail1 when g1=0 cross=last
let margin = 0.4*(fail1-6u)/20u
set m9 = "$&margin"
meas tran base2 avg v(xrow.xtile1.xcella.vg) from=2.5u to=3u
meas tran cal2 avg v(xrow.xtile1.xcella.vg) from=4.5u to=5u
let g2 = v(xrow.xtile1.xcella.vg)-base2+(cal2-base2)
meas tran fail2 when g2=0 cross=last
let margin = 0.4*(fail2-6u)/20u
set m10 = "$&margin"
meas tran base3 avg v(xrow.xtile1.xcellb.vg) from=2.5u to=3u
meas tran cal3 avg v(xrow.xtile1.xcellb.vg) from=4.5u to=5u
let g3 = v(xrow.xtile1.xcellb.vg)-base3+(cal3-base3)
meas tran fail3 when g3=0 cross=last
let margin = 0.4*(fail3-6u)/20u
set m11 = "$&margin"
meas tran base4 avg v(xrow.xtile2.xcella.vg) from=2.5u to=3u
meas tran cal4 avg v(xrow.xtile2.xcella.vg) from=4.5u to=5u
let g4 = v(xrow.xtile2.xcella.vg)-base4+(cal4-base4)
meas tran fail4 when g4=0 cross=last
let margin = 0.4*(fail4-6u)/20u
set m12 = "$&margin"
meas tran base5 avg v(xrow.xtile2.xcellb.vg) from=2.5u to=3u
meas tran cal5 avg v(xrow.xtile2.xcellb.vg) from=4.5u to=5u
let g5 = v(xrow.xtile2.xcellb.vg)-base5+(cal5-base5)
meas tran fail5 when g5=0 cross=last
let margin = 0.4*(fail5-6u)/20u
set m13 = "$&margin"
meas tran base6 avg v(xrow.xtile3.xcella.vg) from=2.5u to=3u
meas tran cal6 avg v(xrow.xtile3.xcella.vg) from=4.5u to=5u
let g6 = v(xrow.xtile3.xcella.vg)-base6+(cal6-base6)
meas tran fail6 when g6=0 cross=last
let margin = 0.4*(fail6-6u)/20u
set m14 = "$&margin"
meas tran base7 avg v(xrow.xtile3.xcellb.vg) from=2.5u to=3u
meas tran cal7 avg v(xrow.xtile3.xcellb.vg) from=4.5u to=5u
let g7 = v(xrow.xtile3.xcellb.vg)-base7+(cal7-base7)
meas tran fail7 when g7=0 cross=last
let margin = 0.4*(fail7-6u)/20u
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
