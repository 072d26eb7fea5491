* x pulled down by an hv NMOS and up by an lv PMOS, into an lv inverter
.subckt case_lv_gate_mixed A B Y VDDH VDDL VSS
XMN1 x A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP1 x B VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPO Y x VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
XMNO Y x VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends
