desfuse model read noise, one nulled cell in .noise

* supply through package resistance
vsup vdd_pkg 0 {vdd}
rpkg vdd_pkg VDDA 0.5

* host reference, 2 uA with 10 Mohm and 0.5 pF
iref_host 0 IREF 2u
rref IREF 0 10meg
cref IREF 0 0.5p

* row on, tilt off, converter at code 1
ron VDDA ON 1k
rtmag0 VDDA TMAG_A0 1k
rtmag1 TMAG_A1 0 1k
rtmag2 TMAG_A2 0 1k
rtp TP 0 1k
rtn TN 0 1k

xbias VDDA 0 IREF VBP VBPC VBN VBNC VBST BIAS_OK desfuse_bias
xtilt VDDA 0 VBN TMAG_A0 TMAG_A1 TMAG_A2 VTP desfuse_tiltdac
cbias_ok BIAS_OK 0 5f
xcell VDDA 0 VBP VBPC VBN VBNC VBST VTP ON TP TN O1 O2 desfuse_cell

* nulling loop, 1 uA per mV of imbalance
* The loop is noiseless and acts on signal and noise alike, so the input-referred noise is that
* of the balanced cell.
bnull 0 xcell.in1 i=1e-3*(v(xcell.in2)-v(xcell.in1))

* test current into neuron 1
iinject 0 xcell.in1 dc 0 ac 1

.control
set num_threads=1
op

* integrate from 100 kHz, a few key reads, to 20 MHz, the noise bandwidth of a 25 ns integration
noise v(xcell.in2, xcell.in1) iinject dec 20 100k 20meg
setplot noise2
let noise_na = inoise_total*1e9
echo "noise_na = $&noise_na"
.endc

.end
