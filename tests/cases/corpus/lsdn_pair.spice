* the down-shifter's structure: A inverted on VDDH, hv pull-downs into a
* cross-coupled lv PMOS pair on VDDL, and an lv output inverter
.subckt lsdn_pair A Y VDDH VDDL VSS
XMPA ab A VDDH VDDH sg13_hv_pmos w=1.0u l=0.4u ng=1
XMNA ab A VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMN1 x A VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=1
XMN2 xb ab VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=1
XMP1 x xb VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP2 xb x VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPO Y x VDDL VDDL sg13_lv_pmos w=1.0u l=0.13u ng=1
XMNO Y x VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends
