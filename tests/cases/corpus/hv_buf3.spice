* an hv buffer whose second stage has three fingers, so its chain ends on
* the output on one side and a rail on the other
.subckt hv_buf3 A Y VDDH VDDL VSS
XMN1 an A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP1 an A VDDH VDDH sg13_hv_pmos w=1.0u l=0.4u ng=1
XMN2 Y an VSS VSS sg13_hv_nmos w=3.0u l=0.45u ng=3
XMP2 Y an VDDH VDDH sg13_hv_pmos w=4.5u l=0.4u ng=3
.ends
