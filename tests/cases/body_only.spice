* the PMOS body on a net of its own
.subckt case_body_only A Y VDDH VDDL VSS
XMN Y A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP Y A VDDH nw sg13_hv_pmos w=1.5u l=0.45u ng=1
.ends
