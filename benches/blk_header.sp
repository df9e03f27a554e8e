desfuse_header block bench

* Load two headers with 110 uA, at the corner supply and 0.1 V below it
vsa vdd_a 0 {vdd}
vpa pon_a 0 {vdd}
ila vdda_a 0 110u
xdca vdd_a vdda_a pon_a
+ a_colp0 a_colp1 a_colp2 a_colp3 a_colp4 a_colp5 a_colp6 a_colp7 a_coln0 a_coln1 a_coln2 a_coln3 a_coln4 a_coln5 a_coln6 a_coln7
+ ok_a 0 desfuse_header
vsb vdd_b 0 {vdd-0.1}
vpb pon_b 0 {vdd-0.1}
ilb vdda_b 0 110u
xdcb vdd_b vdda_b pon_b
+ b_colp0 b_colp1 b_colp2 b_colp3 b_colp4 b_colp5 b_colp6 b_colp7 b_coln0 b_coln1 b_coln2 b_coln3 b_coln4 b_coln5 b_coln6 b_coln7
+ ok_b 0 desfuse_header

* Hold every column of a third header at 0 V
vsd vdd_d 0 {vdd}
vpd pon_d 0 {vdd}
rld vdda_d 0 {vdd/100u}
xpull vdd_d vdda_d pon_d
+ d_colp0 d_colp1 d_colp2 d_colp3 d_colp4 d_colp5 d_colp6 d_colp7 d_coln0 d_coln1 d_coln2 d_coln3 d_coln4 d_coln5 d_coln6 d_coln7
+ ok_d 0 desfuse_header
vcol_colp0 d_colp0 0 0
vcol_colp1 d_colp1 0 0
vcol_colp2 d_colp2 0 0
vcol_colp3 d_colp3 0 0
vcol_colp4 d_colp4 0 0
vcol_colp5 d_colp5 0 0
vcol_colp6 d_colp6 0 0
vcol_colp7 d_colp7 0 0
vcol_coln0 d_coln0 0 0
vcol_coln1 d_coln1 0 0
vcol_coln2 d_coln2 0 0
vcol_coln3 d_coln3 0 0
vcol_coln4 d_coln4 0 0
vcol_coln5 d_coln5 0 0
vcol_coln6 d_coln6 0 0
vcol_coln7 d_coln7 0 0

* Run standby, wake-up and a read on a fourth header
vsup sup 0 {vdd}
rsup sup vdd_c 0.5
vpon pon_src 0 pwl(0 0 0.6u 0 0.6001u {vdd})
rpon pon_src pon_c 500
xtr vdd_c vdda_c pon_c
+ c_colp0 c_colp1 c_colp2 c_colp3 c_colp4 c_colp5 c_colp6 c_colp7 c_coln0 c_coln1 c_coln2 c_coln3 c_coln4 c_coln5 c_coln6 c_coln7
+ ok_c 0 desfuse_header
vam vdda_c load 0
rload load 0 {vdd/100u}
* Draw 200 fC in 2 ns as a row of eight cells turns on
irow load 0 pwl(0 0 1.2u 0 1.2002u 100u 1.2018u 100u 1.202u 0)
* Pull COLP0 low through a restore stage from 1.30 to 1.35 us
vrs rs 0 pwl(0 0 1.3u 0 1.3001u {vdd} 1.35u {vdd} 1.3501u 0)
xrs1 c_colp0 rs rsm 0 sg13_lv_nmos w=1u l=0.13u
xrs2 rsm rs 0 0 sg13_lv_nmos w=1u l=0.13u
* Tie BIAS_OK to a weak pull-up to show the clamp
vok okpull 0 {vdd}
rok ok_c okpull 10meg
* Load each column with 60 fF
ccol_colp0 c_colp0 0 60f
ccol_colp1 c_colp1 0 60f
ccol_colp2 c_colp2 0 60f
ccol_colp3 c_colp3 0 60f
ccol_colp4 c_colp4 0 60f
ccol_colp5 c_colp5 0 60f
ccol_colp6 c_colp6 0 60f
ccol_colp7 c_colp7 0 60f
ccol_coln0 c_coln0 0 60f
ccol_coln1 c_coln1 0 60f
ccol_coln2 c_coln2 0 60f
ccol_coln3 c_coln3 0 60f
ccol_coln4 c_coln4 0 60f
ccol_coln5 c_coln5 0 60f
ccol_coln6 c_coln6 0 60f
ccol_coln7 c_coln7 0 60f


.options method=gear reltol=1e-4
.save v(sup) v(vdd_a) v(vdda_a) v(vdd_b) v(vdda_b) i(vcol_colp0) i(vcol_colp1) i(vcol_colp2) i(vcol_colp3) i(vcol_colp4) i(vcol_colp5) i(vcol_colp6) i(vcol_colp7) i(vcol_coln0) i(vcol_coln1) i(vcol_coln2) i(vcol_coln3) i(vcol_coln4) i(vcol_coln5) i(vcol_coln6) i(vcol_coln7)
+ v(vdd_c) v(vdda_c) v(pon_c) v(c_colp0) v(c_coln7) v(ok_c) v(rs) i(vam) i(vsup)
.control
set num_threads=1

