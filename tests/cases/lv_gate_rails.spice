* lv gates on a port, VDDL and VSS
.subckt case_lv_gate_rails A Y VDDH VDDL VSS
XMPI Y A VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
XMNI Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPOFF Y VDDL VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMNOFF Y VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends
