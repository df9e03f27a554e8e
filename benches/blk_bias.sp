desfuse_bias block bench

* Instantiates desfuse_bias and, for the kick case, desfuse_cell.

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

* Headroom: a fourth instance on its own supply, swept down by 165 mV in DC, with a cell
* mirror copy at 0.575 V
vsup4 vdda4 x4 {vdd-0.015}
vdel4 x4 0 0
iref4 0 iref4 2u
rhost4 iref4 0 10meg
xhr vdda4 0 iref4 vbp4 vbpc4 vbn4 vbnc4 vbst4 ok4 desfuse_bias
vmir4 md4 0 0.575
xmu4 ms4 vbp4 vdda4 vdda4 sg13_lv_pmos w=0.2u l=0.2u
xmc4 md4 vbpc4 ms4 vdda4 sg13_lv_pmos w=0.5u l=0.15u

* Kick: a fifth instance with one row of 8 real cells, ON through 1 kohm with 1 ns edges,
* 50 ns on and 50 ns off from 300 ns, and the gate load of the other 56 cells lumped
vsup5 sup5 0 {vdd-0.015}
rsup5 sup5 vdda5 20
cdec5 vdda5 0 10p
iref5 0 iref5 2u
rhost5 iref5 0 10meg
chost5 iref5 0 0.5p
xkb vdda5 0 iref5 vbp5 vbpc5 vbn5 vbnc5 vbst5 ok5 desfuse_bias
von5 onr5 0 pulse(0 {vdd} 300n 1n 1n 49n 100n)
ron5 onr5 on5 1k
vz5 z5 0 0
xk0 vdda5 0 vbp5 vbpc5 vbn5 vbnc5 vbst5 vdda5 on5 z5 z5 ko10 ko20 desfuse_cell
xk1 vdda5 0 vbp5 vbpc5 vbn5 vbnc5 vbst5 vdda5 on5 z5 z5 ko11 ko21 desfuse_cell
xk2 vdda5 0 vbp5 vbpc5 vbn5 vbnc5 vbst5 vdda5 on5 z5 z5 ko12 ko22 desfuse_cell
xk3 vdda5 0 vbp5 vbpc5 vbn5 vbnc5 vbst5 vdda5 on5 z5 z5 ko13 ko23 desfuse_cell
xk4 vdda5 0 vbp5 vbpc5 vbn5 vbnc5 vbst5 vdda5 on5 z5 z5 ko14 ko24 desfuse_cell
xk5 vdda5 0 vbp5 vbpc5 vbn5 vbnc5 vbst5 vdda5 on5 z5 z5 ko15 ko25 desfuse_cell
xk6 vdda5 0 vbp5 vbpc5 vbn5 vbnc5 vbst5 vdda5 on5 z5 z5 ko16 ko26 desfuse_cell
xk7 vdda5 0 vbp5 vbpc5 vbn5 vbnc5 vbst5 vdda5 on5 z5 z5 ko17 ko27 desfuse_cell
xkln0 0 vbn5 0 0 sg13_lv_nmos w=14u l=1u
xkln1 0 vbn5 0 0 sg13_lv_nmos w=14u l=1u
xkln2 0 vbn5 0 0 sg13_lv_nmos w=14u l=1u
xkln3 0 vbn5 0 0 sg13_lv_nmos w=14u l=1u
xkln4 0 vbn5 0 0 sg13_lv_nmos w=14u l=1u
xkln5 0 vbn5 0 0 sg13_lv_nmos w=14u l=1u
xkln6 0 vbn5 0 0 sg13_lv_nmos w=14u l=1u
xkln7 0 vbn5 0 0 sg13_lv_nmos w=14u l=1u
xkln8 0 vbn5 0 0 sg13_lv_nmos w=14u l=1u
xkln9 0 vbn5 0 0 sg13_lv_nmos w=14u l=1u
xkln10 0 vbn5 0 0 sg13_lv_nmos w=14u l=1u
xkln11 0 vbn5 0 0 sg13_lv_nmos w=14u l=1u
xkln12 0 vbn5 0 0 sg13_lv_nmos w=14u l=1u
xkln13 0 vbn5 0 0 sg13_lv_nmos w=14u l=1u
xkln14 0 vbn5 0 0 sg13_lv_nmos w=14u l=1u
xkln15 0 vbn5 0 0 sg13_lv_nmos w=14u l=1u
xkln16 0 vbn5 0 0 sg13_lv_nmos w=14u l=1u
xkln17 0 vbn5 0 0 sg13_lv_nmos w=14u l=1u
xkln18 0 vbn5 0 0 sg13_lv_nmos w=14u l=1u
xkln19 0 vbn5 0 0 sg13_lv_nmos w=14u l=1u
xkln20 0 vbn5 0 0 sg13_lv_nmos w=14u l=1u
xkln21 0 vbn5 0 0 sg13_lv_nmos w=14u l=1u
xkln22 0 vbn5 0 0 sg13_lv_nmos w=14u l=1u
xkln23 0 vbn5 0 0 sg13_lv_nmos w=14u l=1u
xkln24 0 vbn5 0 0 sg13_lv_nmos w=14u l=1u
xkln25 0 vbn5 0 0 sg13_lv_nmos w=14u l=1u
xklc0 0 vbnc5 0 0 sg13_lv_nmos w=16u l=0.5u
xklc1 0 vbnc5 0 0 sg13_lv_nmos w=16u l=0.5u
xklc2 0 vbnc5 0 0 sg13_lv_nmos w=16u l=0.5u
xklc3 0 vbnc5 0 0 sg13_lv_nmos w=16u l=0.5u
xklc4 0 vbnc5 0 0 sg13_lv_nmos w=16u l=0.5u
xklc5 0 vbnc5 0 0 sg13_lv_nmos w=16u l=0.5u
xklc6 0 vbnc5 0 0 sg13_lv_nmos w=16u l=0.5u
xklp0 vdda5 vbp5 vdda5 vdda5 sg13_lv_pmos w=5.6u l=0.2u
xklp1 vdda5 vbp5 vdda5 vdda5 sg13_lv_pmos w=5.6u l=0.2u
xklp2 vdda5 vbp5 vdda5 vdda5 sg13_lv_pmos w=5.6u l=0.2u
xklp3 vdda5 vbp5 vdda5 vdda5 sg13_lv_pmos w=5.6u l=0.2u
xkls0 vdda5 vbst5 vdda5 vdda5 sg13_lv_pmos w=16u l=1u
xkls1 vdda5 vbst5 vdda5 vdda5 sg13_lv_pmos w=16u l=1u
xkls2 vdda5 vbst5 vdda5 vdda5 sg13_lv_pmos w=16u l=1u
xkls3 vdda5 vbst5 vdda5 vdda5 sg13_lv_pmos w=16u l=1u
xkls4 vdda5 vbst5 vdda5 vdda5 sg13_lv_pmos w=16u l=1u
xkls5 vdda5 vbst5 vdda5 vdda5 sg13_lv_pmos w=16u l=1u
xkls6 vdda5 vbst5 vdda5 vdda5 sg13_lv_pmos w=16u l=1u
ckpc vbpc5 0 30f

