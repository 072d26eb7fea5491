* an lv inverter driven from an hv inverter
.subckt case_lv_gate_hv A Y VDDH VDDL VSS
XMPA x A VDDH VDDH sg13_hv_pmos w=1u l=0.4u ng=1
XMNA x A VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMPO Y x VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
XMNO Y x VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends
