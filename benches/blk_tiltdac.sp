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

* converter at code 1
va0_c1 a0_c1s 0 pwl(0 0 100n 0 100.1n {1*vdd})
ra0_c1 a0_c1s a0_c1 500
va1_c1 a1_c1s 0 pwl(0 0 100n 0 100.1n {0*vdd})
ra1_c1 a1_c1s a1_c1 500
va2_c1 a2_c1s 0 pwl(0 0 100n 0 100.1n {0*vdd})
ra2_c1 a2_c1s a2_c1 500
xdac_c1 vdda 0 vbn a0_c1 a1_c1 a2_c1 vtp_c1 vtn_c1 desfuse_tiltdac
* gate load of 128 tilt sources and 128 tilt sinks
xlt0_c1 vdda vtp_c1 vdda vdda sg13_lv_pmos w=8u l=4u
xlt1_c1 vdda vtp_c1 vdda vdda sg13_lv_pmos w=8u l=4u
xlt2_c1 vdda vtp_c1 vdda vdda sg13_lv_pmos w=8u l=4u
xlt3_c1 vdda vtp_c1 vdda vdda sg13_lv_pmos w=8u l=4u
xlt4_c1 vdda vtp_c1 vdda vdda sg13_lv_pmos w=8u l=4u
xlt5_c1 vdda vtp_c1 vdda vdda sg13_lv_pmos w=8u l=4u
xlt6_c1 vdda vtp_c1 vdda vdda sg13_lv_pmos w=8u l=4u
xlt7_c1 vdda vtp_c1 vdda vdda sg13_lv_pmos w=8u l=4u
xlk0_c1 0 vtn_c1 0 0 sg13_lv_nmos w=8u l=4u
xlk1_c1 0 vtn_c1 0 0 sg13_lv_nmos w=8u l=4u
xlk2_c1 0 vtn_c1 0 0 sg13_lv_nmos w=8u l=4u
xlk3_c1 0 vtn_c1 0 0 sg13_lv_nmos w=8u l=4u
xlk4_c1 0 vtn_c1 0 0 sg13_lv_nmos w=8u l=4u
xlk5_c1 0 vtn_c1 0 0 sg13_lv_nmos w=8u l=4u
xlk6_c1 0 vtn_c1 0 0 sg13_lv_nmos w=8u l=4u
xlk7_c1 0 vtn_c1 0 0 sg13_lv_nmos w=8u l=4u
* cell tilt devices, drains at the neuron input level
vps_c1 ps_c1 0 0.55
xps_c1 ps_c1 vtp_c1 vdda vdda sg13_lv_pmos w=0.5u l=4u
vns_c1 ns_c1 0 0.55
xns_c1 ns_c1 vtn_c1 0 0 sg13_lv_nmos w=0.5u l=4u

* converter at code 7
va0_c7 a0_c7s 0 pwl(0 0 100n 0 100.1n {1*vdd})
ra0_c7 a0_c7s a0_c7 500
va1_c7 a1_c7s 0 pwl(0 0 100n 0 100.1n {1*vdd})
ra1_c7 a1_c7s a1_c7 500
va2_c7 a2_c7s 0 pwl(0 0 100n 0 100.1n {1*vdd})
ra2_c7 a2_c7s a2_c7 500
xdac_c7 vdda 0 vbn a0_c7 a1_c7 a2_c7 vtp_c7 vtn_c7 desfuse_tiltdac
* gate load of 128 tilt sources and 128 tilt sinks
xlt0_c7 vdda vtp_c7 vdda vdda sg13_lv_pmos w=8u l=4u
xlt1_c7 vdda vtp_c7 vdda vdda sg13_lv_pmos w=8u l=4u
xlt2_c7 vdda vtp_c7 vdda vdda sg13_lv_pmos w=8u l=4u
xlt3_c7 vdda vtp_c7 vdda vdda sg13_lv_pmos w=8u l=4u
xlt4_c7 vdda vtp_c7 vdda vdda sg13_lv_pmos w=8u l=4u
xlt5_c7 vdda vtp_c7 vdda vdda sg13_lv_pmos w=8u l=4u
xlt6_c7 vdda vtp_c7 vdda vdda sg13_lv_pmos w=8u l=4u
xlt7_c7 vdda vtp_c7 vdda vdda sg13_lv_pmos w=8u l=4u
xlk0_c7 0 vtn_c7 0 0 sg13_lv_nmos w=8u l=4u
xlk1_c7 0 vtn_c7 0 0 sg13_lv_nmos w=8u l=4u
xlk2_c7 0 vtn_c7 0 0 sg13_lv_nmos w=8u l=4u
xlk3_c7 0 vtn_c7 0 0 sg13_lv_nmos w=8u l=4u
xlk4_c7 0 vtn_c7 0 0 sg13_lv_nmos w=8u l=4u
xlk5_c7 0 vtn_c7 0 0 sg13_lv_nmos w=8u l=4u
xlk6_c7 0 vtn_c7 0 0 sg13_lv_nmos w=8u l=4u
xlk7_c7 0 vtn_c7 0 0 sg13_lv_nmos w=8u l=4u
* cell tilt devices, drains at the neuron input level
vps_c7 ps_c7 0 0.55
xps_c7 ps_c7 vtp_c7 vdda vdda sg13_lv_pmos w=0.5u l=4u
vns_c7 ns_c7 0 0.55
xns_c7 ns_c7 vtn_c7 0 0 sg13_lv_nmos w=0.5u l=4u

