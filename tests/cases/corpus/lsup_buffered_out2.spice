* the buffered-input shifter with a two-finger output stage
.subckt lsup_buffered_out2 A Y VDDH VDDL VSS
XMPI an A VDDL VDDL sg13_lv_pmos w=1.0u l=0.13u ng=1
XMNI an A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPB ab an VDDL VDDL sg13_lv_pmos w=2.0u l=0.13u ng=2
XMNB ab an VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XMN1 x ab VSS VSS sg13_hv_nmos w=5.0u l=0.45u ng=2
XMN2 xb an VSS VSS sg13_hv_nmos w=4.0u l=0.45u ng=2
XMP1 x xb VDDH VDDH sg13_hv_pmos w=0.5u l=0.4u ng=1
XMP2 xb x VDDH VDDH sg13_hv_pmos w=0.3u l=0.4u ng=1
XMPO Y x VDDH VDDH sg13_hv_pmos w=3.0u l=0.4u ng=2
XMNO Y x VSS VSS sg13_hv_nmos w=2.4u l=0.45u ng=2
.ends
