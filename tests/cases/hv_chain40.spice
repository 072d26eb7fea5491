* a chain of 20 hv inverters, written by tests/cases/generate.tcl
.subckt hv_chain40 A Y VDDH VDDL VSS
XMN1 n1 A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP1 n1 A VDDH VDDH sg13_hv_pmos w=1.0u l=0.4u ng=1
XMN2 n2 n1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP2 n2 n1 VDDH VDDH sg13_hv_pmos w=1.0u l=0.4u ng=1
XMN3 n3 n2 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP3 n3 n2 VDDH VDDH sg13_hv_pmos w=1.0u l=0.4u ng=1
XMN4 n4 n3 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP4 n4 n3 VDDH VDDH sg13_hv_pmos w=1.0u l=0.4u ng=1
XMN5 n5 n4 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP5 n5 n4 VDDH VDDH sg13_hv_pmos w=1.0u l=0.4u ng=1
XMN6 n6 n5 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP6 n6 n5 VDDH VDDH sg13_hv_pmos w=1.0u l=0.4u ng=1
XMN7 n7 n6 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP7 n7 n6 VDDH VDDH sg13_hv_pmos w=1.0u l=0.4u ng=1
XMN8 n8 n7 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP8 n8 n7 VDDH VDDH sg13_hv_pmos w=1.0u l=0.4u ng=1
XMN9 n9 n8 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP9 n9 n8 VDDH VDDH sg13_hv_pmos w=1.0u l=0.4u ng=1
XMN10 n10 n9 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP10 n10 n9 VDDH VDDH sg13_hv_pmos w=1.0u l=0.4u ng=1
XMN11 n11 n10 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP11 n11 n10 VDDH VDDH sg13_hv_pmos w=1.0u l=0.4u ng=1
XMN12 n12 n11 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP12 n12 n11 VDDH VDDH sg13_hv_pmos w=1.0u l=0.4u ng=1
XMN13 n13 n12 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP13 n13 n12 VDDH VDDH sg13_hv_pmos w=1.0u l=0.4u ng=1
XMN14 n14 n13 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP14 n14 n13 VDDH VDDH sg13_hv_pmos w=1.0u l=0.4u ng=1
XMN15 n15 n14 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP15 n15 n14 VDDH VDDH sg13_hv_pmos w=1.0u l=0.4u ng=1
XMN16 n16 n15 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP16 n16 n15 VDDH VDDH sg13_hv_pmos w=1.0u l=0.4u ng=1
XMN17 n17 n16 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP17 n17 n16 VDDH VDDH sg13_hv_pmos w=1.0u l=0.4u ng=1
XMN18 n18 n17 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP18 n18 n17 VDDH VDDH sg13_hv_pmos w=1.0u l=0.4u ng=1
XMN19 n19 n18 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP19 n19 n18 VDDH VDDH sg13_hv_pmos w=1.0u l=0.4u ng=1
XMN20 Y n19 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP20 Y n19 VDDH VDDH sg13_hv_pmos w=1.0u l=0.4u ng=1
.ends
