* desfuse_bias
.subckt desfuse_bias VDDA VSS IREF VBP VBPC VBN VBNC VBST BIAS_OK

* input composite diode, 2 uA from the host
* The copies below use the same units under cascodes of 2 uA/um on VCI. This cascode runs at
* 1.3 uA/um, so it keeps the input unit drains within 30 mV of the copies' at fast, where the pin
* is only 0.21 V and this device works below its saturation voltage.
xinc IREF VCI INX VSS sg13_lv_nmos w=1.5u l=0.5u     ; 1.3 uA/um
xinu1 INX IREF VSS VSS sg13_lv_nmos w=0.5u l=1u      ; cell sink unit, 0.5 uA, gm/ID 20 at ss
xinu2 INX IREF VSS VSS sg13_lv_nmos w=0.5u l=1u
xinu3 INX IREF VSS VSS sg13_lv_nmos w=0.5u l=1u
xinu4 INX IREF VSS VSS sg13_lv_nmos w=0.5u l=1u

* Clamp the pin while VDDA is off. With VDDA up VCI sits above the pin and this device is off.
xinh IREF IREF VCI VSS sg13_lv_nmos w=0.15u l=4u     ; long and narrow, so it leaks no share of IREF

* auxiliary pmos bias
xaxn1 AUX IREF VSS VSS sg13_lv_nmos w=0.5u l=1u      ; one unit, 0.5 uA
xaxp1 AUX AUX VDDA VDDA sg13_lv_pmos w=1u l=1u       ; 0.5 uA/um, only a level

* input cascode gate: 0.5 uA into 260 kohm puts the unit drains near 0.18 V at every corner
xicp VCI AUX VDDA VDDA sg13_lv_pmos w=1u l=1u        ; 0.5 uA copy of AUX
xicd VCI VCI ICY VSS sg13_lv_nmos w=0.3u l=0.5u      ; 1.7 uA/um, about the cascode density, so INX sits near ICY
xicr ICY VSS VSS rppd w=0.5u l=500u                  ; 260 kohm, 170 ppm/K, drains 0.19 V at ss and 0.15 V at ff

* mirror cascode gate: VBPC is VDDA minus the Vsg of a narrow PMOS diode in strong inversion
* (0.84 V at ss -20 C, 0.80 V at tt, 0.77 V at ff 105 C), which leaves the cell mirror unit 59 to
* 150 mV above its vdss. A resistor from VDDA could not do it: rppd is 10% high at the slow corner,
* where vdss is lowest.
xpcn1 VBPC IREF VSS VSS sg13_lv_nmos w=0.5u l=1u     ; three units, 1.5 uA, uncascoded: only sets the diode's level
xpcn2 VBPC IREF VSS VSS sg13_lv_nmos w=0.5u l=1u
xpcn3 VBPC IREF VSS VSS sg13_lv_nmos w=0.5u l=1u
xpcd1 VBPC VBPC VDDA VDDA sg13_lv_pmos w=0.2u l=1.3u ; W/L 0.15 at 1.5 uA, Vov about 0.3 V, tracks the cascode Vth
* VBPC decoupling to VDDA, 1.2 pF (96 um2): 16 cascode gates dump 13.5 fC at each ON rise
xpcc1 VDDA VBPC VDDA VDDA sg13_lv_pmos w=4u l=2u     ; inverted at Vsg 0.8 V, 0.1 pF each
xpcc2 VDDA VBPC VDDA VDDA sg13_lv_pmos w=4u l=2u
xpcc3 VDDA VBPC VDDA VDDA sg13_lv_pmos w=4u l=2u
xpcc4 VDDA VBPC VDDA VDDA sg13_lv_pmos w=4u l=2u
xpcc5 VDDA VBPC VDDA VDDA sg13_lv_pmos w=4u l=2u
xpcc6 VDDA VBPC VDDA VDDA sg13_lv_pmos w=4u l=2u
xpcc7 VDDA VBPC VDDA VDDA sg13_lv_pmos w=4u l=2u
xpcc8 VDDA VBPC VDDA VDDA sg13_lv_pmos w=4u l=2u
xpcc9 VDDA VBPC VDDA VDDA sg13_lv_pmos w=4u l=2u
xpcc10 VDDA VBPC VDDA VDDA sg13_lv_pmos w=4u l=2u
xpcc11 VDDA VBPC VDDA VDDA sg13_lv_pmos w=4u l=2u
xpcc12 VDDA VBPC VDDA VDDA sg13_lv_pmos w=4u l=2u