* Load the bias nets with the gates of 64 cells with ON low, lumped by area (VBP: 128 mirror
* units of 0.2 um by 0.2 um; VBPC: the off switches of the cascode gates)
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
xlp0 vdda vbp vdda vdda sg13_lv_pmos w=6.4u l=0.2u
xlp1 vdda vbp vdda vdda sg13_lv_pmos w=6.4u l=0.2u
xlp2 vdda vbp vdda vdda sg13_lv_pmos w=6.4u l=0.2u
xlp3 vdda vbp vdda vdda sg13_lv_pmos w=6.4u l=0.2u
xls0 vdda vbst vdda vdda sg13_lv_pmos w=16u l=1u
xls1 vdda vbst vdda vdda sg13_lv_pmos w=16u l=1u
xls2 vdda vbst vdda vdda sg13_lv_pmos w=16u l=1u
xls3 vdda vbst vdda vdda sg13_lv_pmos w=16u l=1u
xls4 vdda vbst vdda vdda sg13_lv_pmos w=16u l=1u
xls5 vdda vbst vdda vdda sg13_lv_pmos w=16u l=1u
xls6 vdda vbst vdda vdda sg13_lv_pmos w=16u l=1u
xls7 vdda vbst vdda vdda sg13_lv_pmos w=16u l=1u
cpc vbpc 0 34f

* Measure the biases with the cell's own devices (mirror unit and cascode of the new cell)
vsnk sd 0 0.6
xsc sd vbnc sx 0 sg13_lv_nmos w=1u l=0.5u
xsu0 sx vbn 0 0 sg13_lv_nmos w=0.5u l=1u
xsu1 sx vbn 0 0 sg13_lv_nmos w=0.5u l=1u
xsu2 sx vbn 0 0 sg13_lv_nmos w=0.5u l=1u
xsu3 sx vbn 0 0 sg13_lv_nmos w=0.5u l=1u
vmir md 0 0.6
xmu ms vbp vdda vdda sg13_lv_pmos w=0.2u l=0.2u
xmc md vbpc ms vdda sg13_lv_pmos w=0.5u l=0.15u
vstd std 0 {vdd-0.415}
xstu std vbst vdda vdda sg13_lv_pmos w=0.5u l=1u

