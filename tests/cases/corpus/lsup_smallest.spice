* the conventional shifter with every finger as narrow as a contact allows
.subckt lsup_smallest A Y VDDH VDDL VSS
XMPI an A VDDL VDDL sg13_lv_pmos w=0.3u ng=1 l=0.13u
XMNI an A VSS VSS sg13_lv_nmos w=0.3u ng=1 l=0.13u
XMN1 x A VSS VSS sg13_hv_nmos w=0.3u ng=1 l=0.45u
XMN2 xb an VSS VSS sg13_hv_nmos w=0.3u ng=1 l=0.45u
XMP1 x xb VDDH VDDH sg13_hv_pmos w=0.3u ng=1 l=0.4u
XMP2 xb x VDDH VDDH sg13_hv_pmos w=0.3u ng=1 l=0.4u
XMPO Y x VDDH VDDH sg13_hv_pmos w=0.3u ng=1 l=0.4u
XMNO Y x VSS VSS sg13_hv_nmos w=0.3u ng=1 l=0.45u
.ends