* mirror reference, 3 uA, three cell mirror units under three cell cascodes
xrpc VBP VCI RPX VSS sg13_lv_nmos w=1.5u l=0.5u      ; 2 uA/um, the copies' cascode density
xrpu1 RPX IREF VSS VSS sg13_lv_nmos w=0.5u l=1u      ; six units, 3 uA
xrpu2 RPX IREF VSS VSS sg13_lv_nmos w=0.5u l=1u
xrpu3 RPX IREF VSS VSS sg13_lv_nmos w=0.5u l=1u
xrpu4 RPX IREF VSS VSS sg13_lv_nmos w=0.5u l=1u
xrpu5 RPX IREF VSS VSS sg13_lv_nmos w=0.5u l=1u
xrpu6 RPX IREF VSS VSS sg13_lv_nmos w=0.5u l=1u
xpu1 PS VBP VDDA VDDA sg13_lv_pmos w=0.2u l=0.2u     ; cell mirror unit, 5 uA/um, gm/ID 11 at tt, 12 at ss, vdss 0.16 to 0.21 V
xpu2 PS VBP VDDA VDDA sg13_lv_pmos w=0.2u l=0.2u
xpu3 PS VBP VDDA VDDA sg13_lv_pmos w=0.2u l=0.2u
xpc1 DREF VBPC PS VDDA sg13_lv_pmos w=0.5u l=0.15u   ; cell mirror cascode, 2 uA/um
xpc2 DREF VBPC PS VDDA sg13_lv_pmos w=0.5u l=0.15u
xpc3 DREF VBPC PS VDDA sg13_lv_pmos w=0.5u l=0.15u
* The diode connection passes a PMOS with its gate at VSS in its own n-well. At ss its Vsg is only
* the drain level, so it drops 0.23 V, and more as VDDA falls: the reference cascode then sits at
* about the cell cascode's Vds with the neuron input at 0.575 V, and the copy follows VDDA down
* to 0.90 V within 0.2% instead of 1.5%. At tt and ff it drops 14 to 40 mV.
xpx VBP VSS DREF DREF sg13_lv_pmos w=0.5u l=0.13u   ; W 0.5 um nulls the copy's change from 1.065 to 0.90 V at ss (0.3 um: +2.3%, 1 um: -0.7%)
* VBP decoupling to VDDA, 0.3 pF (24 um2), so VBP follows VDDA through a row switch
xpbc1 VDDA VBP VDDA VDDA sg13_lv_pmos w=4u l=2u      ; inverted at Vsg 0.6 V, 0.1 pF each
xpbc2 VDDA VBP VDDA VDDA sg13_lv_pmos w=4u l=2u
xpbc3 VDDA VBP VDDA VDDA sg13_lv_pmos w=4u l=2u

* booster bias diode, 3 uA
xstc VBST VCI STX VSS sg13_lv_nmos w=1.5u l=0.5u     ; 2 uA/um, the copies' cascode density
xstu1 STX IREF VSS VSS sg13_lv_nmos w=0.5u l=1u      ; six units, 3 uA; 2 uA settled in 350 ns at slow
xstu2 STX IREF VSS VSS sg13_lv_nmos w=0.5u l=1u
xstu3 STX IREF VSS VSS sg13_lv_nmos w=0.5u l=1u
xstu4 STX IREF VSS VSS sg13_lv_nmos w=0.5u l=1u
xstu5 STX IREF VSS VSS sg13_lv_nmos w=0.5u l=1u
xstu6 STX IREF VSS VSS sg13_lv_nmos w=0.5u l=1u
xst1 VBST VBST VDDA VDDA sg13_lv_pmos w=0.5u l=1u    ; cell booster unit, 0.5 uA
xst2 VBST VBST VDDA VDDA sg13_lv_pmos w=0.5u l=1u
xst3 VBST VBST VDDA VDDA sg13_lv_pmos w=0.5u l=1u
xst4 VBST VBST VDDA VDDA sg13_lv_pmos w=0.5u l=1u
xst5 VBST VBST VDDA VDDA sg13_lv_pmos w=0.5u l=1u
xst6 VBST VBST VDDA VDDA sg13_lv_pmos w=0.5u l=1u

* sink cascode gate, 4 uA into 40 kohm
* The rhigh part falls with temperature, so the cell unit drains sit lower when hot, where VBN
* itself is only about 0.21 V.
xncp1 NCP VBP VDDA VDDA sg13_lv_pmos w=0.2u l=0.2u   ; four cell mirror units, 4 uA; 2 uA doubled the settling of VBNC
xncp2 NCP VBP VDDA VDDA sg13_lv_pmos w=0.2u l=0.2u
xncp3 NCP VBP VDDA VDDA sg13_lv_pmos w=0.2u l=0.2u
xncp4 NCP VBP VDDA VDDA sg13_lv_pmos w=0.2u l=0.2u
xncc1 VBNC VBPC NCP VDDA sg13_lv_pmos w=0.5u l=0.15u ; cell mirror cascodes, 2 uA/um
xncc2 VBNC VBPC NCP VDDA sg13_lv_pmos w=0.5u l=0.15u
xncc3 VBNC VBPC NCP VDDA sg13_lv_pmos w=0.5u l=0.15u
xncc4 VBNC VBPC NCP VDDA sg13_lv_pmos w=0.5u l=0.15u
xncd VBNC VBNC NCS VSS sg13_lv_nmos w=2u l=0.5u      ; cell cascode density, 2 uA/um, gm/ID 17 at ss
xncr1 NCS NCM VSS rppd w=0.5u l=51u                  ; 26 kohm
xncr2 NCM VSS VSS rhigh w=0.5u l=5.2u                ; 14 kohm, -2300 ppm/K

