* an hv inverter with 4 fingers in each device
.subckt hv_inv4 A Y VDDH VDDL VSS
XMN Y A VSS VSS sg13_hv_nmos w=4.0u l=0.45u ng=4
XMP Y A VDDH VDDH sg13_hv_pmos w=6.0u l=0.4u ng=4
.ends