* Measure drops and pull-up currents at DC
op
let drop_mv = 1000*(v(vdd_a)-v(vdda_a))
let drop_low_mv = 1000*(v(vdd_b)-v(vdda_b))
print drop_mv drop_low_mv
let pullup_ua_min = 1e3
let pullup_ua_max = 0
let x = 1e6*i(vcol_colp0)
if x < pullup_ua_min
let pullup_ua_min = x
end
if x > pullup_ua_max
let pullup_ua_max = x
end
let x = 1e6*i(vcol_colp1)
if x < pullup_ua_min
let pullup_ua_min = x
end
if x > pullup_ua_max
let pullup_ua_max = x
end
let x = 1e6*i(vcol_colp2)
if x < pullup_ua_min
let pullup_ua_min = x
end
if x > pullup_ua_max
let pullup_ua_max = x
end
let x = 1e6*i(vcol_colp3)
if x < pullup_ua_min
let pullup_ua_min = x
end
if x > pullup_ua_max
let pullup_ua_max = x
end
let x = 1e6*i(vcol_colp4)
if x < pullup_ua_min
let pullup_ua_min = x
end
if x > pullup_ua_max
let pullup_ua_max = x
end
let x = 1e6*i(vcol_colp5)
if x < pullup_ua_min
let pullup_ua_min = x
end
if x > pullup_ua_max
let pullup_ua_max = x
end
let x = 1e6*i(vcol_colp6)
if x < pullup_ua_min
let pullup_ua_min = x
end
if x > pullup_ua_max
let pullup_ua_max = x
end
let x = 1e6*i(vcol_colp7)
if x < pullup_ua_min
let pullup_ua_min = x
end
if x > pullup_ua_max
let pullup_ua_max = x
end
let x = 1e6*i(vcol_coln0)
if x < pullup_ua_min
let pullup_ua_min = x
end
if x > pullup_ua_max
let pullup_ua_max = x
end
let x = 1e6*i(vcol_coln1)
if x < pullup_ua_min
let pullup_ua_min = x
end
if x > pullup_ua_max
let pullup_ua_max = x
end
let x = 1e6*i(vcol_coln2)
if x < pullup_ua_min
let pullup_ua_min = x
end
if x > pullup_ua_max
let pullup_ua_max = x
end
let x = 1e6*i(vcol_coln3)
if x < pullup_ua_min
let pullup_ua_min = x
end
if x > pullup_ua_max
let pullup_ua_max = x
end
let x = 1e6*i(vcol_coln4)
if x < pullup_ua_min
let pullup_ua_min = x
end
if x > pullup_ua_max
let pullup_ua_max = x
end
let x = 1e6*i(vcol_coln5)
if x < pullup_ua_min
let pullup_ua_min = x
end
if x > pullup_ua_max
let pullup_ua_max = x
end
let x = 1e6*i(vcol_coln6)
if x < pullup_ua_min
let pullup_ua_min = x
end
if x > pullup_ua_max
let pullup_ua_max = x
end
let x = 1e6*i(vcol_coln7)
if x < pullup_ua_min
let pullup_ua_min = x
end
if x > pullup_ua_max
let pullup_ua_max = x
end
print pullup_ua_min pullup_ua_max

* Measure standby, wake-up, read drop and column recovery
tran 0.1n 1.7u
meas tran i_leak avg i(vam) from=0.3u to=0.6u
let leak_na = i_leak*1e9
meas tran i_vdd avg i(vsup) from=0.3u to=0.6u
let i_vdd_na = -i_vdd*1e9
meas tran col_off avg v(c_colp0) from=0.3u to=0.6u
let col_off_mv = col_off*1000
meas tran ok_off avg v(ok_c) from=0.3u to=0.6u
let bias_ok_off_mv = ok_off*1000
let vhalf = v(sup)[0]/2
let v90 = 0.9*v(sup)[0]
meas tran t_on when v(pon_c)=vhalf rise=1
meas tran vfin avg v(vdda_c) from=1.1u to=1.19u
let tw = time*(abs(v(vdda_c)-vfin) gt 0.01)*(time lt 1.19u)
let wake_ns = (vecmax(tw)-t_on)*1e9
let dv = v(vdd_c)-v(vdda_c)
meas tran drop_dc avg dv from=1.15u to=1.2u
let drop_dc_mv = drop_dc*1000
meas tran drop_pk max dv from=1.2u to=1.65u
let drop_peak_mv = drop_pk*1000
meas tran col_low avg v(c_colp0) from=1.34u to=1.35u
let col_low_mv = col_low*1000
meas tran t_rel when v(rs)=vhalf fall=1
meas tran t_col when v(c_colp0)=v90 rise=1 from=1.35u
let col_rise_ns = (t_col-t_rel)*1e9
print leak_na
print i_vdd_na
print col_off_mv
print bias_ok_off_mv
print wake_ns
print drop_dc_mv
print drop_peak_mv
print col_low_mv
print col_rise_ns
.endc
.end
