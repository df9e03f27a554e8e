desfuse_tiltdac block bench

* supply: VDDA steps up 100 ns after the host reference starts
vsup sup 0 pwl(0 0 100n 0 105n {vdd-0.015})
rsup sup vdda 20
cdec vdda 0 10p

* bias block with the host reference and the array gate load
iref 0 iref pwl(0 0 1n 2u)
rhost iref 0 10meg
chost iref 0 0.5p
xbias vdda 0 iref vbp vbpc vbn vbnc vbst ok desfuse_bias
xln0 0 vbn 0 0 sg13_lv_nmos w=16u l=1u
xln1 0 vbn 0 0 sg13_lv_nmos w=16u l=1u
xln2 0 vbn 0 0 sg13_lv_nmos w=16u l=1u
xln3 0 vbn 0 0 sg13_lv_nmos w=16u l=1u
xln4 0 vbn 0 0 sg13_lv_nmos w=16u l=1u
xln5 0 vbn 0 0 sg13_lv_nmos w=16u l=1u
xln6 0 vbn 0 0 sg13_lv_nmos w=16u l=1u
xln7 0 vbn 0 0 sg13_lv_nmos w=16u l=1u
xln8 0 vbn 0 0 sg13_lv_nmos w=16u l=1u
xln9 0 vbn 0 0 sg13_lv_nmos w=16u l=1u
xln10 0 vbn 0 0 sg13_lv_nmos w=16u l=1u
xln11 0 vbn 0 0 sg13_lv_nmos w=16u l=1u
xln12 0 vbn 0 0 sg13_lv_nmos w=16u l=1u
xln13 0 vbn 0 0 sg13_lv_nmos w=16u l=1u
xln14 0 vbn 0 0 sg13_lv_nmos w=16u l=1u
xln15 0 vbn 0 0 sg13_lv_nmos w=16u l=1u
xln16 0 vbn 0 0 sg13_lv_nmos w=16u l=1u
xln17 0 vbn 0 0 sg13_lv_nmos w=16u l=1u
xln18 0 vbn 0 0 sg13_lv_nmos w=16u l=1u
xln19 0 vbn 0 0 sg13_lv_nmos w=16u l=1u
xln20 0 vbn 0 0 sg13_lv_nmos w=16u l=1u
xln21 0 vbn 0 0 sg13_lv_nmos w=16u l=1u
xln22 0 vbn 0 0 sg13_lv_nmos w=16u l=1u
xln23 0 vbn 0 0 sg13_lv_nmos w=16u l=1u
xln24 0 vbn 0 0 sg13_lv_nmos w=16u l=1u
xln25 0 vbn 0 0 sg13_lv_nmos w=16u l=1u
xlc0 0 vbnc 0 0 sg13_lv_nmos w=16u l=0.5u
xlc1 0 vbnc 0 0 sg13_lv_nmos w=16u l=0.5u
xlc2 0 vbnc 0 0 sg13_lv_nmos w=16u l=0.5u
xlc3 0 vbnc 0 0 sg13_lv_nmos w=16u l=0.5u
xlc4 0 vbnc 0 0 sg13_lv_nmos w=16u l=0.5u
xlc5 0 vbnc 0 0 sg13_lv_nmos w=16u l=0.5u
xlc6 0 vbnc 0 0 sg13_lv_nmos w=16u l=0.5u
xlc7 0 vbnc 0 0 sg13_lv_nmos w=16u l=0.5u
xlp0 vdda vbp vdda vdda sg13_lv_pmos w=16u l=1u
xlp1 vdda vbp vdda vdda sg13_lv_pmos w=16u l=1u
xlp2 vdda vbp vdda vdda sg13_lv_pmos w=16u l=1u
xlp3 vdda vbp vdda vdda sg13_lv_pmos w=16u l=1u
xlp4 vdda vbp vdda vdda sg13_lv_pmos w=16u l=1u
xlp5 vdda vbp vdda vdda sg13_lv_pmos w=16u l=1u
xlp6 vdda vbp vdda vdda sg13_lv_pmos w=16u l=1u
xlp7 vdda vbp vdda vdda sg13_lv_pmos w=16u l=1u
xls0 vdda vbst vdda vdda sg13_lv_pmos w=16u l=1u
xls1 vdda vbst vdda vdda sg13_lv_pmos w=16u l=1u
xls2 vdda vbst vdda vdda sg13_lv_pmos w=16u l=1u
xls3 vdda vbst vdda vdda sg13_lv_pmos w=16u l=1u
xls4 vdda vbst vdda vdda sg13_lv_pmos w=16u l=1u
xls5 vdda vbst vdda vdda sg13_lv_pmos w=16u l=1u
xls6 vdda vbst vdda vdda sg13_lv_pmos w=16u l=1u
xls7 vdda vbst vdda vdda sg13_lv_pmos w=16u l=1u
cpc vbpc 0 34f

* converter, code set by b0 to b2 when VDDA rises
.param b0=1 b1=0 b2=0
va0 a0s 0 pwl(0 0 100n 0 100.1n {b0*vdd})
ra0 a0s a0 500
va1 a1s 0 pwl(0 0 100n 0 100.1n {b1*vdd})
ra1 a1s a1 500
va2 a2s 0 pwl(0 0 100n 0 100.1n {b2*vdd})
ra2 a2s a2 500
vidac vdda vddac 0
xdac vddac 0 vbn a0 a1 a2 vtp desfuse_tiltdac

