* Y held halfway between the rails by two resistors
.subckt charge_middle A EN Y VDDH VDDL VSS
RU VDDH Y 10k
RD Y VSS 10k
XMD n A VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
.ends
