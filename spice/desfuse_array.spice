* desfuse_array
.subckt desfuse_array VDDA VSS VBP VBPC VBN VBNC VBST VTP ROW_ON0 ROW_ON1 ROW_ON2 ROW_ON3 ROW_ON4 ROW_ON5 ROW_ON6 ROW_ON7 TP TN COLP0 COLN0 COLP1 COLN1 COLP2 COLN2 COLP3 COLN3 COLP4 COLN4 COLP5 COLN5 COLP6 COLN6 COLP7 COLN7
xrow0 VDDA VSS VBP VBPC VBN VBNC VBST VTP ROW_ON0 TP TN COLP0 COLN0 COLP1 COLN1 COLP2 COLN2 COLP3 COLN3 COLP4 COLN4 COLP5 COLN5 COLP6 COLN6 COLP7 COLN7 desfuse_row
xrow1 VDDA VSS VBP VBPC VBN VBNC VBST VTP ROW_ON1 TP TN COLP0 COLN0 COLP1 COLN1 COLP2 COLN2 COLP3 COLN3 COLP4 COLN4 COLP5 COLN5 COLP6 COLN6 COLP7 COLN7 desfuse_row
xrow2 VDDA VSS VBP VBPC VBN VBNC VBST VTP ROW_ON2 TP TN COLP0 COLN0 COLP1 COLN1 COLP2 COLN2 COLP3 COLN3 COLP4 COLN4 COLP5 COLN5 COLP6 COLN6 COLP7 COLN7 desfuse_row
xrow3 VDDA VSS VBP VBPC VBN VBNC VBST VTP ROW_ON3 TP TN COLP0 COLN0 COLP1 COLN1 COLP2 COLN2 COLP3 COLN3 COLP4 COLN4 COLP5 COLN5 COLP6 COLN6 COLP7 COLN7 desfuse_row
xrow4 VDDA VSS VBP VBPC VBN VBNC VBST VTP ROW_ON4 TP TN COLP0 COLN0 COLP1 COLN1 COLP2 COLN2 COLP3 COLN3 COLP4 COLN4 COLP5 COLN5 COLP6 COLN6 COLP7 COLN7 desfuse_row
xrow5 VDDA VSS VBP VBPC VBN VBNC VBST VTP ROW_ON5 TP TN COLP0 COLN0 COLP1 COLN1 COLP2 COLN2 COLP3 COLN3 COLP4 COLN4 COLP5 COLN5 COLP6 COLN6 COLP7 COLN7 desfuse_row
xrow6 VDDA VSS VBP VBPC VBN VBNC VBST VTP ROW_ON6 TP TN COLP0 COLN0 COLP1 COLN1 COLP2 COLN2 COLP3 COLN3 COLP4 COLN4 COLP5 COLN5 COLP6 COLN6 COLP7 COLN7 desfuse_row
xrow7 VDDA VSS VBP VBPC VBN VBNC VBST VTP ROW_ON7 TP TN COLP0 COLN0 COLP1 COLN1 COLP2 COLN2 COLP3 COLN3 COLP4 COLN4 COLP5 COLN5 COLP6 COLN6 COLP7 COLN7 desfuse_row

* estimated column wiring, 160 um of Metal3 at 0.2 fF/um
cwcp0 COLP0 VSS 32f
cwcn0 COLN0 VSS 32f
cwcp1 COLP1 VSS 32f
cwcn1 COLN1 VSS 32f
cwcp2 COLP2 VSS 32f
cwcn2 COLN2 VSS 32f
cwcp3 COLP3 VSS 32f
cwcn3 COLN3 VSS 32f
cwcp4 COLP4 VSS 32f
cwcn4 COLN4 VSS 32f
cwcp5 COLP5 VSS 32f
cwcn5 COLN5 VSS 32f
cwcp6 COLP6 VSS 32f
cwcn6 COLN6 VSS 32f
cwcp7 COLP7 VSS 32f
cwcn7 COLN7 VSS 32f
.ends desfuse_array
