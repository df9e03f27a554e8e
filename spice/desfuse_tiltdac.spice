* desfuse_tiltdac
.subckt desfuse_tiltdac VDDA VSS VBN TMAG_A0 TMAG_A1 TMAG_A2 VTP VTN

* local cascode gate
* A strong-inversion diode puts the unit drains near 0.17 V at tt, close to the cell's own VBN
* units, so the unit current needs no VBNC here.
xlcn LCP VBN VSS VSS sg13_lv_nmos w=0.5u l=1u
xlcp LCP LCP VDDA VDDA sg13_lv_pmos w=1u l=1u
xlcc VCD LCP VDDA VDDA sg13_lv_pmos w=1u l=1u
xlcd VCD VCD VSS VSS sg13_lv_nmos w=0.15u l=4u       ; sized at tt for 0.5 uA a unit into VTP

* bit 0, one unit
xb0u X0 VBN VSS VSS sg13_lv_nmos w=0.5u l=1u         ; cell sink unit, 0.5 uA
xb0s Y0 TMAG_A0 X0 VSS sg13_lv_nmos w=0.3u l=0.13u
xb0c VTP VCD Y0 VSS sg13_lv_nmos w=0.25u l=0.5u      ; 2 uA/um like the cell cascode

* bit 1, two units
xb1u1 X1 VBN VSS VSS sg13_lv_nmos w=0.5u l=1u
xb1u2 X1 VBN VSS VSS sg13_lv_nmos w=0.5u l=1u
xb1s Y1 TMAG_A1 X1 VSS sg13_lv_nmos w=0.6u l=0.13u
xb1c VTP VCD Y1 VSS sg13_lv_nmos w=0.5u l=0.5u

* bit 2, four units
xb2u1 X2 VBN VSS VSS sg13_lv_nmos w=0.5u l=1u
xb2u2 X2 VBN VSS VSS sg13_lv_nmos w=0.5u l=1u
xb2u3 X2 VBN VSS VSS sg13_lv_nmos w=0.5u l=1u
xb2u4 X2 VBN VSS VSS sg13_lv_nmos w=0.5u l=1u
xb2s Y2 TMAG_A2 X2 VSS sg13_lv_nmos w=1.2u l=0.13u
xb2c VTP VCD Y2 VSS sg13_lv_nmos w=1u l=0.5u

* source gate diode, ten cell tilt sources
xpd0 VTP VTP VDDA VDDA sg13_lv_pmos w=0.5u l=4u         ; 50 nA each at code 1, gm/ID 19 at ss
xpd1 VTP VTP VDDA VDDA sg13_lv_pmos w=0.5u l=4u
xpd2 VTP VTP VDDA VDDA sg13_lv_pmos w=0.5u l=4u
xpd3 VTP VTP VDDA VDDA sg13_lv_pmos w=0.5u l=4u
xpd4 VTP VTP VDDA VDDA sg13_lv_pmos w=0.5u l=4u
xpd5 VTP VTP VDDA VDDA sg13_lv_pmos w=0.5u l=4u
xpd6 VTP VTP VDDA VDDA sg13_lv_pmos w=0.5u l=4u
xpd7 VTP VTP VDDA VDDA sg13_lv_pmos w=0.5u l=4u
xpd8 VTP VTP VDDA VDDA sg13_lv_pmos w=0.5u l=4u
xpd9 VTP VTP VDDA VDDA sg13_lv_pmos w=0.5u l=4u

* sink current, a copy of the source diode
xpc0 VTN VTP VDDA VDDA sg13_lv_pmos w=0.5u l=4u
xpc1 VTN VTP VDDA VDDA sg13_lv_pmos w=0.5u l=4u
xpc2 VTN VTP VDDA VDDA sg13_lv_pmos w=0.5u l=4u
xpc3 VTN VTP VDDA VDDA sg13_lv_pmos w=0.5u l=4u
xpc4 VTN VTP VDDA VDDA sg13_lv_pmos w=0.5u l=4u
xpc5 VTN VTP VDDA VDDA sg13_lv_pmos w=0.5u l=4u
xpc6 VTN VTP VDDA VDDA sg13_lv_pmos w=0.5u l=4u
xpc7 VTN VTP VDDA VDDA sg13_lv_pmos w=0.5u l=4u
xpc8 VTN VTP VDDA VDDA sg13_lv_pmos w=0.5u l=4u
xpc9 VTN VTP VDDA VDDA sg13_lv_pmos w=0.5u l=4u

* sink gate diode, eleven cell tilt sinks
* The eleventh device offsets the drain-induced gain of the cell sinks, whose drains sit at the
* neuron input (about 0.55 V) while these sit at Vgs (0.2 to 0.3 V).
xnd0 VTN VTN VSS VSS sg13_lv_nmos w=0.5u l=4u
xnd1 VTN VTN VSS VSS sg13_lv_nmos w=0.5u l=4u
xnd2 VTN VTN VSS VSS sg13_lv_nmos w=0.5u l=4u
xnd3 VTN VTN VSS VSS sg13_lv_nmos w=0.5u l=4u
xnd4 VTN VTN VSS VSS sg13_lv_nmos w=0.5u l=4u
xnd5 VTN VTN VSS VSS sg13_lv_nmos w=0.5u l=4u
xnd6 VTN VTN VSS VSS sg13_lv_nmos w=0.5u l=4u
xnd7 VTN VTN VSS VSS sg13_lv_nmos w=0.5u l=4u
xnd8 VTN VTN VSS VSS sg13_lv_nmos w=0.5u l=4u
xnd9 VTN VTN VSS VSS sg13_lv_nmos w=0.5u l=4u
xnd10 VTN VTN VSS VSS sg13_lv_nmos w=0.5u l=4u

* start-up kick, about 25 ns after VDDA rises
* The 128 tilt-source gates couple VTP up to VDDA and the code current alone would take
* microseconds to pull it back, so VTP gets a short pull down and VTN a short pull up.
xkpu KRC VSS VDDA VDDA sg13_lv_pmos w=0.15u l=4u
xkcap VSS KRC VSS VSS sg13_lv_nmos w=4u l=2u
xki1p KON KRC VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
xki1n KON KRC VSS VSS sg13_lv_nmos w=0.15u l=0.5u
xki2p KICKB KON VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
xki2n KICKB KON VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xkp VTP KON VSS VSS sg13_lv_nmos w=0.15u l=0.5u
xkn VTN KICKB VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u
.ends desfuse_tiltdac
