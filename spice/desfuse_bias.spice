* desfuse_bias
.subckt desfuse_bias VDDA VSS IREF VBP VBPC VBN VBNC VBST BIAS_OK

* input composite diode, 2 uA from the host
* Unit and cascode densities equal those of the input copies below, so their drains track
* the drain of this diode whatever VCI is.
xinc IREF VCI INX VSS sg13_lv_nmos w=1u l=0.5u
xinu1 INX IREF VSS VSS sg13_lv_nmos w=0.5u l=1u
xinu2 INX IREF VSS VSS sg13_lv_nmos w=0.5u l=1u
xinu3 INX IREF VSS VSS sg13_lv_nmos w=0.5u l=1u
xinu4 INX IREF VSS VSS sg13_lv_nmos w=0.5u l=1u

* Clamp the pin while VDDA is off. With VDDA up VCI sits above the pin and this device is off.
xinh IREF IREF VCI VSS sg13_lv_nmos w=0.15u l=4u

* auxiliary pmos bias
xaxn1 AUX IREF VSS VSS sg13_lv_nmos w=0.5u l=1u
xaxp1 AUX AUX VDDA VDDA sg13_lv_pmos w=1u l=1u

* input cascode gate
xicp VCI AUX VDDA VDDA sg13_lv_pmos w=1u l=1u
xicd VCI VCI ICY VSS sg13_lv_nmos w=0.3u l=0.5u
xicu ICY ICY VSS VSS sg13_lv_nmos w=4u l=1u         ; 1/7 of the unit density, drains sit about 0.1 V below the pin

* mirror cascode gate
xpcn1 VBPC IREF VSS VSS sg13_lv_nmos w=0.5u l=1u
xpcn2 VBPC IREF VSS VSS sg13_lv_nmos w=0.5u l=1u
xpcd VBPC VBPC PCS VDDA sg13_lv_pmos w=2u l=0.3u    ; 0.65 uA/um, 60 mV below the cell cascode Vsg
xpcr VDDA PCS VSS rppd w=0.5u l=320u                ; 164 kohm, 170 ppm/K, unit Vsd 0.16 V at ss

* mirror reference, 3 uA, cascoded like the cell mirror
xrpc VBP VCI RPX VSS sg13_lv_nmos w=1.5u l=0.5u
xrpu1 RPX IREF VSS VSS sg13_lv_nmos w=0.5u l=1u
xrpu2 RPX IREF VSS VSS sg13_lv_nmos w=0.5u l=1u
xrpu3 RPX IREF VSS VSS sg13_lv_nmos w=0.5u l=1u
xrpu4 RPX IREF VSS VSS sg13_lv_nmos w=0.5u l=1u
xrpu5 RPX IREF VSS VSS sg13_lv_nmos w=0.5u l=1u
xrpu6 RPX IREF VSS VSS sg13_lv_nmos w=0.5u l=1u
xpu1 PS VBP VDDA VDDA sg13_lv_pmos w=1u l=1u        ; cell mirror unit, gm/ID 13 at ss, 1 uA/um
xpu2 PS VBP VDDA VDDA sg13_lv_pmos w=1u l=1u
xpu3 PS VBP VDDA VDDA sg13_lv_pmos w=1u l=1u
xpc1 VBP VBPC PS VDDA sg13_lv_pmos w=1u l=0.3u
xpc2 VBP VBPC PS VDDA sg13_lv_pmos w=1u l=0.3u
xpc3 VBP VBPC PS VDDA sg13_lv_pmos w=1u l=0.3u

* booster bias diode, 3 uA
xstc VBST VCI STX VSS sg13_lv_nmos w=1.5u l=0.5u
xstu1 STX IREF VSS VSS sg13_lv_nmos w=0.5u l=1u
xstu2 STX IREF VSS VSS sg13_lv_nmos w=0.5u l=1u
xstu3 STX IREF VSS VSS sg13_lv_nmos w=0.5u l=1u
xstu4 STX IREF VSS VSS sg13_lv_nmos w=0.5u l=1u
xstu5 STX IREF VSS VSS sg13_lv_nmos w=0.5u l=1u
xstu6 STX IREF VSS VSS sg13_lv_nmos w=0.5u l=1u
xst1 VBST VBST VDDA VDDA sg13_lv_pmos w=0.5u l=1u   ; cell booster unit, 0.5 uA
xst2 VBST VBST VDDA VDDA sg13_lv_pmos w=0.5u l=1u
xst3 VBST VBST VDDA VDDA sg13_lv_pmos w=0.5u l=1u
xst4 VBST VBST VDDA VDDA sg13_lv_pmos w=0.5u l=1u
xst5 VBST VBST VDDA VDDA sg13_lv_pmos w=0.5u l=1u
xst6 VBST VBST VDDA VDDA sg13_lv_pmos w=0.5u l=1u

