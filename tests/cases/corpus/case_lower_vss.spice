* supplies written in lower case on a port and on the sources, which SPICE
* reads as the same nets as VSS and VDDH
.subckt case_lower_vss A Y VDDH VDDL vss
XMN Y A vss VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP Y A vddh VDDH sg13_hv_pmos w=1.5u l=0.45u ng=1
.ends
