* an hv inverter with 2 fingers in each device
.subckt hv_inv2 A Y VDDH VDDL VSS
XMN Y A VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=2
XMP Y A VDDH VDDH sg13_hv_pmos w=3.0u l=0.4u ng=2
.ends
