desfuse native unstable bits, one group of 10 cells over supply and temperature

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

* cell population, each with its restore stage on its own pulled-up column pair
xcell0 VDDA 0 VBP VBPC VBN VBNC VBST VTP ON TP TN O0A O0B desfuse_cell
xrst0 VDDA 0 O0A O0B ON CP0 CN0 desfuse_restore
rcp0 VDDA CP0 100k
rcn0 VDDA CN0 100k
xcell1 VDDA 0 VBP VBPC VBN VBNC VBST VTP ON TP TN O1A O1B desfuse_cell
xrst1 VDDA 0 O1A O1B ON CP1 CN1 desfuse_restore
rcp1 VDDA CP1 100k
rcn1 VDDA CN1 100k
xcell2 VDDA 0 VBP VBPC VBN VBNC VBST VTP ON TP TN O2A O2B desfuse_cell
xrst2 VDDA 0 O2A O2B ON CP2 CN2 desfuse_restore
rcp2 VDDA CP2 100k
rcn2 VDDA CN2 100k
xcell3 VDDA 0 VBP VBPC VBN VBNC VBST VTP ON TP TN O3A O3B desfuse_cell
xrst3 VDDA 0 O3A O3B ON CP3 CN3 desfuse_restore
rcp3 VDDA CP3 100k
rcn3 VDDA CN3 100k
xcell4 VDDA 0 VBP VBPC VBN VBNC VBST VTP ON TP TN O4A O4B desfuse_cell
xrst4 VDDA 0 O4A O4B ON CP4 CN4 desfuse_restore
rcp4 VDDA CP4 100k
rcn4 VDDA CN4 100k
xcell5 VDDA 0 VBP VBPC VBN VBNC VBST VTP ON TP TN O5A O5B desfuse_cell
xrst5 VDDA 0 O5A O5B ON CP5 CN5 desfuse_restore
rcp5 VDDA CP5 100k
rcn5 VDDA CN5 100k
xcell6 VDDA 0 VBP VBPC VBN VBNC VBST VTP ON TP TN O6A O6B desfuse_cell
xrst6 VDDA 0 O6A O6B ON CP6 CN6 desfuse_restore
rcp6 VDDA CP6 100k
rcn6 VDDA CN6 100k
xcell7 VDDA 0 VBP VBPC VBN VBNC VBST VTP ON TP TN O7A O7B desfuse_cell
xrst7 VDDA 0 O7A O7B ON CP7 CN7 desfuse_restore
rcp7 VDDA CP7 100k
rcn7 VDDA CN7 100k
xcell8 VDDA 0 VBP VBPC VBN VBNC VBST VTP ON TP TN O8A O8B desfuse_cell
xrst8 VDDA 0 O8A O8B ON CP8 CN8 desfuse_restore
rcp8 VDDA CP8 100k
rcn8 VDDA CN8 100k
xcell9 VDDA 0 VBP VBPC VBN VBNC VBST VTP ON TP TN O9A O9B desfuse_cell
xrst9 VDDA 0 O9A O9B ON CP9 CN9 desfuse_restore
rcp9 VDDA CP9 100k
rcn9 VDDA CN9 100k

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
