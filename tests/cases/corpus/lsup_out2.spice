* the conventional shifter with a two-finger output stage
.subckt lsup_out2 A Y VDDH VDDL VSS
XMPI an A VDDL VDDL sg13_lv_pmos w=2.0u ng=2 l=0.13u
XMNI an A VSS VSS sg13_lv_nmos w=1.0u ng=1 l=0.13u
XMN1 x A VSS VSS sg13_hv_nmos w=5.0u ng=2 l=0.45u
XMN2 xb an VSS VSS sg13_hv_nmos w=4.0u ng=2 l=0.45u
XMP1 x xb VDDH VDDH sg13_hv_pmos w=0.5u ng=1 l=0.4u
XMP2 xb x VDDH VDDH sg13_hv_pmos w=0.3u ng=1 l=0.4u
XMPO Y x VDDH VDDH sg13_hv_pmos w=3.0u ng=2 l=0.4u
XMNO Y x VSS VSS sg13_hv_nmos w=2.4u ng=2 l=0.45u
.ends
