desfuse native unstable bits, one group of 10 cells over supply and temperature

* Use SPICE3's fixed gmin ladder of 10 steps, which fails fast and hands over to source stepping.
* With the nulling loop closed, ngspice's default dynamic gmin stepping crept for about an hour on
* one group at tt sample 2.
.options gminsteps=10

* supply through package resistance; VDDA is taken straight from VDD instead of through the
* header, so that every supply point is exact
vsup vdd_pkg 0 {vdd}
rpkg vdd_pkg VDDA 0.5

* host reference, 2 uA with 10 Mohm and 0.5 pF
iref_host 0 IREF 2u
rref IREF 0 10meg
cref IREF 0 0.5p

* controls from the sequencer's buffers, through 1 kohm
ron VDDA ON 1k
rtmag0 VDDA TMAG_A0 1k
rtmag1 TMAG_A1 0 1k
rtmag2 TMAG_A2 0 1k
rtp TP 0 1k
rtn TN 0 1k

xbias VDDA 0 IREF VBP VBPC VBN VBNC VBST BIAS_OK desfuse_bias
xtilt VDDA 0 VBN TMAG_A0 TMAG_A1 TMAG_A2 VTP desfuse_tiltdac
cbias_ok BIAS_OK 0 5f

* cell population
* The restore stages are left out: their inputs draw no DC current, and at a nulled cell's balanced
* outputs their inverters sit at the trip point, where they made a group's run 2.7 times as long at tt.
xcell0 VDDA 0 VBP VBPC VBN VBNC VBST VTP ON TP TN O0A O0B desfuse_cell
xcell1 VDDA 0 VBP VBPC VBN VBNC VBST VTP ON TP TN O1A O1B desfuse_cell
xcell2 VDDA 0 VBP VBPC VBN VBNC VBST VTP ON TP TN O2A O2B desfuse_cell
xcell3 VDDA 0 VBP VBPC VBN VBNC VBST VTP ON TP TN O3A O3B desfuse_cell
xcell4 VDDA 0 VBP VBPC VBN VBNC VBST VTP ON TP TN O4A O4B desfuse_cell
xcell5 VDDA 0 VBP VBPC VBN VBNC VBST VTP ON TP TN O5A O5B desfuse_cell
xcell6 VDDA 0 VBP VBPC VBN VBNC VBST VTP ON TP TN O6A O6B desfuse_cell
xcell7 VDDA 0 VBP VBPC VBN VBNC VBST VTP ON TP TN O7A O7B desfuse_cell
xcell8 VDDA 0 VBP VBPC VBN VBNC VBST VTP ON TP TN O8A O8B desfuse_cell
xcell9 VDDA 0 VBP VBPC VBN VBNC VBST VTP ON TP TN O9A O9B desfuse_cell

* nulling loop for the thresholds, 1 uA per mV of imbalance while vnull is 1
vnull null 0 dc 0
bnull0 0 xcell0.in1 i=v(null)*1e-3*(v(xcell0.in2)-v(xcell0.in1))
bnull1 0 xcell1.in1 i=v(null)*1e-3*(v(xcell1.in2)-v(xcell1.in1))
bnull2 0 xcell2.in1 i=v(null)*1e-3*(v(xcell2.in2)-v(xcell2.in1))
bnull3 0 xcell3.in1 i=v(null)*1e-3*(v(xcell3.in2)-v(xcell3.in1))
bnull4 0 xcell4.in1 i=v(null)*1e-3*(v(xcell4.in2)-v(xcell4.in1))
bnull5 0 xcell5.in1 i=v(null)*1e-3*(v(xcell5.in2)-v(xcell5.in1))
bnull6 0 xcell6.in1 i=v(null)*1e-3*(v(xcell6.in2)-v(xcell6.in1))
bnull7 0 xcell7.in1 i=v(null)*1e-3*(v(xcell7.in2)-v(xcell7.in1))
bnull8 0 xcell8.in1 i=v(null)*1e-3*(v(xcell8.in2)-v(xcell8.in1))
bnull9 0 xcell9.in1 i=v(null)*1e-3*(v(xcell9.in2)-v(xcell9.in1))

.save v(vdd_pkg) v(xcell0.in1) v(xcell0.in2) v(xcell1.in1) v(xcell1.in2) v(xcell2.in1) v(xcell2.in2) v(xcell3.in1) v(xcell3.in2) v(xcell4.in1) v(xcell4.in2) v(xcell5.in1) v(xcell5.in2) v(xcell6.in1) v(xcell6.in2) v(xcell7.in1) v(xcell7.in2) v(xcell8.in1) v(xcell8.in2) v(xcell9.in1) v(xcell9.in2)

.control
set num_threads=1

