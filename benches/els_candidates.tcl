# Each candidate edits the schematic of mishift_els_1, which is a candidate
# itself. An edit is an instance with new w=, l= or ng=, an instance and
# none to remove it, or add and a whole device line.

candidate wide_pull_down {
    {XMN1 w=8.0u ng=4}
    {XMN2 w=12.0u ng=4}
}

candidate short_keepers {
    {XMKI l=0.9u}
    {XMKO l=0.9u}
}
