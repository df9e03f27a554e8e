* desfuse_cell
.subckt desfuse_cell VDDA VSS VBP VBPC VBN VBNC VBST VTP ON TP TN O1 O2

* local enable
xoninvp ONB ON VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
xoninvn ONB ON VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* mirror cascode gate, VBPC when on and VDDA when off
xpcgn PC ON VBPC VSS sg13_lv_nmos w=0.3u l=0.13u
xpcgp PC ONB VBPC VDDA sg13_lv_pmos w=0.3u l=0.13u
xpcup PC ON VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u

* entropy mirror pair, 1 uA each
* W and L shrink together so that sigma(Vt) reaches 11 mV a device while W/L stays 1 and the
* saturation voltage stays near 0.17 V at ss. At 0.15 um the narrow-width effect makes the
* pair's W mismatch a large term that falls with temperature, so 0.2 um is kept.
xmp1 S1 VBP VDDA VDDA sg13_lv_pmos w=0.2u l=0.2u     ; gm/ID 12 at ss, 0.04 um2
xmp2 S2 VBP VDDA VDDA sg13_lv_pmos w=0.2u l=0.2u
xmc1 IN1 PC S1 VDDA sg13_lv_pmos w=0.5u l=0.15u     ; 2 uA/um, small gate so a row switch puts 13.5 fC into VBPC
xmc2 IN2 PC S2 VDDA sg13_lv_pmos w=0.5u l=0.15u

* input compensation, sets the common-node loop's crossover near 150 MHz
xcc1 VSS IN1 VSS VSS sg13_lv_nmos w=1.3u l=0.5u     ; 1 um left 45.5 deg at tt with the short M1
xcc2 VSS IN2 VSS VSS sg13_lv_nmos w=1.3u l=0.5u

* regulated cascodes
xm41 IN1 G1 D1 VSS sg13_lv_nmos w=1u l=0.3u         ; W/L 3.3 at 1 uA, 0.33 V Vgs at ss
xm42 IN2 G2 D2 VSS sg13_lv_nmos w=1u l=0.3u
xm31 G1 D1 VSS VSS sg13_lv_nmos w=0.5u l=0.5u       ; W/L 1 at 0.5 uA holds D1 near 0.36 V at ss
xm32 G2 D2 VSS VSS sg13_lv_nmos w=0.5u l=0.5u
xmb1 B1 VBST VDDA VDDA sg13_lv_pmos w=0.5u l=1u
xmb2 B2 VBST VDDA VDDA sg13_lv_pmos w=0.5u l=1u
xsb1 G1 ONB B1 VDDA sg13_lv_pmos w=0.3u l=0.13u
xsb2 G2 ONB B2 VDDA sg13_lv_pmos w=0.3u l=0.13u

* neuron input devices at the pair's short length
* A short M1 follows the pair's gm/ID over temperature, so the two mismatch terms of the threshold
* scale together from -20 C to 105 C and a sign no longer turns over as their weights move. M1
* then carries most of the variance. A long M1 (0.3 um by 1 um or 2 um) fell off faster with
* temperature than the pair, and at 2 um its drain sensitivity to the booster's Vt grew as well.
xm11 D1 VG VSS VSS sg13_lv_nmos w=0.3u l=0.3u       ; W/L 1 at 1 uA, sigma(Vt) 13 mV, small gate on VG
xm12 D2 VG VSS VSS sg13_lv_nmos w=0.3u l=0.3u

* common-node level shift, 1 uA diode
xmls VG VG VC VSS sg13_lv_nmos w=4u l=0.5u          ; W/L 8 at 1 uA, 0.30 V at ss, -20 C
xmlb1 L1 VBST VDDA VDDA sg13_lv_pmos w=0.5u l=1u
xmlb2 L1 VBST VDDA VDDA sg13_lv_pmos w=0.5u l=1u
xslb VG ONB L1 VDDA sg13_lv_pmos w=0.3u l=0.13u

* competing followers
xm21 X1 IN1 VC VSS sg13_lv_nmos w=2u l=0.3u         ; W/L 6.7 at 2 uA, 0.33 V at ss before body effect
xm22 X2 IN2 VC VSS sg13_lv_nmos w=2u l=0.3u

