* desfuse_header
.subckt desfuse_header VDD VDDA PWR_ON COLP0 COLP1 COLP2 COLP3 COLP4 COLP5 COLP6 COLP7
+ COLN0 COLN1 COLN2 COLN3 COLN4 COLN5 COLN6 COLN7 BIAS_OK VSS

* gate drive
xinv GATE PWR_ON VDD VSS sg13g2_inv_1                ; drives 1.2 pF of switch gate, VDDA settles in 16 ns at ss

* header switch, 240 um at L = 0.5 um
* L = 0.5 um gives the best on-current at ss per off-current at ff among the swept lengths:
* 3.8 uA/um at 36 mV and 0.98 V against 0.56 nA/um at 1.32 V and 105 C (0.68 nA/um in gmid_ff.csv).
xsw0 VDDA GATE VDD VDD sg13_lv_pmos w=20u l=0.5u
xsw1 VDDA GATE VDD VDD sg13_lv_pmos w=20u l=0.5u
xsw2 VDDA GATE VDD VDD sg13_lv_pmos w=20u l=0.5u
xsw3 VDDA GATE VDD VDD sg13_lv_pmos w=20u l=0.5u
xsw4 VDDA GATE VDD VDD sg13_lv_pmos w=20u l=0.5u
xsw5 VDDA GATE VDD VDD sg13_lv_pmos w=20u l=0.5u
xsw6 VDDA GATE VDD VDD sg13_lv_pmos w=20u l=0.5u
xsw7 VDDA GATE VDD VDD sg13_lv_pmos w=20u l=0.5u
xsw8 VDDA GATE VDD VDD sg13_lv_pmos w=20u l=0.5u
xsw9 VDDA GATE VDD VDD sg13_lv_pmos w=20u l=0.5u
xsw10 VDDA GATE VDD VDD sg13_lv_pmos w=20u l=0.5u
xsw11 VDDA GATE VDD VDD sg13_lv_pmos w=20u l=0.5u

* supply decoupling, 45 pF
* The drawn tiles' wiring triples the charge that a row takes back from VDDA when it turns off,
* about 1.4 pC within 2 ns, so 15 pF left a 40 to 50 mV dip. The larger decap costs about
* 5 pJ a bit of wake-up energy at tt.
xdc0 VSS VDDA VSS VSS sg13_lv_nmos w=20u l=5u      ; 12.7 fF/um2 in inversion
xdc1 VSS VDDA VSS VSS sg13_lv_nmos w=20u l=5u
xdc2 VSS VDDA VSS VSS sg13_lv_nmos w=20u l=5u
xdc3 VSS VDDA VSS VSS sg13_lv_nmos w=20u l=5u
xdc4 VSS VDDA VSS VSS sg13_lv_nmos w=20u l=5u
xdc5 VSS VDDA VSS VSS sg13_lv_nmos w=20u l=5u
xdc6 VSS VDDA VSS VSS sg13_lv_nmos w=20u l=5u
xdc7 VSS VDDA VSS VSS sg13_lv_nmos w=20u l=5u
xdc8 VSS VDDA VSS VSS sg13_lv_nmos w=20u l=5u
xdc9 VSS VDDA VSS VSS sg13_lv_nmos w=20u l=5u
xdc10 VSS VDDA VSS VSS sg13_lv_nmos w=20u l=5u
xdc11 VSS VDDA VSS VSS sg13_lv_nmos w=20u l=5u
xdc12 VSS VDDA VSS VSS sg13_lv_nmos w=20u l=5u
xdc13 VSS VDDA VSS VSS sg13_lv_nmos w=20u l=5u
xdc14 VSS VDDA VSS VSS sg13_lv_nmos w=20u l=5u
xdc15 VSS VDDA VSS VSS sg13_lv_nmos w=20u l=5u
xdc16 VSS VDDA VSS VSS sg13_lv_nmos w=20u l=5u
xdc17 VSS VDDA VSS VSS sg13_lv_nmos w=20u l=5u
xdc18 VSS VDDA VSS VSS sg13_lv_nmos w=20u l=5u
xdc19 VSS VDDA VSS VSS sg13_lv_nmos w=20u l=5u
xdc20 VSS VDDA VSS VSS sg13_lv_nmos w=20u l=5u
xdc21 VSS VDDA VSS VSS sg13_lv_nmos w=20u l=5u
xdc22 VSS VDDA VSS VSS sg13_lv_nmos w=20u l=5u
xdc23 VSS VDDA VSS VSS sg13_lv_nmos w=20u l=5u
xdc24 VSS VDDA VSS VSS sg13_lv_nmos w=20u l=5u
xdc25 VSS VDDA VSS VSS sg13_lv_nmos w=20u l=5u
xdc26 VSS VDDA VSS VSS sg13_lv_nmos w=20u l=5u
xdc27 VSS VDDA VSS VSS sg13_lv_nmos w=20u l=5u
xdc28 VSS VDDA VSS VSS sg13_lv_nmos w=20u l=5u
xdc29 VSS VDDA VSS VSS sg13_lv_nmos w=20u l=5u
xdc30 VSS VDDA VSS VSS sg13_lv_nmos w=20u l=5u
xdc31 VSS VDDA VSS VSS sg13_lv_nmos w=20u l=5u
xdc32 VSS VDDA VSS VSS sg13_lv_nmos w=20u l=5u
xdc33 VSS VDDA VSS VSS sg13_lv_nmos w=20u l=5u
xdc34 VSS VDDA VSS VSS sg13_lv_nmos w=20u l=5u
xdc35 VSS VDDA VSS VSS sg13_lv_nmos w=20u l=5u

