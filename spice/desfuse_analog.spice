* desfuse_analog
.subckt desfuse_analog VDD VSS IREF PWR_ON ROW_ON0 ROW_ON1 ROW_ON2 ROW_ON3 ROW_ON4 ROW_ON5 ROW_ON6 ROW_ON7 TP TN TMAG_A0 TMAG_A1 TMAG_A2 COLP0 COLN0 COLP1 COLN1 COLP2 COLN2 COLP3 COLN3 COLP4 COLN4 COLP5 COLN5 COLP6 COLN6 COLP7 COLN7 BIAS_OK
xheader VDD VDDA PWR_ON COLP0 COLP1 COLP2 COLP3 COLP4 COLP5 COLP6 COLP7 COLN0 COLN1 COLN2 COLN3 COLN4 COLN5 COLN6 COLN7 BIAS_OK VSS desfuse_header
xbias VDDA VSS IREF VBP VBPC VBN VBNC VBST BIAS_OK desfuse_bias
xtilt VDDA VSS VBN TMAG_A0 TMAG_A1 TMAG_A2 VTP desfuse_tiltdac
xarray VDDA VSS VBP VBPC VBN VBNC VBST VTP ROW_ON0 ROW_ON1 ROW_ON2 ROW_ON3 ROW_ON4 ROW_ON5 ROW_ON6 ROW_ON7 TP TN COLP0 COLN0 COLP1 COLN1 COLP2 COLN2 COLP3 COLN3 COLP4 COLN4 COLP5 COLN5 COLP6 COLN6 COLP7 COLN7 desfuse_array
.ends desfuse_analog
