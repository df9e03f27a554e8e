* desfuse_restore
.subckt desfuse_restore VDDA VSS O1 O2 ON COLP COLN

* restore neuron 1 winner
xi1p A1 O1 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
xi1n A1 O1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xb1p B1 A1 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
xb1n B1 A1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* restore neuron 2 winner
xi2p A2 O2 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
xi2n A2 O2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xb2p B2 A2 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
xb2n B2 A2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* row-gated column pull-downs, neuron 1 winning pulls COLN
xdn1 COLN B1 E1 VSS sg13_lv_nmos w=1u l=0.13u
xen1 E1 ON VSS VSS sg13_lv_nmos w=1u l=0.13u
xdn2 COLP B2 E2 VSS sg13_lv_nmos w=1u l=0.13u
xen2 E2 ON VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends desfuse_restore
