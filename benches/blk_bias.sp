desfuse_bias block bench

* Step VDDA up 100 ns after the host reference starts
vsup sup 0 pwl(0 0 100n 0 105n {vdd-0.015})
rsup sup vdda 20
cdec vdda 0 10p
vam vdda vdda_b 0

* Source the host reference, 2 uA with 10 Mohm and 0.5 pF
iref 0 iref pwl(0 0 1n 2u)
rhost iref 0 10meg
chost iref 0 0.5p
xbias vdda_b 0 iref vbp vbpc vbn vbnc vbst ok desfuse_bias

* Leave the reference pin of a second instance open
rhost2 iref2 0 10meg
chost2 iref2 0 0.5p
xopen vdda 0 iref2 vbp2 vbpc2 vbn2 vbnc2 vbst2 ok2 desfuse_bias

* Sweep the reference of a third instance for the detector threshold
vsup3 vdda3 0 {vdd-0.015}
ith 0 iref3 1u
rhost3 iref3 0 10meg
xthr vdda3 0 iref3 vbp3 vbpc3 vbn3 vbnc3 vbst3 ok3 desfuse_bias

* Load the bias nets with the gates of 64 cells with ON low, lumped by area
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

* Measure the biases with the cell's own devices
vsnk sd 0 0.6
xsc sd vbnc sx 0 sg13_lv_nmos w=1u l=0.5u
xsu0 sx vbn 0 0 sg13_lv_nmos w=0.5u l=1u
xsu1 sx vbn 0 0 sg13_lv_nmos w=0.5u l=1u
xsu2 sx vbn 0 0 sg13_lv_nmos w=0.5u l=1u
xsu3 sx vbn 0 0 sg13_lv_nmos w=0.5u l=1u
vmir md 0 0.6
xmu ms vbp vdda vdda sg13_lv_pmos w=1u l=1u
xmc md vbpc ms vdda sg13_lv_pmos w=1u l=0.3u
vstd std 0 {vdd-0.415}
xstu std vbst vdda vdda sg13_lv_pmos w=0.5u l=1u

.options method=gear reltol=1e-4
.save v(vdda3) v(vdda) v(vbp) v(vbpc) v(vbn) v(vbnc) v(vbst) v(ok) v(ok2) v(ok3) v(sx) v(ms) i(vam) i(vsnk) i(vmir) i(vstd)
.control
set num_threads=1

* Find the reference current at which BIAS_OK rises
dc ith 0.2u 1.5u 0.01u
let vh3 = v(vdda3)[0]/2
meas dc ith_on when v(ok3)=vh3 rise=1
let iref_threshold_ua = ith_on*1e6
print iref_threshold_ua

* Settle the cell currents to 0.5% and the cascode gates to 0.5%
tran 0.5n 1.5u
let ibn = -i(vsnk)/4
let ibp = i(vmir)
let ibst = i(vstd)
meas tran fbn find ibn at=1.45u
meas tran fbp find ibp at=1.45u
meas tran fst find ibst at=1.45u
meas tran fnc find v(vbnc) at=1.45u
meas tran fpc find v(vbpc) at=1.45u
meas tran t_up when v(vdda)=0.5 rise=1
let tb = time*((abs(ibn/fbn-1) gt 0.005) + (abs(ibp/fbp-1) gt 0.005) + (abs(ibst/fst-1) gt 0.005) gt 0)
let settle_ns = (vecmax(tb)-t_up)*1e9
let tv = time*((abs(v(vbnc)/fnc-1) gt 0.005) + (abs(v(vbpc)/fpc-1) gt 0.005) gt 0)
let vbias_settle_ns = (vecmax(tv)-t_up)*1e9
meas tran iavg avg i(vam) from=1.3u to=1.45u
let i_bias_ua = iavg*1e6
meas tran vbp_v find v(vbp) at=1.45u
let vbp = vbp_v
meas tran vdd_v find v(vdda) at=1.45u
let ibn_ua = fbn*1e6
let ibp_ua = fbp*1e6
let ibst_ua = fst*1e6
meas tran vx find v(sx) at=1.45u
let vx_mv = vx*1000
meas tran vms find v(ms) at=1.45u
let vsd_mv = (vdd_v-vms)*1000
meas tran vok find v(ok) at=1.45u
meas tran vok2 find v(ok2) at=1.45u
let bias_ok_on = vok gt vdd_v/2
let bias_ok_open = vok2 gt vdd_v/2
print settle_ns
print vbias_settle_ns
print i_bias_ua
print vbp
print ibn_ua
print ibp_ua
print ibst_ua
print vx_mv
print vsd_mv
print bias_ok_on
print bias_ok_open
.endc
.end
