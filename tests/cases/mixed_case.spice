* one net in three spellings, and a model name in upper case
.subckt case_mixed A Y VDDH VDDL VSS
XMN y A vss VSS SG13_HV_NMOS w=1u l=0.45u ng=1
XMP Y a VddH VDDH sg13_hv_pmos w=1.5u l=0.45u ng=1
.ends