* tail, 9 units of 0.5 uA (gm/ID 20 at ss, L = 1 um), switched at its drain
* With 1 uA in the level shift, each follower carries 1.75 uA at balance against the 2 uA
* comparator sink, so a read decides at about a third of the input swing that 8 units needed.
xst VC ON T VSS sg13_lv_nmos w=2u l=0.13u
xmt1 T VBN VSS VSS sg13_lv_nmos w=0.5u l=1u
xmt2 T VBN VSS VSS sg13_lv_nmos w=0.5u l=1u
xmt3 T VBN VSS VSS sg13_lv_nmos w=0.5u l=1u
xmt4 T VBN VSS VSS sg13_lv_nmos w=0.5u l=1u
xmt5 T VBN VSS VSS sg13_lv_nmos w=0.5u l=1u
xmt6 T VBN VSS VSS sg13_lv_nmos w=0.5u l=1u
xmt7 T VBN VSS VSS sg13_lv_nmos w=0.5u l=1u
xmt8 T VBN VSS VSS sg13_lv_nmos w=0.5u l=1u
xmt9 T VBN VSS VSS sg13_lv_nmos w=0.5u l=1u

* winner comparators, high above 2 uA of the 3.5 uA follower share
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

* tilt gating, ON and TP or ON and TN
xtpnand1 TPB TP VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
xtpnand2 TPB ON VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
xtpnand3 TPB TP TPM VSS sg13_lv_nmos w=0.3u l=0.13u
xtpnand4 TPM ON VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xtpinvp TPA TPB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
xtpinvn TPA TPB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xtnnand1 TNB TN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
xtnnand2 TNB ON VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
xtnnand3 TNB TN TNM VSS sg13_lv_nmos w=0.3u l=0.13u
xtnnand4 TNM ON VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xtninvp TNA TNB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
xtninvn TNA TNB VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* tilt source of neuron 1, steered into IN1 by TP
* The row switch sits at the drain, so the source's own source stays on VDDA and the 64 gates on
* VTP see no step when a row turns on. Switched at its source, the source fell 9% short in the
* first 45 ns of a read. The PMOS dump holds the idle drain near |Vtp|, close to the input node.
xtps1 TS1 VTP VDDA VDDA sg13_lv_pmos w=0.3u l=2u       ; 60 nA a code step, weak inversion at code 1
xtpon1 TD1 ONB TS1 VDDA sg13_lv_pmos w=0.3u l=0.13u
xtpst1 IN1 TPB TD1 VDDA sg13_lv_pmos w=0.15u l=0.13u    ; least width, least charge into IN1
xtpdp1 VSS TPA TD1 VDDA sg13_lv_pmos w=0.15u l=0.13u

* tilt source of neuron 2, steered into IN2 by TN
* Minus tilt is the same source into the other input, so the two tilts match by construction and
* no sink dump has to sit near the input level.
xtps2 TS2 VTP VDDA VDDA sg13_lv_pmos w=0.3u l=2u
xtpon2 TD2 ONB TS2 VDDA sg13_lv_pmos w=0.3u l=0.13u
xtpst2 IN2 TNB TD2 VDDA sg13_lv_pmos w=0.15u l=0.13u
xtpdp2 VSS TNA TD2 VDDA sg13_lv_pmos w=0.15u l=0.13u

* reset while off, matched on both sides
xrin1 IN1 ONB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xrin2 IN2 ONB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xro1 O1 ONB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xro2 O2 ONB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xrg1 G1 ONB VSS VSS sg13_lv_nmos w=0.15u l=0.13u      ; cascode off at turn-on, so no booster race
xrg2 G2 ONB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xrvc VC ONB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xrvg VG ONB VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* input equalizer, closed while off and for the first 10 to 13 ns of a read
* The input nodes integrate every current difference from the moment ON rises, and during
* start-up the mirror pair charges them before the neuron devices draw their share, so without
* it a read keeps a start-up difference that its DC threshold never sees.
xeqp DLY ON VDDA VDDA sg13_lv_pmos w=0.15u l=1u         ; long, so the recharge at row off is spread over ns
xeqn DLY ON EQS VSS sg13_lv_nmos w=0.15u l=0.13u
xeqs EQS VBN VSS VSS sg13_lv_nmos w=0.5u l=1u        ; one tail unit, 0.5 uA from the reference
xeqc VSS DLY VSS VSS sg13_lv_nmos w=1u l=1u          ; about 10 fF, release 13 ns after ON at slow
xeqip EQN DLY VDDA VDDA sg13_lv_pmos w=0.15u l=1u      ; long, a minimum one on the slow DLY edge stalled the read transient at slow
xeqin EQN DLY VSS VSS sg13_lv_nmos w=0.15u l=1u         ; drives only the next gate, beside it
xeqjp EQ EQN VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u      ; short, drives EQ's wire; at half this size EQN was so light that row transients stopped at the release
xeqjn EQ EQN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xeqkp EQB EQ VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u      ; short, drives EQB's wire to the gate
xeqkn EQB EQ VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xeqtn IN1 EQ IN2 VSS sg13_lv_nmos w=0.6u l=0.13u     ; both halves, inputs near mid-supply at slow
xeqtp IN1 EQB IN2 VDDA sg13_lv_pmos w=0.6u l=0.13u
.ends desfuse_cell
