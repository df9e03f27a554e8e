* desfuse_seq driver by d_cosim

.subckt desfuse_seq_drv VDD VSS CLK RST_N EN TMAG2 TMAG1 TMAG0 BIAS_OK
+ COLP7 COLP6 COLP5 COLP4 COLP3 COLP2 COLP1 COLP0
+ COLN7 COLN6 COLN5 COLN4 COLN3 COLN2 COLN1 COLN0
+ PWR_ON ROW_ON7 ROW_ON6 ROW_ON5 ROW_ON4 ROW_ON3 ROW_ON2 ROW_ON1 ROW_ON0 TP TN TMAG_A2 TMAG_A1 TMAG_A0
+ ROW_VALID ROW_ADDR2 ROW_ADDR1 ROW_ADDR0
+ ROW_DATA7 ROW_DATA6 ROW_DATA5 ROW_DATA4 ROW_DATA3 ROW_DATA2 ROW_DATA1 ROW_DATA0
+ ROW_MASK7 ROW_MASK6 ROW_MASK5 ROW_MASK4 ROW_MASK3 ROW_MASK2 ROW_MASK1 ROW_MASK0
+ KEY_VALID KEY_ERR
+ params: vdd=1.2

* Sample the inputs at mid-supply
* One threshold leaves no unknown band, because a clock passing through X would give Icarus two
* rising edges.
ain [CLK RST_N EN TMAG2 TMAG1 TMAG0 BIAS_OK
+ COLP7 COLP6 COLP5 COLP4 COLP3 COLP2 COLP1 COLP0
+ COLN7 COLN6 COLN5 COLN4 COLN3 COLN2 COLN1 COLN0]
+ [d_clk d_rst_n d_en d_tmag2 d_tmag1 d_tmag0 d_bias_ok
+ d_colp7 d_colp6 d_colp5 d_colp4 d_colp3 d_colp2 d_colp1 d_colp0
+ d_coln7 d_coln6 d_coln5 d_coln4 d_coln3 d_coln2 d_coln1 d_coln0] seq_in
.model seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* Run the sequencer, compiled by Verilator
* The 150 ps output delay stands for a flip-flop's clock-to-output time. ngspice lower-cases the
* .vvp path, so $ROOT must be a lower-case path.
aseq [d_clk d_rst_n d_en d_tmag2 d_tmag1 d_tmag0 d_bias_ok
+ d_colp7 d_colp6 d_colp5 d_colp4 d_colp3 d_colp2 d_colp1 d_colp0
+ d_coln7 d_coln6 d_coln5 d_coln4 d_coln3 d_coln2 d_coln1 d_coln0]
+ [d_pwr_on d_row_on7 d_row_on6 d_row_on5 d_row_on4 d_row_on3 d_row_on2 d_row_on1 d_row_on0
+ d_tp d_tn d_tmag_a2 d_tmag_a1 d_tmag_a0
+ d_row_valid d_row_addr2 d_row_addr1 d_row_addr0
+ d_row_data7 d_row_data6 d_row_data5 d_row_data4 d_row_data3 d_row_data2 d_row_data1 d_row_data0
+ d_row_mask7 d_row_mask6 d_row_mask5 d_row_mask4 d_row_mask3 d_row_mask2 d_row_mask1 d_row_mask0
+ d_key_valid d_key_err] seq_logic
.model seq_logic d_cosim simulation="$ROOT/build/seq/desfuse_seq_cosim.so"
+ delay=150p

* Bridge the macro controls to the buffer inputs
adrive [d_pwr_on d_row_on7 d_row_on6 d_row_on5 d_row_on4 d_row_on3 d_row_on2 d_row_on1 d_row_on0
+ d_tp d_tn d_tmag_a2 d_tmag_a1 d_tmag_a0]
+ [b_pwr_on b_row_on7 b_row_on6 b_row_on5 b_row_on4 b_row_on3 b_row_on2 b_row_on1 b_row_on0
+ b_tp b_tn b_tmag_a2 b_tmag_a1 b_tmag_a0] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

* Drive the macro through kit buffers on VDD
xpwr_on PWR_ON b_pwr_on VDD VSS sg13g2_buf_1
xrow_on7 ROW_ON7 b_row_on7 VDD VSS sg13g2_buf_1
xrow_on6 ROW_ON6 b_row_on6 VDD VSS sg13g2_buf_1
xrow_on5 ROW_ON5 b_row_on5 VDD VSS sg13g2_buf_1
xrow_on4 ROW_ON4 b_row_on4 VDD VSS sg13g2_buf_1
xrow_on3 ROW_ON3 b_row_on3 VDD VSS sg13g2_buf_1
xrow_on2 ROW_ON2 b_row_on2 VDD VSS sg13g2_buf_1
xrow_on1 ROW_ON1 b_row_on1 VDD VSS sg13g2_buf_1
xrow_on0 ROW_ON0 b_row_on0 VDD VSS sg13g2_buf_1
xtp TP b_tp VDD VSS sg13g2_buf_1
xtn TN b_tn VDD VSS sg13g2_buf_1
xtmag_a2 TMAG_A2 b_tmag_a2 VDD VSS sg13g2_buf_1
xtmag_a1 TMAG_A1 b_tmag_a1 VDD VSS sg13g2_buf_1
xtmag_a0 TMAG_A0 b_tmag_a0 VDD VSS sg13g2_buf_1

* Bridge the results to the host at logic level
aresult [d_row_valid d_row_addr2 d_row_addr1 d_row_addr0
+ d_row_data7 d_row_data6 d_row_data5 d_row_data4 d_row_data3 d_row_data2 d_row_data1 d_row_data0
+ d_row_mask7 d_row_mask6 d_row_mask5 d_row_mask4 d_row_mask3 d_row_mask2 d_row_mask1 d_row_mask0
+ d_key_valid d_key_err]
+ [ROW_VALID ROW_ADDR2 ROW_ADDR1 ROW_ADDR0
+ ROW_DATA7 ROW_DATA6 ROW_DATA5 ROW_DATA4 ROW_DATA3 ROW_DATA2 ROW_DATA1 ROW_DATA0
+ ROW_MASK7 ROW_MASK6 ROW_MASK5 ROW_MASK4 ROW_MASK3 ROW_MASK2 ROW_MASK1 ROW_MASK0
+ KEY_VALID KEY_ERR] seq_out

.ends desfuse_seq_drv
