* an lv NMOS whose gate is on VDDH
.subckt case_lv_gate_vddh A Y VDDH VDDL VSS
XMN Y A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP Y A VDDH VDDH sg13_hv_pmos w=1.5u l=0.45u ng=1
XMNL Y VDDH VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends
