* a conventional shifter with sizes drawn at random inside the bands, whose
* Via1 came closer than V1.b
.subckt lsup_case_a A Y VDDH VDDL VSS
XMPI an A VDDL VDDL sg13_lv_pmos w=1.2u l=0.13u ng=1
XMNI an A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN1 x A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMN2 xb an VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP1 x xb VDDH VDDH sg13_hv_pmos w=0.3u l=1.0u ng=1
XMP2 xb x VDDH VDDH sg13_hv_pmos w=0.3u l=1.0u ng=1
XMPO Y x VDDH VDDH sg13_hv_pmos w=1.5u l=0.4u ng=1
XMNO Y x VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
.ends
