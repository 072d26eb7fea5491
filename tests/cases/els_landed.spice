* mishift_els_1: enable level shifter from VDDL to VDDH, Y = A & !EN
* modified Wilson mirror after "Wide Range Enable Level Shifter for
* Multi-Supply Voltage Designs", Section 3.2
.subckt mishift_els_1 A EN Y VDDH VDDL VSS
* input inverter on VDDL
XMPI an A VDDL VDDL sg13_lv_pmos w=1.0u l=0.13u ng=1
XMNI an A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* enable inverter on VDDH
XMPB enb EN VDDH VDDH sg13_hv_pmos w=1.0u l=0.4u ng=1
XMNB enb EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* pull-down pair, MN1 cut off by MNE while EN is high
XMN1 mi A ne VSS sg13_hv_nmos w=4.0u l=0.45u ng=2
XMNE ne enb VSS VSS sg13_hv_nmos w=4.0u l=0.45u ng=2
XMN2 mo an VSS VSS sg13_hv_nmos w=6.0u l=0.45u ng=2
* holders of the A-low state while EN is high
XMPH mi enb VDDH VDDH sg13_hv_pmos w=0.3u l=0.4u ng=1
XMNH mo EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* modified Wilson mirror, MP2 and MP3 diode-connected
XMP1 mx my VDDH VDDH sg13_hv_pmos w=3.0u l=0.4u ng=2
XMP2 my my VDDH VDDH sg13_hv_pmos w=0.3u l=0.4u ng=1
XMP3 mi mi mx VDDH sg13_hv_pmos w=3.0u l=0.4u ng=2
XMP4 mo mi my VDDH sg13_hv_pmos w=1.0u l=0.4u ng=1
* keepers, off while their node's own pull-down switches it
* MKY lifts my to VDDH once mi is high, where the mirror alone leaves it
* about 0.45 V below the rail.
XMKI mi ip VDDH VDDH sg13_hv_pmos w=0.3u l=1.9u ng=1
XMKO mo s VDDH VDDH sg13_hv_pmos w=0.3u l=1.9u ng=1
XMKY my ip VDDH VDDH sg13_hv_pmos w=1.0u l=0.4u ng=1
* inverter path
XMPP ip mi VDDH VDDH sg13_hv_pmos w=0.3u l=0.4u ng=1
XMNP ip mi VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=1
* complementary OR, s = !(ip | mo)
XMPS1 sp mo VDDH VDDH sg13_hv_pmos w=1.5u l=0.4u ng=1
XMPS2 s ip sp VDDH sg13_hv_pmos w=1.5u l=0.4u ng=1
XMNS1 s ip VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMNS2 s mo VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
* output NOR with EN
XMPY1 yp EN VDDH VDDH sg13_hv_pmos w=3.0u l=0.4u ng=3
XMPY2 Y s yp VDDH sg13_hv_pmos w=3.0u l=0.4u ng=2
XMNY1 Y s VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=2
XMNY2 Y EN VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
.ends