* thresholds at the corner's own supply and temperature, in nA
alter vnull = 1
op
let t = 1e6*(v(xcell0.in2)-v(xcell0.in1))
echo "threshold 0 $&t"
let t = 1e6*(v(xcell1.in2)-v(xcell1.in1))
echo "threshold 1 $&t"
let t = 1e6*(v(xcell2.in2)-v(xcell2.in1))
echo "threshold 2 $&t"
let t = 1e6*(v(xcell3.in2)-v(xcell3.in1))
echo "threshold 3 $&t"
let t = 1e6*(v(xcell4.in2)-v(xcell4.in1))
echo "threshold 4 $&t"
let t = 1e6*(v(xcell5.in2)-v(xcell5.in1))
echo "threshold 5 $&t"
let t = 1e6*(v(xcell6.in2)-v(xcell6.in1))
echo "threshold 6 $&t"
let t = 1e6*(v(xcell7.in2)-v(xcell7.in1))
echo "threshold 7 $&t"
let t = 1e6*(v(xcell8.in2)-v(xcell8.in1))
echo "threshold 8 $&t"
let t = 1e6*(v(xcell9.in2)-v(xcell9.in1))
echo "threshold 9 $&t"

* thresholds over -20, 42.5 and 105 C at 1.08, 1.2 and 1.32 V, continued from point to point;
* the sign of a threshold is the opposite of the zero-tilt read
dc temp -20 105 62.5 vsup 1.08 1.32 0.12
let t = 1e6*(v(xcell0.in2)-v(xcell0.in1))
let a0 = t[0]
let a1 = t[1]
let a2 = t[2]
let a3 = t[3]
let a4 = t[4]
let a5 = t[5]
let a6 = t[6]
let a7 = t[7]
let a8 = t[8]
echo "grid 0 $&a0 $&a1 $&a2 $&a3 $&a4 $&a5 $&a6 $&a7 $&a8"
let t = 1e6*(v(xcell1.in2)-v(xcell1.in1))
let a0 = t[0]
let a1 = t[1]
let a2 = t[2]
let a3 = t[3]
let a4 = t[4]
let a5 = t[5]
let a6 = t[6]
let a7 = t[7]
let a8 = t[8]
echo "grid 1 $&a0 $&a1 $&a2 $&a3 $&a4 $&a5 $&a6 $&a7 $&a8"
let t = 1e6*(v(xcell2.in2)-v(xcell2.in1))
let a0 = t[0]
let a1 = t[1]
let a2 = t[2]
let a3 = t[3]
let a4 = t[4]
let a5 = t[5]
let a6 = t[6]
let a7 = t[7]
let a8 = t[8]
echo "grid 2 $&a0 $&a1 $&a2 $&a3 $&a4 $&a5 $&a6 $&a7 $&a8"
let t = 1e6*(v(xcell3.in2)-v(xcell3.in1))
let a0 = t[0]
let a1 = t[1]
let a2 = t[2]
let a3 = t[3]
let a4 = t[4]
let a5 = t[5]
let a6 = t[6]
let a7 = t[7]
let a8 = t[8]
echo "grid 3 $&a0 $&a1 $&a2 $&a3 $&a4 $&a5 $&a6 $&a7 $&a8"
let t = 1e6*(v(xcell4.in2)-v(xcell4.in1))
let a0 = t[0]
let a1 = t[1]
let a2 = t[2]
let a3 = t[3]
let a4 = t[4]
let a5 = t[5]
let a6 = t[6]
let a7 = t[7]
let a8 = t[8]
echo "grid 4 $&a0 $&a1 $&a2 $&a3 $&a4 $&a5 $&a6 $&a7 $&a8"
let t = 1e6*(v(xcell5.in2)-v(xcell5.in1))
let a0 = t[0]
let a1 = t[1]
let a2 = t[2]
let a3 = t[3]
let a4 = t[4]
let a5 = t[5]
let a6 = t[6]
let a7 = t[7]
let a8 = t[8]
echo "grid 5 $&a0 $&a1 $&a2 $&a3 $&a4 $&a5 $&a6 $&a7 $&a8"
let t = 1e6*(v(xcell6.in2)-v(xcell6.in1))
let a0 = t[0]
let a1 = t[1]
let a2 = t[2]
let a3 = t[3]
let a4 = t[4]
let a5 = t[5]
let a6 = t[6]
let a7 = t[7]
let a8 = t[8]
echo "grid 6 $&a0 $&a1 $&a2 $&a3 $&a4 $&a5 $&a6 $&a7 $&a8"
let t = 1e6*(v(xcell7.in2)-v(xcell7.in1))
let a0 = t[0]
let a1 = t[1]
let a2 = t[2]
let a3 = t[3]
let a4 = t[4]
let a5 = t[5]
let a6 = t[6]
let a7 = t[7]
let a8 = t[8]
echo "grid 7 $&a0 $&a1 $&a2 $&a3 $&a4 $&a5 $&a6 $&a7 $&a8"
let t = 1e6*(v(xcell8.in2)-v(xcell8.in1))
let a0 = t[0]
let a1 = t[1]
let a2 = t[2]
let a3 = t[3]
let a4 = t[4]
let a5 = t[5]
let a6 = t[6]
let a7 = t[7]
let a8 = t[8]
echo "grid 8 $&a0 $&a1 $&a2 $&a3 $&a4 $&a5 $&a6 $&a7 $&a8"
let t = 1e6*(v(xcell9.in2)-v(xcell9.in1))
let a0 = t[0]
let a1 = t[1]
let a2 = t[2]
let a3 = t[3]
let a4 = t[4]
let a5 = t[5]
let a6 = t[6]
let a7 = t[7]
let a8 = t[8]
echo "grid 9 $&a0 $&a1 $&a2 $&a3 $&a4 $&a5 $&a6 $&a7 $&a8"
.endc

.end
