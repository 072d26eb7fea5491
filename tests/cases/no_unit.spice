* a gate length without its unit, which SPICE reads in metres
.subckt case_no_unit A Y VDDH VDDL VSS
XMN Y A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP Y A VDDH VDDH sg13_hv_pmos w=1.5u l=0.45 ng=1
.ends
