# Pin sides

# Face the array on the north edge
set_io_pin_constraint -region top:* -pin_names {BIAS_OK COLP[*] COLN[*] PWR_ON ROW_ON[*] TP TN TMAG_A[*]}

# Keep the host's pins on the south edge
set_io_pin_constraint -region bottom:* -pin_names {CLK RST_N EN TMAG[*] ROW_DATA[*] ROW_MASK[*] ROW_ADDR[*] ROW_VALID KEY_VALID KEY_ERR}
