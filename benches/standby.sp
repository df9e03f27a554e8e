desfuse standby current, enable low with the reference left on

.include $ROOT/spice/desfuse_tile.spice
.include $ROOT/spice/desfuse_row.spice
.include $ROOT/spice/desfuse_array.spice
.include $ROOT/spice/desfuse_analog.spice

* supply through package resistance
vsup vdd_pkg 0 {vdd}
rpkg vdd_pkg VDD 0.5

* controls held low by the sequencer, through an output resistance of 1 kohm
vlow low 0 0
rdrv_pwr_on low PWR_ON 1k
rdrv_row_on0 low ROW_ON0 1k
rdrv_row_on1 low ROW_ON1 1k
rdrv_row_on2 low ROW_ON2 1k
rdrv_row_on3 low ROW_ON3 1k
rdrv_row_on4 low ROW_ON4 1k
rdrv_row_on5 low ROW_ON5 1k
rdrv_row_on6 low ROW_ON6 1k
rdrv_row_on7 low ROW_ON7 1k
rdrv_tp low TP 1k
rdrv_tn low TN 1k
rdrv_tmag_a0 low TMAG_A0 1k
rdrv_tmag_a1 low TMAG_A1 1k
rdrv_tmag_a2 low TMAG_A2 1k

* host reference left on, 2 uA with 10 Mohm and 0.5 pF
iref_host 0 IREF 2u
rref IREF 0 10meg
cref IREF 0 0.5p

* column pins loaded as by the sequencer's inputs
ccolp0 COLP0 0 5f
ccoln0 COLN0 0 5f
ccolp1 COLP1 0 5f
ccoln1 COLN1 0 5f
ccolp2 COLP2 0 5f
ccoln2 COLN2 0 5f
ccolp3 COLP3 0 5f
ccoln3 COLN3 0 5f
ccolp4 COLP4 0 5f
ccoln4 COLN4 0 5f
ccolp5 COLP5 0 5f
ccoln5 COLN5 0 5f
ccolp6 COLP6 0 5f
ccoln6 COLN6 0 5f
ccolp7 COLP7 0 5f
ccoln7 COLN7 0 5f
cbias_ok BIAS_OK 0 5f

xmacro VDD 0 IREF PWR_ON ROW_ON0 ROW_ON1 ROW_ON2 ROW_ON3 ROW_ON4 ROW_ON5 ROW_ON6 ROW_ON7 TP TN TMAG_A0 TMAG_A1 TMAG_A2 COLP0 COLN0 COLP1 COLN1 COLP2 COLN2 COLP3 COLN3 COLP4 COLN4 COLP5 COLN5 COLP6 COLN6 COLP7 COLN7 BIAS_OK desfuse_analog

.save i(vsup) v(xmacro.VDDA)

.control
set num_threads=1
tran 1n 3u

* average VDD current over the last microsecond
meas tran iavg avg i(vsup) from=2u to=3u
meas tran vdda_off avg v(xmacro.VDDA) from=2u to=3u
let i_vdd_na = -iavg*1e9
echo "i_vdd_na = $&i_vdd_na"
echo "vdda_off_v = $&vdda_off"
.endc

.end
