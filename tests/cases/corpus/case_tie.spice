* constants from gates on the far rail: HI from a PMOS whose gate is on VSS,
* LO from an NMOS whose gate is on VDDH
.subckt case_tie HI LO VDDH VDDL VSS
XMN LO VDDH VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP HI VSS VDDH VDDH sg13_hv_pmos w=1u l=0.45u ng=1
.ends
