# Each candidate edits the schematic of mishift_els_1, which is a candidate
# itself. An edit is an instance with new w=, l= or ng=, an instance and
# none to remove it, or add and a whole device line.

candidate mirror_wide {
    {XMP3 w=5.1u ng=3}
    {XMNP w=1.0u}
}

candidate ip_trip_low {
    {XMNP w=1.5u}
}

candidate input_pull_down_4u {
    {XMN1 w=4.0u}
}

candidate mirror_output_2u {
    {XMP4 w=2.0u ng=2}
}

candidate output_pull_down_8u {
    {XMN2 w=8.0u ng=4}
    {XMP4 w=3.0u ng=2}
}

candidate or_pull_up_narrow {
    {XMPS1 w=1.5u}
    {XMPS2 w=1.5u}
}

candidate long_keepers {
    {XMKI l=4.0u}
    {XMKO l=4.0u}
}

# the mirror held by its high keepers alone, as in the first cells
candidate no_low_keepers {
    {XMKIN1 none}
    {XMKIN2 none}
    {XMKON none}
}

# each low node held by the other mirror node alone
candidate cross_keepers {
    {XMKIN1 none}
    {XMKIN2 none}
    {XMKON none}
    {add XMKX1 mi mo VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1}
    {add XMKX2 mo mi VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1}
}

candidate mi_keeper_long {
    {XMKIN1 l=2.0u}
}