* converter stepped through the codes at DC, on its own supply and bias
vsup_s vdda_s 0 {vdd-0.015}
iref_s 0 iref_s 2u
rhost_s iref_s 0 10meg
xbias_s vdda_s 0 iref_s vbp_s vbpc_s vbn_s vbnc_s vbst_s ok_s desfuse_bias
va0_s a0_ss 0 0
ra0_s a0_ss a0_s 500
va1_s a1_ss 0 0
ra1_s a1_ss a1_s 500
va2_s a2_ss 0 0
ra2_s a2_ss a2_s 500
xdac_s vdda_s 0 vbn_s a0_s a1_s a2_s vtp_s vtn_s desfuse_tiltdac
* cell tilt devices, drains at the neuron input level
vps_s ps_s 0 0.55
xps_s ps_s vtp_s vdda_s vdda_s sg13_lv_pmos w=0.5u l=4u
vns_s ns_s 0 0.55
xns_s ns_s vtn_s 0 0 sg13_lv_nmos w=0.5u l=4u

.options method=gear reltol=1e-4
.save v(vdda) v(vdda_s) i(vps_c1) i(vns_c1) i(vps_c7) i(vns_c7) i(vps_s) i(vns_s)
.control
set num_threads=1
* step the DC converter through the codes
let lin_err_pct = 0
let monotonic = 1
let ps_last = 0
let ns_last = 0
op
let vtmp = v(vdda_s)
set vhs = "$&vtmp"
foreach k 1 2 3 4 5 6 7
 let b0 = $k % 2
 let b1 = floor($k/2) % 2
 let b2 = floor($k/4) % 2
 alter va0_s dc = 0
 alter va1_s dc = 0
 alter va2_s dc = 0
 if b0 > 0
  alter va0_s dc = $vhs
 end
 if b1 > 0
  alter va1_s dc = $vhs
 end
 if b2 > 0
  alter va2_s dc = $vhs
 end
 op
 let ips = i(vps_s)
 let ins = -i(vns_s)
 let eps = 100*abs(ips/(50e-9*$k)-1)
 let ens = 100*abs(ins/(50e-9*$k)-1)
 if eps > lin_err_pct
 let lin_err_pct = eps
 end
 if ens > lin_err_pct
 let lin_err_pct = ens
 end
 if ips <= ps_last
 let monotonic = 0
 end
 if ins <= ns_last
 let monotonic = 0
 end
 let ps_last = ips
 let ns_last = ins
end
print lin_err_pct
print monotonic
tran 0.5n 2.5u
let ip1 = i(vps_c1)
let in1 = -i(vns_c1)
let ip7 = i(vps_c7)
let in7 = -i(vns_c7)
meas tran fp1 find ip1 at=2.45u
meas tran fn1 find in1 at=2.45u
meas tran fp7 find ip7 at=2.45u
meas tran fn7 find in7 at=2.45u
meas tran t_up when v(vdda)=0.5 rise=1
let t1 = time*((abs(ip1/fp1-1) gt 0.01) + (abs(in1/fn1-1) gt 0.01) gt 0)
let t7 = time*((abs(ip7/fp7-1) gt 0.01) + (abs(in7/fn7-1) gt 0.01) gt 0)
let settle_code1_ns = (vecmax(t1)-t_up)*1e9
let settle_code7_ns = (vecmax(t7)-t_up)*1e9
let i_tilt_src_1_na = fp1*1e9
let i_tilt_snk_1_na = fn1*1e9
let i_tilt_src_7_na = fp7*1e9
let i_tilt_snk_7_na = fn7*1e9
print i_tilt_src_1_na
print i_tilt_snk_1_na
print i_tilt_src_7_na
print i_tilt_snk_7_na
print settle_code1_ns
print settle_code7_ns
.endc
.end