* sink cascode gate, 4 uA into 40 kohm
* The rhigh part falls with temperature, so the cell unit drains sit lower when hot, where VBN
* itself is only about 0.2 V.
xncp1 NCP VBP VDDA VDDA sg13_lv_pmos w=1u l=1u
xncp2 NCP VBP VDDA VDDA sg13_lv_pmos w=1u l=1u
xncp3 NCP VBP VDDA VDDA sg13_lv_pmos w=1u l=1u
xncp4 NCP VBP VDDA VDDA sg13_lv_pmos w=1u l=1u
xncc VBNC VBPC NCP VDDA sg13_lv_pmos w=4u l=0.3u
xncd VBNC VBNC NCS VSS sg13_lv_nmos w=2u l=0.5u     ; cell cascode density, 2 uA/um, gm/ID 17 at ss
xncr1 NCS NCM VSS rppd w=0.5u l=51u                 ; 26 kohm
xncr2 NCM VSS VSS rhigh w=0.5u l=5.2u               ; 14 kohm, -2300 ppm/K

* sink bias for the array, 5 uA
xnpu1 NS VBP VDDA VDDA sg13_lv_pmos w=1u l=1u
xnpu2 NS VBP VDDA VDDA sg13_lv_pmos w=1u l=1u
xnpu3 NS VBP VDDA VDDA sg13_lv_pmos w=1u l=1u
xnpu4 NS VBP VDDA VDDA sg13_lv_pmos w=1u l=1u
xnpu5 NS VBP VDDA VDDA sg13_lv_pmos w=1u l=1u
xnpc VBN VBPC NS VDDA sg13_lv_pmos w=5u l=0.3u
xnc VBN VBNC NX VSS sg13_lv_nmos w=2.5u l=0.5u
xnu1 NX VBN VSS VSS sg13_lv_nmos w=0.5u l=1u        ; cell sink unit, gm/ID 20 at ss, 1 uA/um
xnu2 NX VBN VSS VSS sg13_lv_nmos w=0.5u l=1u
xnu3 NX VBN VSS VSS sg13_lv_nmos w=0.5u l=1u
xnu4 NX VBN VSS VSS sg13_lv_nmos w=0.5u l=1u
xnu5 NX VBN VSS VSS sg13_lv_nmos w=0.5u l=1u
xnu6 NX VBN VSS VSS sg13_lv_nmos w=0.5u l=1u
xnu7 NX VBN VSS VSS sg13_lv_nmos w=0.5u l=1u
xnu8 NX VBN VSS VSS sg13_lv_nmos w=0.5u l=1u
xnu9 NX VBN VSS VSS sg13_lv_nmos w=0.5u l=1u
xnu10 NX VBN VSS VSS sg13_lv_nmos w=0.5u l=1u

* start-up kick, about 25 ns after VDDA rises
* The array gates couple VBP and VBST up to VDDA and the host charges the pin slowly, so the pin,
* VBN and VBNC get a short push. It ends for good once KRC is up, and it sets no bias itself.
xkpu KRC VSS VDDA VDDA sg13_lv_pmos w=0.15u l=4u
xkcap VSS KRC VSS VSS sg13_lv_nmos w=4u l=2u
xki1p KON KRC VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
xki1n KON KRC VSS VSS sg13_lv_nmos w=0.15u l=0.5u
xki2p KICKB KON VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
xki2n KICKB KON VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xkick IREF KICKB VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
xkickn VBN KICKB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
xkickc VBNC KICKB VDDA VDDA sg13_lv_pmos w=0.8u l=0.5u

* reference detector, half of IREF against a long pmos of its own
xokp OKS VBP VDDA VDDA sg13_lv_pmos w=1u l=1u
xokc DET VBPC OKS VDDA sg13_lv_pmos w=1u l=0.3u
xokr OKR VSS VDDA VDDA sg13_lv_pmos w=0.15u l=16u   ; 0.28 to 0.45 uA over the corners
xokd OKR OKR VSS VSS sg13_lv_nmos w=0.5u l=1u
xokn DET OKR VSS VSS sg13_lv_nmos w=0.5u l=1u
xoki1p DETB DET VDDA VDDA sg13_lv_pmos w=0.3u l=1u
xoki1n DETB DET VSS VSS sg13_lv_nmos w=0.15u l=1u
xoki2p BIAS_OK DETB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
xoki2n BIAS_OK DETB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends desfuse_bias
