* $ comments after white space, and a $ inside a net name, which stays
.subckt case_dollar A B Y VDDH VDDL VSS $ two inputs
XMN1 Y A n$1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ upper
XMN2 n$1 B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1	$ lower, after a tab
XMP1 Y A VDDH VDDH sg13_hv_pmos w=1u l=0.45u ng=1 $w=2u
XMP2 Y B VDDH VDDH sg13_hv_pmos w=1u l=0.45u ng=1 ; w=2u
.ends