* sink bias for the array, 5 uA
xnpu1 NS VBP VDDA VDDA sg13_lv_pmos w=0.2u l=0.2u    ; five cell mirror units, 5 uA for the 3.8 pF of VBN
xnpu2 NS VBP VDDA VDDA sg13_lv_pmos w=0.2u l=0.2u
xnpu3 NS VBP VDDA VDDA sg13_lv_pmos w=0.2u l=0.2u
xnpu4 NS VBP VDDA VDDA sg13_lv_pmos w=0.2u l=0.2u
xnpu5 NS VBP VDDA VDDA sg13_lv_pmos w=0.2u l=0.2u
xnpc1 VBN VBPC NS VDDA sg13_lv_pmos w=0.5u l=0.15u   ; cell mirror cascodes, 2 uA/um
xnpc2 VBN VBPC NS VDDA sg13_lv_pmos w=0.5u l=0.15u
xnpc3 VBN VBPC NS VDDA sg13_lv_pmos w=0.5u l=0.15u
xnpc4 VBN VBPC NS VDDA sg13_lv_pmos w=0.5u l=0.15u
xnpc5 VBN VBPC NS VDDA sg13_lv_pmos w=0.5u l=0.15u
xnc VBN VBNC NX VSS sg13_lv_nmos w=2.5u l=0.5u       ; cell cascode density, 2 uA/um; linear at ff (VBN 0.21 V)
xnu1 NX VBN VSS VSS sg13_lv_nmos w=0.5u l=1u         ; cell sink unit, gm/ID 20 at ss, 1 uA/um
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
* VBN and VBNC get a short push. VBPC is held at VDDA by its decoupling and is pulled down; its
* diode brings it back from below. It ends for good once KRC is up, and it sets no bias itself.
xkpu KRC VSS VDDA VDDA sg13_lv_pmos w=0.15u l=4u     ; weak charger, sets the 25 ns
xkcap VSS KRC VSS VSS sg13_lv_nmos w=4u l=2u         ; timing capacitor
xki1p KON KRC VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
xki1n KON KRC VSS VSS sg13_lv_nmos w=0.15u l=0.5u
xki2p KICKB KON VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
xki2n KICKB KON VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xkick IREF KICKB VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
xkickn VBN KICKB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
xkickc VBNC KICKB VDDA VDDA sg13_lv_pmos w=0.8u l=0.5u
xkpc VBPC KON VSS VSS sg13_lv_nmos w=0.15u l=1u      ; about 10 uA: 0.3 um by 0.5 um took VBPC to 0.1 of final and cost 100 ns

* reference detector
* The booster copies source IREF/2 into DET against a wide sink whose gate is the pin and whose
* source sits on a resistor. The sink can take only about the log of IREF, so DET rises once IREF/2
* times the resistor outgrows the log of the density ratio, whatever VDDA is. The wide sink's own
* threshold, lower than the pin units' at ss, holds the trip within 0.61 to 0.84 uA.
xokp1 DET VBST VDDA VDDA sg13_lv_pmos w=0.5u l=1u   ; two booster units, IREF/2; a mirror unit spread the trip by 24% sigma
xokp2 DET VBST VDDA VDDA sg13_lv_pmos w=0.5u l=1u
xokm DET IREF OKW VSS sg13_lv_nmos w=4u l=1u        ; eight units wide, 2 IREF undegenerated
xokw OKW VSS VSS rppd w=0.5u l=405u                 ; 210 kohm, about 70 mV at the trip

* hold DET low while the pin is open
xokr NOREF VSS VDDA VDDA sg13_lv_pmos w=0.15u l=64u ; 60 to 115 nA, so the pin unit takes over below 0.3 uA of IREF
xoks NOREF IREF VSS VSS sg13_lv_nmos w=0.5u l=1u     ; sink unit, IREF/4
xokn DET NOREF VSS VSS sg13_lv_nmos w=0.15u l=1u     ; minimum, only leakage reaches DET with the pin open

* restore the level
xoki1p DETB DET VDDA VDDA sg13_lv_pmos w=0.3u l=1u
xoki1n DETB DET VSS VSS sg13_lv_nmos w=0.15u l=1u
xoki2p BIAS_OK DETB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
xoki2n BIAS_OK DETB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends desfuse_bias
