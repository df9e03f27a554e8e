* desfuse_row
.subckt desfuse_row VDDA VSS VBP VBPC VBN VBNC VBST VTP ON TP TN COLP0 COLN0 COLP1 COLN1 COLP2 COLN2 COLP3 COLN3 COLP4 COLN4 COLP5 COLN5 COLP6 COLN6 COLP7 COLN7
xtile0 VDDA VSS VBP VBPC VBN VBNC VBST VTP ON TP TN COLP0 COLN0 COLP1 COLN1 desfuse_tile
xtile1 VDDA VSS VBP VBPC VBN VBNC VBST VTP ON TP TN COLP2 COLN2 COLP3 COLN3 desfuse_tile
xtile2 VDDA VSS VBP VBPC VBN VBNC VBST VTP ON TP TN COLP4 COLN4 COLP5 COLN5 desfuse_tile
xtile3 VDDA VSS VBP VBPC VBN VBNC VBST VTP ON TP TN COLP6 COLN6 COLP7 COLN7 desfuse_tile

* estimated row wiring, 130 um of Metal2 at 0.2 fF/um
cwon ON VSS 26f
cwtp TP VSS 26f
cwtn TN VSS 26f
.ends desfuse_row
