* desfuse_tile
.subckt desfuse_tile VDDA VSS VBP VBPC VBN VBNC VBST VTP ON TP TN COLPA COLNA COLPB COLNB
xcella VDDA VSS VBP VBPC VBN VBNC VBST VTP ON TP TN OA1 OA2 desfuse_cell
xrsta VDDA VSS OA1 OA2 ON COLPA COLNA desfuse_restore
xcellb VDDA VSS VBP VBPC VBN VBNC VBST VTP ON TP TN OB1 OB2 desfuse_cell
xrstb VDDA VSS OB1 OB2 ON COLPB COLNB desfuse_restore
.ends desfuse_tile
