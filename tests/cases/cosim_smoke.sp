desfuse_seq co-simulation smoke test

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include $ROOT/benches/seq_cosim.inc

.param vdd=1.2
.temp 27

* Supply and host
vvdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 10n 200p 200p 24.8n 50n)
vrst rst_n 0 pwl(0 0 50n 0 50.2n {vdd})
ven en 0 pwl(0 0 130n 0 130.2n {vdd})

* Tilt code 2 and a present reference
vtmag2 tmag2 0 0
vtmag1 tmag1 0 {vdd}
vtmag0 tmag0 0 0
vbias bias_ok 0 {vdd}

* Columns that read 1 in every cell
vcolp colp 0 {vdd}
vcoln coln 0 0

xseq vdd 0 clk rst_n en tmag2 tmag1 tmag0 bias_ok
+ colp colp colp colp colp colp colp colp
+ coln coln coln coln coln coln coln coln
+ pwr_on row_on7 row_on6 row_on5 row_on4 row_on3 row_on2 row_on1 row_on0 tp tn tmag_a2 tmag_a1 tmag_a0
+ row_valid row_addr2 row_addr1 row_addr0
+ row_data7 row_data6 row_data5 row_data4 row_data3 row_data2 row_data1 row_data0
+ row_mask7 row_mask6 row_mask5 row_mask4 row_mask3 row_mask2 row_mask1 row_mask0
+ key_valid key_err desfuse_seq_drv vdd={vdd}

* Load the buffers with a row's gate wiring
cpwr_on pwr_on 0 20f
crow_on7 row_on7 0 20f
crow_on6 row_on6 0 20f
crow_on5 row_on5 0 20f
crow_on4 row_on4 0 20f
crow_on3 row_on3 0 20f
crow_on2 row_on2 0 20f
crow_on1 row_on1 0 20f
crow_on0 row_on0 0 20f
ctp tp 0 20f
ctn tn 0 20f
ctmag_a2 tmag_a2 0 20f
ctmag_a1 tmag_a1 0 20f
ctmag_a0 tmag_a0 0 20f

.save v(en) v(pwr_on) v(row_on0) v(row_on1) v(row_on2) v(row_on3) v(row_on4) v(row_on5)
+ v(row_on6) v(row_on7) v(tp) v(tn) v(tmag_a1) v(row_valid) v(row_addr0) v(row_addr1) v(row_addr2)
+ v(row_data0) v(row_data1) v(row_data2) v(row_data3) v(row_data4) v(row_data5) v(row_data6)
+ v(row_data7) v(row_mask0) v(row_mask1) v(row_mask2) v(row_mask3) v(row_mask4) v(row_mask5)
+ v(row_mask6) v(row_mask7) v(key_valid) v(key_err)

.control
set num_threads=1
set noinit

* Preset the measures so that a failed one fails the checks
let t_en = 0
let t_pwr_on = -1
let t_valid = -1
let t_key_valid = -1
let t_pwr_off = -1
let tmag_a1_on = 0
let t_row0 = -1
let t_row1 = -1
let t_row2 = -1
let t_row3 = -1
let t_row4 = -1
let t_row5 = -1
let t_row6 = -1
let t_row7 = -1
let t_row0_last = -1
let t_tp = -1
let t_tn = -1
let key_err_end = 1

tran 1n 2.2u

* Time the power-up, the first row and the key
meas tran t_en when v(en)=0.6 rise=1
meas tran t_pwr_on when v(pwr_on)=0.6 rise=1
meas tran t_valid when v(row_valid)=0.6 rise=1
meas tran t_key_valid when v(key_valid)=0.6 rise=1
meas tran t_pwr_off when v(pwr_on)=0.6 fall=1
meas tran tmag_a1_on find v(tmag_a1) at=1u
meas tran key_err_end find v(key_err) at=2.15u

* Time the first rise of each row select
meas tran t_row0 when v(row_on0)=0.6 rise=1
meas tran t_row1 when v(row_on1)=0.6 rise=1
meas tran t_row2 when v(row_on2)=0.6 rise=1
meas tran t_row3 when v(row_on3)=0.6 rise=1
meas tran t_row4 when v(row_on4)=0.6 rise=1
meas tran t_row5 when v(row_on5)=0.6 rise=1
meas tran t_row6 when v(row_on6)=0.6 rise=1
meas tran t_row7 when v(row_on7)=0.6 rise=1
meas tran t_row0_last when v(row_on0)=0.6 rise=3
meas tran t_tp when v(tp)=0.6 rise=1
meas tran t_tn when v(tn)=0.6 rise=1

* Read row 0 half a cycle after ROW_VALID
let t_probe = t_valid + 25e-9
let addr = 0
let data = 0
let mask = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7
  meas tran level find v(row_data$bit) at=$&t_probe
  let data = data + weight * (level gt 0.6)
  meas tran level find v(row_mask$bit) at=$&t_probe
  let mask = mask + weight * (level gt 0.6)
  let weight = 2 * weight
end
let weight = 1
foreach bit 0 1 2
  meas tran level find v(row_addr$bit) at=$&t_probe
  let addr = addr + weight * (level gt 0.6)
  let weight = 2 * weight
end

let t_valid_ns = (t_valid - t_en) * 1e9
let t_pwr_on_ns = (t_pwr_on - t_en) * 1e9
let t_wake_ns = (t_row0 - t_pwr_on) * 1e9
let t_key_ns = (t_key_valid - t_en) * 1e9
print t_pwr_on_ns t_wake_ns t_key_ns addr data mask
print t_valid_ns

* Check the sequence
let ok = 1
if t_wake_ns lt 399 or t_wake_ns gt 401
  echo "FAIL: first ROW_ON is not 8 cycles after PWR_ON"
  let ok = 0
end
let gap1 = (t_row1 - t_row0) * 1e9
let gap2 = (t_row2 - t_row0) * 1e9
if gap1 lt 49 or gap1 gt 51 or gap2 lt 299 or gap2 gt 301
  echo "FAIL: rows 1 and 2 do not start 50 ns and 300 ns after row 0"
  let ok = 0
end
if t_row3 le t_row2 or t_row4 le t_row3 or t_row5 le t_row4 or t_row6 le t_row5 or t_row7 le t_row6
  echo "FAIL: rows are not switched on in order"
  let ok = 0
end
let gap_last = (t_row0_last - t_row0) * 1e9
let gap_tp = (t_tp - t_row0) * 1e9
let gap_tn = (t_tn - t_tp) * 1e9
if gap_last lt 199 or gap_last gt 201 or gap_tp lt 99 or gap_tp gt 101 or gap_tn lt 99 or gap_tn gt 101
  echo "FAIL: row 0 is not read at 0, 100 and 200 ns with TP then TN"
  let ok = 0
end
if tmag_a1_on lt 1.1
  echo "FAIL: TMAG_A is not 2 during the reads"
  let ok = 0
end
if addr ne 0 or data ne 255 or mask ne 0
  echo "FAIL: row 0 is not delivered as 0xFF with no mask"
  let ok = 0
end
let gap_off = abs(t_pwr_off - t_key_valid) * 1e9
if t_valid lt 0 or t_valid_ns gt 800 or t_key_valid lt 0 or gap_off gt 1 or key_err_end gt 0.6
  echo "FAIL: row 0 late, or no clean power-down after the key"
  let ok = 0
end
if ok eq 1
  echo "cosim_smoke: PASS"
  quit 0
end
echo "cosim_smoke: FAIL"
quit 1
.endc

.end
