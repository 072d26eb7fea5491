* a shifter whose Y is held low by a device that VDDH keeps on, so that it
* works at no supply
.subckt vmin_dead A Y VDDH VDDL VSS
XMPI an A VDDL VDDL sg13_lv_pmos w=1.0u l=0.13u ng=1
XMNI an A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNH x an VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMPH x VSS VDDH VDDH sg13_hv_pmos w=0.3u l=0.4u ng=1
XMNY Y VDDH VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
.ends
