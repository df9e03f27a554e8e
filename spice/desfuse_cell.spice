* desfuse_cell
.subckt desfuse_cell VDDA VSS VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O1 O2

* local enable
xoninvp ONB ON VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
xoninvn ONB ON VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* mirror cascode gate, VBPC when on and VDDA when off
xpcgn PC ON VBPC VSS sg13_lv_nmos w=0.3u l=0.13u
xpcgp PC ONB VBPC VDDA sg13_lv_pmos w=0.3u l=0.13u
xpcup PC ON VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u

* entropy mirror pair, 1 uA each: W/L 1 needs Vsg 0.551 V at ss, -20 C, and its 1 um2 sets
* sigma(Vt) to 2.2 mV a device
xmp1 S1 VBP VDDA VDDA sg13_lv_pmos w=1u l=1u
xmp2 S2 VBP VDDA VDDA sg13_lv_pmos w=1u l=1u
xmc1 IN1 PC S1 VDDA sg13_lv_pmos w=1u l=0.3u
xmc2 IN2 PC S2 VDDA sg13_lv_pmos w=1u l=0.3u

* input compensation, sets the common-node loop's crossover near 150 MHz
xcc1 VSS IN1 VSS VSS sg13_lv_nmos w=1u l=0.5u
xcc2 VSS IN2 VSS VSS sg13_lv_nmos w=1u l=0.5u

* regulated cascodes
xm41 IN1 G1 D1 VSS sg13_lv_nmos w=1u l=0.3u         ; W/L 3.3 at 1 uA, 0.33 V Vgs at ss
xm42 IN2 G2 D2 VSS sg13_lv_nmos w=1u l=0.3u
xm31 G1 D1 VSS VSS sg13_lv_nmos w=0.5u l=0.5u       ; W/L 1 at 0.5 uA holds D1 near 0.36 V at ss
xm32 G2 D2 VSS VSS sg13_lv_nmos w=0.5u l=0.5u
xmb1 B1 VBST VDDA VDDA sg13_lv_pmos w=0.5u l=1u
xmb2 B2 VBST VDDA VDDA sg13_lv_pmos w=0.5u l=1u
xsb1 G1 ONB B1 VDDA sg13_lv_pmos w=0.3u l=0.13u
xsb2 G2 ONB B2 VDDA sg13_lv_pmos w=0.3u l=0.13u

* neuron input devices in strong inversion (W/L 0.3 at 1 uA, gm/ID near 8), so gm1 and the
* common node's capacitance stay small and the common node sits low
xm11 D1 VG VSS VSS sg13_lv_nmos w=0.3u l=1u
xm12 D2 VG VSS VSS sg13_lv_nmos w=0.3u l=1u

* common-node level shift, 1 uA diode
xmls VG VG VC VSS sg13_lv_nmos w=4u l=0.5u          ; W/L 8 at 1 uA, 0.30 V at ss, -20 C
xmlb1 L1 VBST VDDA VDDA sg13_lv_pmos w=0.5u l=1u
xmlb2 L1 VBST VDDA VDDA sg13_lv_pmos w=0.5u l=1u
xslb VG ONB L1 VDDA sg13_lv_pmos w=0.3u l=0.13u

* competing followers
xm21 X1 IN1 VC VSS sg13_lv_nmos w=2u l=0.3u         ; W/L 6.7 at 2 uA, 0.33 V at ss before body effect
xm22 X2 IN2 VC VSS sg13_lv_nmos w=2u l=0.3u

* tail, 8 units of 0.5 uA (gm/ID 20 at ss, L = 1 um), switched at its drain
xst VC ON T VSS sg13_lv_nmos w=2u l=0.13u
xmt1 T VBN VSS VSS sg13_lv_nmos w=0.5u l=1u
xmt2 T VBN VSS VSS sg13_lv_nmos w=0.5u l=1u
xmt3 T VBN VSS VSS sg13_lv_nmos w=0.5u l=1u
xmt4 T VBN VSS VSS sg13_lv_nmos w=0.5u l=1u
xmt5 T VBN VSS VSS sg13_lv_nmos w=0.5u l=1u
xmt6 T VBN VSS VSS sg13_lv_nmos w=0.5u l=1u
xmt7 T VBN VSS VSS sg13_lv_nmos w=0.5u l=1u
xmt8 T VBN VSS VSS sg13_lv_nmos w=0.5u l=1u

* winner comparators, high above 2 uA of the 3 uA follower share
xmd1 X1 X1 VDDA VDDA sg13_lv_pmos w=1u l=0.5u
xmd2 X2 X2 VDDA VDDA sg13_lv_pmos w=1u l=0.5u
xmo1 O1 X1 VDDA VDDA sg13_lv_pmos w=1u l=0.5u
xmo2 O2 X2 VDDA VDDA sg13_lv_pmos w=1u l=0.5u
xms1c O1 VBNC K1 VSS sg13_lv_nmos w=1u l=0.5u
xms2c O2 VBNC K2 VSS sg13_lv_nmos w=1u l=0.5u
xms1a K1 VBN VSS VSS sg13_lv_nmos w=0.5u l=1u
xms1b K1 VBN VSS VSS sg13_lv_nmos w=0.5u l=1u
xms1c2 K1 VBN VSS VSS sg13_lv_nmos w=0.5u l=1u
xms1d K1 VBN VSS VSS sg13_lv_nmos w=0.5u l=1u
xms2a K2 VBN VSS VSS sg13_lv_nmos w=0.5u l=1u
xms2b K2 VBN VSS VSS sg13_lv_nmos w=0.5u l=1u
xms2c2 K2 VBN VSS VSS sg13_lv_nmos w=0.5u l=1u
xms2d K2 VBN VSS VSS sg13_lv_nmos w=0.5u l=1u

* tilt into neuron 1, source gated by TP and ON, sink by TN and ON
* The switches sit at the tilt devices' sources, so their charge goes to the rails and not
* into the input node.
xtpnand1 TPB TP VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
xtpnand2 TPB ON VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
xtpnand3 TPB TP TPM VSS sg13_lv_nmos w=0.3u l=0.13u
xtpnand4 TPM ON VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xtpsw1 ST1 TPB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
xtps1 IN1 VTP ST1 VDDA sg13_lv_pmos w=0.5u l=4u
xtnk1 IN1 VTN SK1 VSS sg13_lv_nmos w=0.5u l=4u
xtnsw1 SK1 TN SN1 VSS sg13_lv_nmos w=0.3u l=0.13u
xtnon1 SN1 ON VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* tilt dummies on neuron 2, switches held off
xtpsw2 ST2 VDDA VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
xtps2 IN2 VTP ST2 VDDA sg13_lv_pmos w=0.5u l=4u
xtnk2 IN2 VTN SK2 VSS sg13_lv_nmos w=0.5u l=4u
xtnsw2 SK2 VSS SN2 VSS sg13_lv_nmos w=0.3u l=0.13u
xtnon2 SN2 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* reset while off, matched on both sides
xrin1 IN1 ONB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xrin2 IN2 ONB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xro1 O1 ONB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xro2 O2 ONB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xrg1 G1 ON VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
xrg2 G2 ON VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
xrvc VC ONB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xrvg VG ONB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends desfuse_cell
