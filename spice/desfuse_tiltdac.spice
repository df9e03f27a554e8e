* desfuse_tiltdac
.subckt desfuse_tiltdac VDDA VSS VBN TMAG_A0 TMAG_A1 TMAG_A2 VTP

* range select
* Codes 1 to 3 run every branch at twice the current into twice the diode width. The cell
* current is the same, and the low codes settle about as fast as code 4.
xrgp A2B TMAG_A2 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u     ; static logic, minimum size
xrgn A2B TMAG_A2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* bit 0, one unit, and one more below code 4
xb0u0 Xb0 VBN VSS VSS sg13_lv_nmos w=0.5u l=1u        ; cell sink unit, copies 0.5 uA
xb0c Yb0 VBN Xb0 VSS sg13_lv_nmos w=4u l=1u        ; self-cascode on VBN, W/L 8 a unit, 0.93 of a unit at every corner
xb0s0 VTP TMAG_A0 Yb0 VSS sg13_lv_nmos w=0.3u l=0.13u     ; switch above the cascode, 0.3 um a unit
xb0ru0 Xb0r VBN VSS VSS sg13_lv_nmos w=0.5u l=1u
xb0rc Yb0r VBN Xb0r VSS sg13_lv_nmos w=4u l=1u
xb0rs0 Zb0r TMAG_A0 Yb0r VSS sg13_lv_nmos w=0.3u l=0.13u
xb0rs1 VTP A2B Zb0r VSS sg13_lv_nmos w=0.3u l=0.13u

* bit 1, two units, and two more below code 4
xb1u0 Xb1 VBN VSS VSS sg13_lv_nmos w=0.5u l=1u
xb1u1 Xb1 VBN VSS VSS sg13_lv_nmos w=0.5u l=1u
xb1c Yb1 VBN Xb1 VSS sg13_lv_nmos w=8u l=1u
xb1s0 VTP TMAG_A1 Yb1 VSS sg13_lv_nmos w=0.6u l=0.13u
xb1ru0 Xb1r VBN VSS VSS sg13_lv_nmos w=0.5u l=1u
xb1ru1 Xb1r VBN VSS VSS sg13_lv_nmos w=0.5u l=1u
xb1rc Yb1r VBN Xb1r VSS sg13_lv_nmos w=8u l=1u
xb1rs0 Zb1r TMAG_A1 Yb1r VSS sg13_lv_nmos w=0.6u l=0.13u
xb1rs1 VTP A2B Zb1r VSS sg13_lv_nmos w=0.6u l=0.13u

* bit 2, four units
xb2u0 Xb2 VBN VSS VSS sg13_lv_nmos w=0.5u l=1u
xb2u1 Xb2 VBN VSS VSS sg13_lv_nmos w=0.5u l=1u
xb2u2 Xb2 VBN VSS VSS sg13_lv_nmos w=0.5u l=1u
xb2u3 Xb2 VBN VSS VSS sg13_lv_nmos w=0.5u l=1u
xb2c Yb2 VBN Xb2 VSS sg13_lv_nmos w=16u l=1u
xb2s0 VTP TMAG_A2 Yb2 VSS sg13_lv_nmos w=1.2u l=0.13u

* source gate diode, eight cell tilt sources
* One leg carries the cell current, k x 60 nA. A unit copy of 0.93 x 0.5 uA into eight legs
* gives 58 nA, and the cell's higher drain voltage adds about 2%.
xpds PDS VSS VDDA VDDA sg13_lv_pmos w=2.4u l=0.13u     ; cell tilt switch density, 0.3 um a leg
xpd0 VTP VTP PDS VDDA sg13_lv_pmos w=0.3u l=2u        ; cell tilt source, gm/ID 19 at ss and code 1
xpd1 VTP VTP PDS VDDA sg13_lv_pmos w=0.3u l=2u
xpd2 VTP VTP PDS VDDA sg13_lv_pmos w=0.3u l=2u
xpd3 VTP VTP PDS VDDA sg13_lv_pmos w=0.3u l=2u
xpd4 VTP VTP PDS VDDA sg13_lv_pmos w=0.3u l=2u
xpd5 VTP VTP PDS VDDA sg13_lv_pmos w=0.3u l=2u
xpd6 VTP VTP PDS VDDA sg13_lv_pmos w=0.3u l=2u
xpd7 VTP VTP PDS VDDA sg13_lv_pmos w=0.3u l=2u
xpdrs PDRS TMAG_A2 VDDA VDDA sg13_lv_pmos w=2.4u l=0.13u
xpdr0 VTP VTP PDRS VDDA sg13_lv_pmos w=0.3u l=2u        ; cell tilt source, range half
xpdr1 VTP VTP PDRS VDDA sg13_lv_pmos w=0.3u l=2u
xpdr2 VTP VTP PDRS VDDA sg13_lv_pmos w=0.3u l=2u
xpdr3 VTP VTP PDRS VDDA sg13_lv_pmos w=0.3u l=2u
xpdr4 VTP VTP PDRS VDDA sg13_lv_pmos w=0.3u l=2u
xpdr5 VTP VTP PDRS VDDA sg13_lv_pmos w=0.3u l=2u
xpdr6 VTP VTP PDRS VDDA sg13_lv_pmos w=0.3u l=2u
xpdr7 VTP VTP PDRS VDDA sg13_lv_pmos w=0.3u l=2u

* start-up kick, about 25 ns after VDDA rises
* The tilt-source gates couple VTP up to VDDA, where the diode is off and only the code current
* pulls it back. VTP gets a short pull down and then returns through the diode, whose current
* grows exponentially with the error.
xkpu KRC VSS VDDA VDDA sg13_lv_pmos w=0.15u l=4u     ; weak charger, sets the 25 ns
xkcap VSS KRC VSS VSS sg13_lv_nmos w=4u l=2u        ; about 0.1 pF of timing capacitance
xki1p KON KRC VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u   ; slow-edge inverter, long to limit crowbar current
xki1n KON KRC VSS VSS sg13_lv_nmos w=0.15u l=0.5u    ; slow-edge inverter
xkp VTP KON VSS VSS sg13_lv_nmos w=0.15u l=0.5u      ; narrow, so the kick ends below the final VTP
.ends desfuse_tiltdac