.options method=gear reltol=1e-4
.save v(vdda4) v(vdda5) v(vbp5) v(vbpc5) v(on5) v(xk0.s1) v(xk0.s2) v(xk0.in1) v(xk0.in2) v(xk3.s1) @n.xk0.xmp1.nsg13_lv_pmos[vdss] @n.xk0.xmp2.nsg13_lv_pmos[vdss] @n.xk0.xmc1.nsg13_lv_pmos[vdss] v(xk0.pc) i(vmir4) @n.xmu.nsg13_lv_pmos[vdss] v(vdda3) v(vdda) v(vbp) v(vbpc) v(vbn) v(vbnc) v(vbst) v(ok) v(ok2) v(ok3) v(sx) v(ms) i(vam) i(vsnk) i(vmir) i(vstd)
.control
set num_threads=1

* Find the reference current at which BIAS_OK rises
dc ith 0.2u 1.5u 0.01u
let vh3 = v(vdda3)[0]/2
meas dc ith_on when v(ok3)=vh3 rise=1
let iref_threshold_ua = ith_on*1e6
print iref_threshold_ua

* Headroom: the cell mirror copy at 0.575 V as VDDA falls by 165 mV
dc vdel4 -0.165 0 0.005
let ihr = i(vmir4)
let ihr0 = ihr[length(ihr)-1]
let hr_dev_pct = vecmax(abs(ihr/ihr0-1))*100
print hr_dev_pct

* Settle the cell currents to 0.5% and the cascode gates to 0.5%
tran 0.25n 1.5u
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

* Time BIAS_OK from VDDA at 0.5 V
let vh_ok = vdd_v/2
meas tran t_ok when v(ok)=vh_ok rise=1
let bias_ok_ns = (t_ok-t_up)*1e9
print bias_ok_ns

* Mirror margin at the settled point: source-drain voltage above the model's vdss
meas tran vdss_m find @n.xmu.nsg13_lv_pmos[vdss] at=1.45u
let vsd_margin_mv = vsd_mv - vdss_m*1000
print vsd_margin_mv

* Kick: excursion of VBPC and VBP within 40 ns after each ON rise, against the value just
* before it, and the time back within 2 mV; the cell mirror margin from 10 to 50 ns
let kpc = 0
let kp = 0
let krec = 0
let kend = 0
let kmar = 1
let kmar1 = 1
let k = 0
while k < 12
  let t0 = 300n + k*100n
  let w40 = (time gt t0) * (time lt t0+40n)
  let w50 = (time gt t0) * (time lt t0+50n)
  let wrd = (time gt t0+10n) * (time lt t0+50n)
  let tb = (time lt t0-0.5n)*(time gt t0-1.5n)
  let vpc0 = vecmax(tb*v(vbpc5)) 
  let vp0 = vecmax(tb*v(vbp5))
  let dpc = vecmax(abs(v(vbpc5)-vpc0)*w40)
  let dp = vecmax(abs(v(vbp5)-vp0)*w40)
  let trc = vecmax(time*w50*((abs(v(vbpc5)-vpc0) gt 2m) + (abs(v(vbp5)-vp0) gt 2m) gt 0)) - t0
  let m1 = vecmin(wrd*(v(vdda5)-v(xk0.s1)-@n.xk0.xmp1.nsg13_lv_pmos[vdss]) + (1-wrd))
  let m2 = vecmin(wrd*(v(vdda5)-v(xk0.s2)-@n.xk0.xmp2.nsg13_lv_pmos[vdss]) + (1-wrd))
  let de = vecmax(abs(v(vbpc5)-vpc0)*(time gt t0+48n)*(time lt t0+49n))
  if de gt kend
    let kend = de
  end
  if dpc gt kpc
    let kpc = dpc
  end
  if dp gt kp
    let kp = dp
  end
  if trc gt krec
    let krec = trc
  end
  if m1 lt kmar
    let kmar = m1
  end
  if m2 lt kmar
    let kmar = m2
  end
  let k = k + 1
end
let kick_vbpc_mv = kpc*1000
let kick_vbp_mv = kp*1000
let kick_rec_ns = krec*1e9
let kick_margin_mv = kmar*1000
let kick_end_mv = kend*1000
print kick_vbpc_mv
print kick_vbp_mv
print kick_rec_ns
print kick_margin_mv
print kick_end_mv
.endc
.end
