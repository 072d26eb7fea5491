* two copies of mishift_els_1, written by tests/cases/generate.tcl
.subckt els_twice A1 A2 EN Y1 Y2 VDDH VDDL VSS
XMPI_1 an_1 A1 VDDL VDDL sg13_lv_pmos w=1.0u l=0.13u ng=1
XMNI_1 an_1 A1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPB_1 enb_1 EN VDDH VDDH sg13_hv_pmos w=1.0u l=0.4u ng=1
XMNB_1 enb_1 EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMN1_1 mi_1 A1 ne_1 VSS sg13_hv_nmos w=4.0u l=0.45u ng=2
XMNE_1 ne_1 enb_1 VSS VSS sg13_hv_nmos w=4.0u l=0.45u ng=2
XMN2_1 mo_1 an_1 VSS VSS sg13_hv_nmos w=6.0u l=0.45u ng=2
XMPH_1 mi_1 enb_1 VDDH VDDH sg13_hv_pmos w=0.3u l=0.4u ng=1
XMNH_1 mo_1 EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMP1_1 mx_1 my_1 VDDH VDDH sg13_hv_pmos w=3.0u l=0.4u ng=2
XMP2_1 my_1 my_1 VDDH VDDH sg13_hv_pmos w=0.3u l=0.4u ng=1
XMP3_1 mi_1 mi_1 mx_1 VDDH sg13_hv_pmos w=3.0u l=0.4u ng=2
XMP4_1 mo_1 mi_1 my_1 VDDH sg13_hv_pmos w=1.0u l=0.4u ng=1
XMKI_1 mi_1 ip_1 VDDH VDDH sg13_hv_pmos w=0.3u l=1.9u ng=1
XMKO_1 mo_1 s_1 VDDH VDDH sg13_hv_pmos w=0.3u l=1.9u ng=1
XMKY_1 my_1 ip_1 VDDH VDDH sg13_hv_pmos w=1.0u l=0.4u ng=1
XMPP_1 ip_1 mi_1 VDDH VDDH sg13_hv_pmos w=0.3u l=0.4u ng=1
XMNP_1 ip_1 mi_1 VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=1
XMPS1_1 sp_1 mo_1 VDDH VDDH sg13_hv_pmos w=1.5u l=0.4u ng=1
XMPS2_1 s_1 ip_1 sp_1 VDDH sg13_hv_pmos w=1.5u l=0.4u ng=1
XMNS1_1 s_1 ip_1 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMNS2_1 s_1 mo_1 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMPY1_1 yp_1 EN VDDH VDDH sg13_hv_pmos w=3.0u l=0.4u ng=3
XMPY2_1 Y1 s_1 yp_1 VDDH sg13_hv_pmos w=3.0u l=0.4u ng=2
XMNY1_1 Y1 s_1 VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=2
XMNY2_1 Y1 EN VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMPI_2 an_2 A2 VDDL VDDL sg13_lv_pmos w=1.0u l=0.13u ng=1
XMNI_2 an_2 A2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPB_2 enb_2 EN VDDH VDDH sg13_hv_pmos w=1.0u l=0.4u ng=1
XMNB_2 enb_2 EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMN1_2 mi_2 A2 ne_2 VSS sg13_hv_nmos w=4.0u l=0.45u ng=2
XMNE_2 ne_2 enb_2 VSS VSS sg13_hv_nmos w=4.0u l=0.45u ng=2
XMN2_2 mo_2 an_2 VSS VSS sg13_hv_nmos w=6.0u l=0.45u ng=2
XMPH_2 mi_2 enb_2 VDDH VDDH sg13_hv_pmos w=0.3u l=0.4u ng=1
XMNH_2 mo_2 EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMP1_2 mx_2 my_2 VDDH VDDH sg13_hv_pmos w=3.0u l=0.4u ng=2
XMP2_2 my_2 my_2 VDDH VDDH sg13_hv_pmos w=0.3u l=0.4u ng=1
XMP3_2 mi_2 mi_2 mx_2 VDDH sg13_hv_pmos w=3.0u l=0.4u ng=2
XMP4_2 mo_2 mi_2 my_2 VDDH sg13_hv_pmos w=1.0u l=0.4u ng=1
XMKI_2 mi_2 ip_2 VDDH VDDH sg13_hv_pmos w=0.3u l=1.9u ng=1
XMKO_2 mo_2 s_2 VDDH VDDH sg13_hv_pmos w=0.3u l=1.9u ng=1
XMKY_2 my_2 ip_2 VDDH VDDH sg13_hv_pmos w=1.0u l=0.4u ng=1
XMPP_2 ip_2 mi_2 VDDH VDDH sg13_hv_pmos w=0.3u l=0.4u ng=1
XMNP_2 ip_2 mi_2 VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=1
XMPS1_2 sp_2 mo_2 VDDH VDDH sg13_hv_pmos w=1.5u l=0.4u ng=1
XMPS2_2 s_2 ip_2 sp_2 VDDH sg13_hv_pmos w=1.5u l=0.4u ng=1
XMNS1_2 s_2 ip_2 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMNS2_2 s_2 mo_2 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMPY1_2 yp_2 EN VDDH VDDH sg13_hv_pmos w=3.0u l=0.4u ng=3
XMPY2_2 Y2 s_2 yp_2 VDDH sg13_hv_pmos w=3.0u l=0.4u ng=2
XMNY1_2 Y2 s_2 VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=2
XMNY2_2 Y2 EN VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
.ends
