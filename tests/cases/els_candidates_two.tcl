# two candidates, one removing a holder and adding a device
candidate wide {
    {XMN1 w=8.0u ng=4}
    {XMN2 w=12.0u ng=4}
}
candidate swapped {
    {XMPH none}
    {add XMNX mo EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1}
}