* column pull-ups, 6 to 10 uA into 0 V
xpucolp0 COLP0 GATE VDD VDD sg13_lv_pmos w=0.5u l=2u   ; 60 fF to 90% of VDD in 12 ns at ss
xpucolp1 COLP1 GATE VDD VDD sg13_lv_pmos w=0.5u l=2u
xpucolp2 COLP2 GATE VDD VDD sg13_lv_pmos w=0.5u l=2u
xpucolp3 COLP3 GATE VDD VDD sg13_lv_pmos w=0.5u l=2u
xpucolp4 COLP4 GATE VDD VDD sg13_lv_pmos w=0.5u l=2u
xpucolp5 COLP5 GATE VDD VDD sg13_lv_pmos w=0.5u l=2u
xpucolp6 COLP6 GATE VDD VDD sg13_lv_pmos w=0.5u l=2u
xpucolp7 COLP7 GATE VDD VDD sg13_lv_pmos w=0.5u l=2u
xpucoln0 COLN0 GATE VDD VDD sg13_lv_pmos w=0.5u l=2u
xpucoln1 COLN1 GATE VDD VDD sg13_lv_pmos w=0.5u l=2u
xpucoln2 COLN2 GATE VDD VDD sg13_lv_pmos w=0.5u l=2u
xpucoln3 COLN3 GATE VDD VDD sg13_lv_pmos w=0.5u l=2u
xpucoln4 COLN4 GATE VDD VDD sg13_lv_pmos w=0.5u l=2u
xpucoln5 COLN5 GATE VDD VDD sg13_lv_pmos w=0.5u l=2u
xpucoln6 COLN6 GATE VDD VDD sg13_lv_pmos w=0.5u l=2u
xpucoln7 COLN7 GATE VDD VDD sg13_lv_pmos w=0.5u l=2u

* clamps while off
xclcolp0 COLP0 GATE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xclcolp1 COLP1 GATE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xclcolp2 COLP2 GATE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xclcolp3 COLP3 GATE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xclcolp4 COLP4 GATE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xclcolp5 COLP5 GATE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xclcolp6 COLP6 GATE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xclcolp7 COLP7 GATE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xclcoln0 COLN0 GATE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xclcoln1 COLN1 GATE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xclcoln2 COLN2 GATE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xclcoln3 COLN3 GATE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xclcoln4 COLN4 GATE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xclcoln5 COLN5 GATE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xclcoln6 COLN6 GATE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xclcoln7 COLN7 GATE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xclbias_ok BIAS_OK GATE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends desfuse_header