* gates of 128 tilt sources, lumped, with the wiring
xtp0 vdda vtp vdda vdda sg13_lv_pmos w=4.8u l=2u
xtp1 vdda vtp vdda vdda sg13_lv_pmos w=4.8u l=2u
xtp2 vdda vtp vdda vdda sg13_lv_pmos w=4.8u l=2u
xtp3 vdda vtp vdda vdda sg13_lv_pmos w=4.8u l=2u
xtp4 vdda vtp vdda vdda sg13_lv_pmos w=4.8u l=2u
xtp5 vdda vtp vdda vdda sg13_lv_pmos w=4.8u l=2u
xtp6 vdda vtp vdda vdda sg13_lv_pmos w=4.8u l=2u
xtp7 vdda vtp vdda vdda sg13_lv_pmos w=4.8u l=2u
cwp vtp 0 150f

* one cell tilt source with its row switch, drain at the neuron input level
xps psw vtp vdda vdda sg13_lv_pmos w=0.3u l=2u
xpsw ps 0 psw vdda sg13_lv_pmos w=0.3u l=0.13u
vps ps 0 0.55

* cell sink unit under the cell cascode, the current the converter copies
vun un 0 0.6
xunc un vbnc unx 0 sg13_lv_nmos w=0.25u l=0.5u
xunu unx vbn 0 0 sg13_lv_nmos w=0.5u l=1u

.options method=gear reltol=1e-4
.save v(vdda) v(vbn) v(vtp) i(vps) i(vidac) i(vun)
.control
set num_threads=1
let lin_err_pct = 0
let dac_err_pct = 0
let i_unit_na = 0
let settle_max_ns = 0
let monotonic = 1
let ps_last = 0
* results live in the constants plot, because every run opens a new plot
let src_1 = 0
let stl_1 = 0
let ivd_1 = 0
let src_2 = 0
let stl_2 = 0
let ivd_2 = 0
let src_3 = 0
let stl_3 = 0
let ivd_3 = 0
let src_4 = 0
let stl_4 = 0
let ivd_4 = 0
let src_5 = 0
let stl_5 = 0
let ivd_5 = 0
let src_6 = 0
let stl_6 = 0
let ivd_6 = 0
let src_7 = 0
let stl_7 = 0
let ivd_7 = 0
foreach k 1 2 3 4 5 6 7
 echo wake-up at code $k
 let b0 = $k % 2
 let b1 = floor($k/2) % 2
 let b2 = floor($k/4) % 2
 alterparam b0 = $&b0
 alterparam b1 = $&b1
 alterparam b2 = $&b2
 reset
 tran 0.5n 1.6u
 meas tran t_up when v(vdda)=0.5 rise=1
 let ip = i(vps)
 let iv = i(vidac)
 meas tran fp find ip at=1.6u
 meas tran fv avg iv from=1.4u to=1.6u
 meas tran fu find i(vun) at=1.6u
 let step = -fu*60e-9/0.5e-6
 let late = time gt t_up
 let outside = abs(ip/fp-1) gt 0.02
 let settle = (vecmax(time*outside*late)-t_up)*1e9
 let src_$k = fp*1e9
 let stl_$k = settle
 let ivd_$k = fv*1e6
 echo code $k done
 let e = 100*abs(fp/(60e-9*$k)-1)
 if e > lin_err_pct
  let lin_err_pct = e
 end
 let e = 100*abs(fp/(step*$k)-1)
 if e > dac_err_pct
  let dac_err_pct = e
 end
 let i_unit_na = -fu*1e9
 if settle > settle_max_ns
  let settle_max_ns = settle
 end
 if fp <= ps_last
  let monotonic = 0
 end
 let ps_last = fp
end
let i_tilt_src_1_na = src_1
print i_tilt_src_1_na
let i_tilt_src_2_na = src_2
print i_tilt_src_2_na
let i_tilt_src_3_na = src_3
print i_tilt_src_3_na
let i_tilt_src_4_na = src_4
print i_tilt_src_4_na
let i_tilt_src_5_na = src_5
print i_tilt_src_5_na
let i_tilt_src_6_na = src_6
print i_tilt_src_6_na
let i_tilt_src_7_na = src_7
print i_tilt_src_7_na
let settle_code1_ns = stl_1
print settle_code1_ns
let settle_code2_ns = stl_2
print settle_code2_ns
let settle_code3_ns = stl_3
print settle_code3_ns
let settle_code4_ns = stl_4
print settle_code4_ns
let settle_code5_ns = stl_5
print settle_code5_ns
let settle_code6_ns = stl_6
print settle_code6_ns
let settle_code7_ns = stl_7
print settle_code7_ns
let i_vdda_1_ua = ivd_1
print i_vdda_1_ua
let i_vdda_7_ua = ivd_7
print i_vdda_7_ua
print i_unit_na lin_err_pct dac_err_pct settle_max_ns monotonic
.endc
.end
