desfuse model wake time, bias block from a VDDA step

* VDDA steps up 20 ns after the host reference starts, through 20 ohm onto 10 pF
vsup sup 0 pwl(0 0 20n 0 25n {vdd})
rsup sup VDDA 20
cdec VDDA 0 10p

* host reference, 2 uA with 10 Mohm and 0.5 pF
iref_host 0 IREF pwl(0 0 1n 2u)
rref IREF 0 10meg
cref IREF 0 0.5p

xbias VDDA 0 IREF VBP VBPC VBN VBNC VBST BIAS_OK desfuse_bias
cbias_ok BIAS_OK 0 5f

* converter at code 1
rtmag0 VDDA TMAG_A0 1k
rtmag1 TMAG_A1 0 1k
rtmag2 TMAG_A2 0 1k
xtilt VDDA 0 VBN TMAG_A0 TMAG_A1 TMAG_A2 VTP desfuse_tiltdac

* gates of the 64 cells with ON low, lumped by area as in the bias block bench
xln0 0 VBN 0 0 sg13_lv_nmos w=16u l=1u
xln1 0 VBN 0 0 sg13_lv_nmos w=16u l=1u
xln2 0 VBN 0 0 sg13_lv_nmos w=16u l=1u
xln3 0 VBN 0 0 sg13_lv_nmos w=16u l=1u
xln4 0 VBN 0 0 sg13_lv_nmos w=16u l=1u
xln5 0 VBN 0 0 sg13_lv_nmos w=16u l=1u
xln6 0 VBN 0 0 sg13_lv_nmos w=16u l=1u
xln7 0 VBN 0 0 sg13_lv_nmos w=16u l=1u
xln8 0 VBN 0 0 sg13_lv_nmos w=16u l=1u
xln9 0 VBN 0 0 sg13_lv_nmos w=16u l=1u
xln10 0 VBN 0 0 sg13_lv_nmos w=16u l=1u
xln11 0 VBN 0 0 sg13_lv_nmos w=16u l=1u
xln12 0 VBN 0 0 sg13_lv_nmos w=16u l=1u
xln13 0 VBN 0 0 sg13_lv_nmos w=16u l=1u
xln14 0 VBN 0 0 sg13_lv_nmos w=16u l=1u
xln15 0 VBN 0 0 sg13_lv_nmos w=16u l=1u
xln16 0 VBN 0 0 sg13_lv_nmos w=16u l=1u
xln17 0 VBN 0 0 sg13_lv_nmos w=16u l=1u
xln18 0 VBN 0 0 sg13_lv_nmos w=16u l=1u
xln19 0 VBN 0 0 sg13_lv_nmos w=16u l=1u
xln20 0 VBN 0 0 sg13_lv_nmos w=16u l=1u
xln21 0 VBN 0 0 sg13_lv_nmos w=16u l=1u
xln22 0 VBN 0 0 sg13_lv_nmos w=16u l=1u
xln23 0 VBN 0 0 sg13_lv_nmos w=16u l=1u
xln24 0 VBN 0 0 sg13_lv_nmos w=16u l=1u
xln25 0 VBN 0 0 sg13_lv_nmos w=16u l=1u
xlc0 0 VBNC 0 0 sg13_lv_nmos w=16u l=0.5u
xlc1 0 VBNC 0 0 sg13_lv_nmos w=16u l=0.5u
xlc2 0 VBNC 0 0 sg13_lv_nmos w=16u l=0.5u
xlc3 0 VBNC 0 0 sg13_lv_nmos w=16u l=0.5u
xlc4 0 VBNC 0 0 sg13_lv_nmos w=16u l=0.5u
xlc5 0 VBNC 0 0 sg13_lv_nmos w=16u l=0.5u
xlc6 0 VBNC 0 0 sg13_lv_nmos w=16u l=0.5u
xlc7 0 VBNC 0 0 sg13_lv_nmos w=16u l=0.5u
xlp0 VDDA VBP VDDA VDDA sg13_lv_pmos w=6.4u l=0.2u
xlp1 VDDA VBP VDDA VDDA sg13_lv_pmos w=6.4u l=0.2u
xlp2 VDDA VBP VDDA VDDA sg13_lv_pmos w=6.4u l=0.2u
xlp3 VDDA VBP VDDA VDDA sg13_lv_pmos w=6.4u l=0.2u
xls0 VDDA VBST VDDA VDDA sg13_lv_pmos w=16u l=1u
xls1 VDDA VBST VDDA VDDA sg13_lv_pmos w=16u l=1u
xls2 VDDA VBST VDDA VDDA sg13_lv_pmos w=16u l=1u
xls3 VDDA VBST VDDA VDDA sg13_lv_pmos w=16u l=1u
xls4 VDDA VBST VDDA VDDA sg13_lv_pmos w=16u l=1u
xls5 VDDA VBST VDDA VDDA sg13_lv_pmos w=16u l=1u
xls6 VDDA VBST VDDA VDDA sg13_lv_pmos w=16u l=1u
xls7 VDDA VBST VDDA VDDA sg13_lv_pmos w=16u l=1u
cpc VBPC 0 34f

.save v(VDDA) v(BIAS_OK)

.control
set num_threads=1
tran 0.1n 600n

* time the last rise of BIAS_OK from the start of the VDDA step
meas tran vfinal find v(VDDA) at=590n
meas tran okfinal find v(BIAS_OK) at=590n
let half = vfinal/2
meas tran t_ok when v(BIAS_OK)=$&half rise=last
let bias_ok_high = okfinal gt half
let wake_ns = (t_ok - 20n)*1e9
echo "bias_ok_high = $&bias_ok_high"
echo "wake_ns = $&wake_ns"
.endc

.end
